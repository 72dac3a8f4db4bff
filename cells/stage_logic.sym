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
B 5 -152.5 37.5 -147.5 42.5 {name=VB dir=inout}
L 4 -150 40 -130 40 {}
T {VB} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=CH dir=in}
L 4 -150 60 -130 60 {}
T {CH} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=CL dir=in}
L 4 -150 80 -130 80 {}
T {CL} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=GA dir=in}
L 4 -150 100 -130 100 {}
T {GA} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=GB dir=in}
L 4 -150 120 -130 120 {}
T {GB} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=SA dir=in}
L 4 -150 140 -130 140 {}
T {SA} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=SB dir=in}
L 4 -150 160 -130 160 {}
T {SB} -125 156 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=UPA dir=out}
L 4 130 0 150 0 {}
T {UPA} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=UPAB dir=out}
L 4 130 20 150 20 {}
T {UPAB} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=MIDA dir=out}
L 4 130 40 150 40 {}
T {MIDA} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=MIDAB dir=out}
L 4 130 60 150 60 {}
T {MIDAB} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=DNA dir=out}
L 4 130 80 150 80 {}
T {DNA} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=DNAB dir=out}
L 4 130 100 150 100 {}
T {DNAB} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=UPB dir=out}
L 4 130 120 150 120 {}
T {UPB} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=UPBB dir=out}
L 4 130 140 150 140 {}
T {UPBB} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=MIDB dir=out}
L 4 130 160 150 160 {}
T {MIDB} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=MIDBB dir=out}
L 4 130 180 150 180 {}
T {MIDBB} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=DNB dir=out}
L 4 130 200 150 200 {}
T {DNB} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=DNBB dir=out}
L 4 130 220 150 220 {}
T {DNBB} 125 216 0 1 0.2 0.2 {}
