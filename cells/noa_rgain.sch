v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -60 0 1 {name=p1 lab=OUTA}
C {devices/iopin.sym} -200 250 0 1 {name=p2 lab=INA}
C {devices/iopin.sym} -200 450 0 1 {name=p3 lab=INB}
C {devices/iopin.sym} -200 760 0 1 {name=p4 lab=OUTB}
C {devices/iopin.sym} -200 840 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R6 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R7 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R8 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
T {Gain string R-Rg-R, all one rppd unit} -280 -230 0 0 0.4 0.4 {}
T {unit 1u x 20u (5.2 kOhm): R of three units stays
below 16 kOhm at A1/A2 inverting inputs} -280 -190 0 0 0.25 0.25 {}
N 0 30 0 50 {}
N 0 50 0 70 {}
C {devices/lab_wire.sym} 0 50 0 0 {name=l1 lab=A1}
N 0 130 0 150 {}
N 0 150 0 170 {}
C {devices/lab_wire.sym} 0 150 0 0 {name=l2 lab=A2}
N 0 230 0 250 {}
N 0 250 0 270 {}
N 0 250 -200 250 {}
N 0 330 0 350 {}
N 0 350 0 370 {}
C {devices/lab_wire.sym} 0 350 0 0 {name=l3 lab=G1}
N 0 430 0 450 {}
N 0 450 0 470 {}
N 0 450 -200 450 {}
N 0 530 0 550 {}
N 0 550 0 570 {}
C {devices/lab_wire.sym} 0 550 0 0 {name=l4 lab=B2}
N 0 630 0 650 {}
N 0 650 0 670 {}
C {devices/lab_wire.sym} 0 650 0 0 {name=l5 lab=B1}
N 0 -30 0 -60 {}
N 0 -60 -200 -60 {}
N 0 730 0 760 {}
N 0 760 -200 760 {}
T {R of A1: three units} 140 90 0 0 0.25 0.25 {}
T {Rg: two units, gain 1+2R/Rg = 4} 140 390 0 0 0.25 0.25 {}
T {R of A2: three units} 140 590 0 0 0.25 0.25 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -280 950 0 0 0.3 0.3 {}
C {devices/capa.sym} -280 1050 0 0 {name=CW1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -280 1020 0 0 {name=lw1a lab=A1}
C {devices/lab_pin.sym} -280 1080 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} -130 1050 0 0 {name=CW2 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -130 1020 0 0 {name=lw2a lab=A2}
C {devices/lab_pin.sym} -130 1080 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 20 1050 0 0 {name=CW3 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 20 1020 0 0 {name=lw3a lab=B1}
C {devices/lab_pin.sym} 20 1080 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 170 1050 0 0 {name=CW4 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 170 1020 0 0 {name=lw4a lab=B2}
C {devices/lab_pin.sym} 170 1080 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 320 1050 0 0 {name=CW5 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 320 1020 0 0 {name=lw5a lab=G1}
C {devices/lab_pin.sym} 320 1080 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 470 1050 0 0 {name=CW6 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 470 1020 0 0 {name=lw6a lab=INA}
C {devices/lab_pin.sym} 470 1080 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 620 1050 0 0 {name=CW7 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 620 1020 0 0 {name=lw7a lab=INB}
C {devices/lab_pin.sym} 620 1080 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 770 1050 0 0 {name=CW8 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 770 1020 0 0 {name=lw8a lab=OUTA}
C {devices/lab_pin.sym} 770 1080 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 920 1050 0 0 {name=CW9 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 920 1020 0 0 {name=lw9a lab=OUTB}
C {devices/lab_pin.sym} 920 1080 0 0 {name=lw9b lab=VSS}
