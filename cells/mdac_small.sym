v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 340 120 340 {}
L 4 -120 -20 -120 340 {}
L 4 120 -20 120 340 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=INP dir=in}
L 4 -140 40 -120 40 {}
T {INP} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=INN dir=in}
L 4 -140 60 -120 60 {}
T {INN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=OUTP dir=out}
L 4 -140 80 -120 80 {}
T {OUTP} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=OUTN dir=out}
L 4 -140 100 -120 100 {}
T {OUTN} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=VREFP dir=in}
L 4 -140 120 -120 120 {}
T {VREFP} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=VREFN dir=in}
L 4 -140 140 -120 140 {}
T {VREFN} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VCM dir=in}
L 4 -140 160 -120 160 {}
T {VCM} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=IBIAS dir=in}
L 4 -140 180 -120 180 {}
T {IBIAS} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=SA dir=in}
L 4 -140 200 -120 200 {}
T {SA} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=SAB dir=in}
L 4 -140 220 -120 220 {}
T {SAB} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=SB dir=in}
L 4 -140 240 -120 240 {}
T {SB} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=SBB dir=in}
L 4 -140 260 -120 260 {}
T {SBB} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=SAE dir=in}
L 4 -140 280 -120 280 {}
T {SAE} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=SAEB dir=in}
L 4 -140 300 -120 300 {}
T {SAEB} -115 294 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=SBE dir=in}
L 4 120 0 140 0 {}
T {SBE} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=SBEB dir=in}
L 4 120 20 140 20 {}
T {SBEB} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=UPA dir=in}
L 4 120 40 140 40 {}
T {UPA} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=UPAB dir=in}
L 4 120 60 140 60 {}
T {UPAB} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=MIDA dir=in}
L 4 120 80 140 80 {}
T {MIDA} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=MIDAB dir=in}
L 4 120 100 140 100 {}
T {MIDAB} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=DNA dir=in}
L 4 120 120 140 120 {}
T {DNA} 115 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=DNAB dir=in}
L 4 120 140 140 140 {}
T {DNAB} 115 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=UPB dir=in}
L 4 120 160 140 160 {}
T {UPB} 115 154 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=UPBB dir=in}
L 4 120 180 140 180 {}
T {UPBB} 115 174 0 1 0.2 0.2 {}
B 5 137.5 197.5 142.5 202.5 {name=MIDB dir=in}
L 4 120 200 140 200 {}
T {MIDB} 115 194 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=MIDBB dir=in}
L 4 120 220 140 220 {}
T {MIDBB} 115 214 0 1 0.2 0.2 {}
B 5 137.5 237.5 142.5 242.5 {name=DNB dir=in}
L 4 120 240 140 240 {}
T {DNB} 115 234 0 1 0.2 0.2 {}
B 5 137.5 257.5 142.5 262.5 {name=DNBB dir=in}
L 4 120 260 140 260 {}
T {DNBB} 115 254 0 1 0.2 0.2 {}
B 5 137.5 277.5 142.5 282.5 {name=SABH dir=in}
L 4 120 280 140 280 {}
T {SABH} 115 274 0 1 0.2 0.2 {}
B 5 137.5 297.5 142.5 302.5 {name=SBBH dir=in}
L 4 120 300 140 300 {}
T {SBBH} 115 294 0 1 0.2 0.2 {}
B 5 137.5 317.5 142.5 322.5 {name=PD dir=in}
L 4 120 320 140 320 {}
T {PD} 115 314 0 1 0.2 0.2 {}
T {@symname} -60 350 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.3 0.3 {}
