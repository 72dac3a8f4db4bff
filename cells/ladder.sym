v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 100 130 100 {}
L 4 -130 -20 -130 100 {}
L 4 130 -20 130 100 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VREFP dir=inout}
L 4 -150 40 -130 40 {}
T {VREFP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VREFN dir=inout}
L 4 -150 60 -130 60 {}
T {VREFN} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=PD dir=in}
L 4 -150 80 -130 80 {}
T {PD} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=T2 dir=out}
L 4 130 0 150 0 {}
T {T2} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=T3 dir=out}
L 4 130 20 150 20 {}
T {T3} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=T4 dir=out}
L 4 130 40 150 40 {}
T {T4} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=T5 dir=out}
L 4 130 60 150 60 {}
T {T5} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=T6 dir=out}
L 4 130 80 150 80 {}
T {T6} 125 76 0 1 0.2 0.2 {}
