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
L 4 -60 90 60 90 {}
L 4 -60 -80 -60 90 {}
L 4 60 -80 60 90 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=PD dir=in}
L 7 -80 -50 -60 -50 {}
T {PD} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLAMPQ dir=in}
L 7 -80 -20 -60 -20 {}
T {CLAMPQ} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=READYQ dir=in}
L 7 -80 10 -60 10 {}
T {READYQ} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GAINQ dir=in}
L 7 -80 40 -60 40 {}
T {GAINQ} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VDDQ dir=inout}
L 7 60 -50 80 -50 {}
T {VDDQ} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=RSTN dir=out}
L 7 60 -20 80 -20 {}
T {RSTN} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=CLAMP dir=out}
L 7 60 10 80 10 {}
T {CLAMP} 55 4 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=READY dir=out}
L 7 60 40 80 40 {}
T {READY} 55 34 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=GAINI dir=out}
L 7 60 70 80 70 {}
T {GAINI} 55 64 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 7 0 90 0 110 {}
T {VSS} -10 75 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} 65 -120 0 0 0.25 0.25 {}
