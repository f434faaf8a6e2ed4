v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=INP dir=inout}
L 7 -80 -90 -60 -90 {}
T {INP} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INN dir=inout}
L 7 -80 -60 -60 -60 {}
T {INN} -55 -66 0 0 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=OA dir=inout}
L 7 60 -90 80 -90 {}
T {OA} 55 -96 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OB dir=inout}
L 7 60 -60 80 -60 {}
T {OB} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VA dir=inout}
L 7 60 -30 80 -30 {}
T {VA} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VB dir=inout}
L 7 60 0 80 0 {}
T {VB} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=CMS dir=inout}
L 7 60 30 80 30 {}
T {CMS} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=GAINI dir=in}
L 7 -80 90 -60 90 {}
T {GAINI} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IBA dir=inout}
L 7 -80 -30 -60 -30 {}
T {IBA} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBB dir=inout}
L 7 -80 0 -60 0 {}
T {IBB} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=PD dir=in}
L 7 -80 30 -60 30 {}
T {PD} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PDB dir=in}
L 7 -80 60 -60 60 {}
T {PDB} -55 54 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 7 0 -140 0 -120 {}
T {VDD} -10 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 7 0 120 0 140 {}
T {VSS} -10 105 0 0 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} 65 -140 0 0 0.25 0.25 {}
