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
L 4 -130 280 130 280 {}
L 4 -130 -20 -130 280 {}
L 4 130 -20 130 280 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VREFP dir=in}
L 4 -150 40 -130 40 {}
T {VREFP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=PD dir=in}
L 4 -150 60 -130 60 {}
T {PD} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=IBIAS dir=inout}
L 4 -150 80 -130 80 {}
T {IBIAS} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=P1 dir=in}
L 4 -150 100 -130 100 {}
T {P1} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=P1B dir=in}
L 4 -150 120 -130 120 {}
T {P1B} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=P2 dir=in}
L 4 -150 140 -130 140 {}
T {P2} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=P2B dir=in}
L 4 -150 160 -130 160 {}
T {P2B} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=P1E dir=in}
L 4 -150 180 -130 180 {}
T {P1E} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=P1EB dir=in}
L 4 -150 200 -130 200 {}
T {P1EB} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=P2E dir=in}
L 4 -150 220 -130 220 {}
T {P2E} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=P2EB dir=in}
L 4 -150 240 -130 240 {}
T {P2EB} -125 236 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VB dir=out}
L 4 130 0 150 0 {}
T {VB} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=P1H dir=out}
L 4 130 20 150 20 {}
T {P1H} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=P1BH dir=out}
L 4 130 40 150 40 {}
T {P1BH} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=P2H dir=out}
L 4 130 60 150 60 {}
T {P2H} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=P2BH dir=out}
L 4 130 80 150 80 {}
T {P2BH} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=P1EH dir=out}
L 4 130 100 150 100 {}
T {P1EH} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=P2EH dir=out}
L 4 130 120 150 120 {}
T {P2EH} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=P1BR dir=out}
L 4 130 140 150 140 {}
T {P1BR} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=P2BR dir=out}
L 4 130 160 150 160 {}
T {P2BR} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=P1EBR dir=out}
L 4 130 180 150 180 {}
T {P1EBR} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=P2EBR dir=out}
L 4 130 200 150 200 {}
T {P2EBR} 125 196 0 1 0.2 0.2 {}
