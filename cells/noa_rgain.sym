v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=OUTA dir=inout}
L 7 -80 -60 -60 -60 {}
T {OUTA} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INA dir=inout}
L 7 -80 -30 -60 -30 {}
T {INA} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INB dir=inout}
L 7 -80 30 -60 30 {}
T {INB} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=OUTB dir=inout}
L 7 -80 60 -60 60 {}
T {OUTB} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CMS dir=inout}
L 7 60 0 80 0 {}
T {CMS} 25 -6 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=GAINI dir=in}
L 7 60 40 80 40 {}
T {GAINI} 20 34 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 80 0 100 {}
T {VSS} -10 65 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.25 0.25 {}
