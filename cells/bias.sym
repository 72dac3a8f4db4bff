v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=IB1 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=IB2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IB3 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=IB4 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=IB5 dir=out}
L 4 0 -110 0 -90 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
T {VSS} 5 90 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {PD} -55 -6 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
T {IB1} 55 -66 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {IB2} 55 -26 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {IB3} 55 14 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {IB4} 55 54 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
T {IB5} 55 94 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 0 0 0 0.2 0.2 {}
