* Netlist with a device whose model has no area rule
.subckt top A B VSS
XQ1 A B VSS npn13g2 Nx=1
.ends top
