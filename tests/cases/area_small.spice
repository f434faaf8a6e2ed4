* Two-level netlist with a known device area
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=1 as=3p ad=3p ps=20.6u pd=20.6u
XR1 A B VSS rppd w=4u l=150u m=1 b=0
XC1 A B cap_cmim w=20e-6 l=10e-6 m=1
CW1 A VSS 1f m=1
.ends leaf
.subckt top A B VSS
x1 A B VSS leaf
x2 B A VSS leaf
.ends top
