v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain string R-Rg-R, all one rppd unit} -40 -200 0 0 0.4 0.4 {}
T {unit 1u x 20u (5.2 kOhm): R of three units stays below 16 kOhm at A1/A2 inverting inputs} -40 -160 0 0 0.25 0.25 {}
T {R of A1: three units} 0 100 0 0 0.25 0.25 {}
T {Rg: two units, gain 1+2R/Rg = 4} 600 100 0 0 0.25 0.25 {}
T {R of A2: three units} 1000 100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=OUTA}
C {devices/iopin.sym} -100 -270 0 0 {name=p2 lab=INA}
C {devices/iopin.sym} -100 -240 0 0 {name=p3 lab=INB}
C {devices/iopin.sym} -100 -210 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} -100 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTA}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=A1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=A1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=A2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=A2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=INA}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=INA}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=G1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=G1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=INB}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 lab=INB}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 lab=B2}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=B2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=B1}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R8 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l15 lab=B1}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l16 lab=OUTB}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=A1}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=A2}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=B1}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=B2}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=G1}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=INA}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=INB}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=OUTA}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=OUTB}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
