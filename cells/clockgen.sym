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
L 4 -130 260 130 260 {}
L 4 -130 -20 -130 260 {}
L 4 130 -20 130 260 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CLK dir=in}
L 4 -150 40 -130 40 {}
T {CLK} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=PD dir=in}
L 4 -150 60 -130 60 {}
T {PD} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=P1 dir=out}
L 4 130 0 150 0 {}
T {P1} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=P1B dir=out}
L 4 130 20 150 20 {}
T {P1B} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=P2 dir=out}
L 4 130 40 150 40 {}
T {P2} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=P2B dir=out}
L 4 130 60 150 60 {}
T {P2B} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=P1E dir=out}
L 4 130 80 150 80 {}
T {P1E} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=P1EB dir=out}
L 4 130 100 150 100 {}
T {P1EB} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=P2E dir=out}
L 4 130 120 150 120 {}
T {P2E} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=P2EB dir=out}
L 4 130 140 150 140 {}
T {P2EB} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=G1 dir=out}
L 4 130 160 150 160 {}
T {G1} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=G2 dir=out}
L 4 130 180 150 180 {}
T {G2} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=STROBE1 dir=out}
L 4 130 200 150 200 {}
T {STROBE1} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=STROBE2 dir=out}
L 4 130 220 150 220 {}
T {STROBE2} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=DCLK dir=out}
L 4 130 240 150 240 {}
T {DCLK} 125 236 0 1 0.2 0.2 {}
