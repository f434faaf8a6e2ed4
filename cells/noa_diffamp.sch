v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -360 0 1 {name=p1 lab=VA}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VB}
C {devices/iopin.sym} 400 -760 0 1 {name=p3 lab=REFO}
C {devices/iopin.sym} 1640 -60 0 0 {name=p4 lab=A3O}
C {devices/iopin.sym} 900 620 0 0 {name=p5 lab=A3F}
C {devices/iopin.sym} 0 440 0 1 {name=p6 lab=IB}
C {devices/iopin.sym} 0 480 0 1 {name=p7 lab=PD}
C {devices/iopin.sym} 0 520 0 1 {name=p8 lab=PDB}
C {devices/iopin.sym} 0 -860 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} 0 720 0 1 {name=p10 lab=VSS}
C {noa_opamp.sym} 1000 0 0 0 {name=XA3}
C {sg13g2_pr/rppd.sym} 200 140 2 1 {name=R1N w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1P w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 660 140 0 0 {name=R2N1 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 660 240 0 0 {name=R2N2 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 660 340 0 0 {name=R2N3 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 660 440 0 0 {name=R2N4 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 660 540 0 0 {name=R2N5 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 600 -300 2 1 {name=R2P1 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 600 -400 2 1 {name=R2P2 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 600 -500 2 1 {name=R2P3 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 600 -600 2 1 {name=R2P4 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 600 -700 2 1 {name=R2P5 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1400 520 0 0 {name=RD1 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RD2 w=2u l=301.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
T {Difference stage A3, gain five} -40 -1060 0 0 0.4 0.4 {}
T {unit rppd 2u x 301.5u measures 39.0 kOhm at typical in ngspice. Its 603 um2 keep the ratio
near 0.07 % sigma a unit, as at 4u x 150u, while each leg carries about 1.5 uA instead of 6 uA} -40 -1010 0 0 0.25 0.25 {}
T {R1: one unit on each input, VA to the non-inverting side so
that A3O rises with VA} -40 -960 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l1 lab=A3O}
C {devices/lab_pin.sym} 920 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l3 lab=PD}
C {devices/lab_pin.sym} 920 60 0 0 {name=l4 lab=PDB}
C {devices/lab_pin.sym} 920 90 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 920 120 0 0 {name=l6 lab=VSS}
N 0 -360 200 -360 {}
N 200 -360 200 -330 {}
N 200 -270 200 -240 {}
N 200 -240 400 -240 {}
N 400 -240 600 -240 {}
C {devices/lab_wire.sym} 400 -240 0 0 {name=l7 lab=NP}
N 600 -240 880 -240 {}
N 880 -240 880 -90 {}
N 880 -90 920 -90 {}
N 600 -240 600 -270 {}
N 600 -330 600 -350 {}
N 600 -350 600 -370 {}
C {devices/lab_wire.sym} 600 -350 0 0 {name=l8 lab=NR1}
N 600 -430 600 -450 {}
N 600 -450 600 -470 {}
C {devices/lab_wire.sym} 600 -450 0 0 {name=l9 lab=NR2}
N 600 -530 600 -550 {}
N 600 -550 600 -570 {}
C {devices/lab_wire.sym} 600 -550 0 0 {name=l10 lab=NR3}
N 600 -630 600 -650 {}
N 600 -650 600 -670 {}
C {devices/lab_wire.sym} 600 -650 0 0 {name=l11 lab=NR4}
N 600 -730 600 -760 {}
N 600 -760 400 -760 {}
T {R2 reference leg: five
units, NP to REFO} 720 -780 0 0 0.3 0.3 {}
N 0 200 200 200 {}
N 200 200 200 170 {}
N 200 110 200 80 {}
N 200 80 400 80 {}
N 400 80 660 80 {}
C {devices/lab_wire.sym} 400 80 0 0 {name=l12 lab=NN}
N 660 80 850 80 {}
N 850 80 850 -60 {}
N 850 -60 920 -60 {}
N 660 80 660 110 {}
N 660 170 660 190 {}
N 660 190 660 210 {}
C {devices/lab_wire.sym} 660 190 0 0 {name=l13 lab=NF1}
N 660 270 660 290 {}
N 660 290 660 310 {}
C {devices/lab_wire.sym} 660 290 0 0 {name=l14 lab=NF2}
N 660 370 660 390 {}
N 660 390 660 410 {}
C {devices/lab_wire.sym} 660 390 0 0 {name=l15 lab=NF3}
N 660 470 660 490 {}
N 660 490 660 510 {}
C {devices/lab_wire.sym} 660 490 0 0 {name=l16 lab=NF4}
N 660 570 660 620 {}
N 660 620 900 620 {}
T {R2 inverting: five
units, NN to A3F} 780 300 0 0 0.3 0.3 {}
T {Array dummies} 1300 360 0 0 0.3 0.3 {}
N 1400 490 1400 470 {}
N 1400 470 1350 470 {}
N 1350 470 1350 600 {}
N 1350 600 1400 600 {}
N 1400 550 1400 600 {}
N 1400 600 1400 720 {}
N 1560 490 1560 470 {}
N 1560 470 1510 470 {}
N 1510 470 1510 600 {}
N 1510 600 1560 600 {}
N 1560 550 1560 600 {}
N 1560 600 1560 720 {}
N 0 720 1400 720 {}
N 1400 720 1560 720 {}
N 1560 720 1700 720 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -40 880 0 0 0.3 0.3 {}
C {devices/capa.sym} -40 980 0 0 {name=CW1 value=1.2f lvs_ignore=open}
C {devices/lab_pin.sym} -40 950 0 0 {name=lw1a lab=A3F}
C {devices/lab_pin.sym} -40 1010 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 110 980 0 0 {name=CW2 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 110 950 0 0 {name=lw2a lab=A3O}
C {devices/lab_pin.sym} 110 1010 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 260 980 0 0 {name=CW3 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 260 950 0 0 {name=lw3a lab=IB}
C {devices/lab_pin.sym} 260 1010 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 410 980 0 0 {name=CW4 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 410 950 0 0 {name=lw4a lab=NF1}
C {devices/lab_pin.sym} 410 1010 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 560 980 0 0 {name=CW5 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 560 950 0 0 {name=lw5a lab=NF2}
C {devices/lab_pin.sym} 560 1010 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 710 980 0 0 {name=CW6 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 710 950 0 0 {name=lw6a lab=NF3}
C {devices/lab_pin.sym} 710 1010 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 860 980 0 0 {name=CW7 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 860 950 0 0 {name=lw7a lab=NF4}
C {devices/lab_pin.sym} 860 1010 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 1010 980 0 0 {name=CW8 value=3.2f lvs_ignore=open}
C {devices/lab_pin.sym} 1010 950 0 0 {name=lw8a lab=NN}
C {devices/lab_pin.sym} 1010 1010 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 1160 980 0 0 {name=CW9 value=3.2f lvs_ignore=open}
C {devices/lab_pin.sym} 1160 950 0 0 {name=lw9a lab=NP}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 1310 980 0 0 {name=CW10 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 1310 950 0 0 {name=lw10a lab=NR1}
C {devices/lab_pin.sym} 1310 1010 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} -40 1280 0 0 {name=CW11 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} -40 1250 0 0 {name=lw11a lab=NR2}
C {devices/lab_pin.sym} -40 1310 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 110 1280 0 0 {name=CW12 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 110 1250 0 0 {name=lw12a lab=NR3}
C {devices/lab_pin.sym} 110 1310 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 260 1280 0 0 {name=CW13 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 260 1250 0 0 {name=lw13a lab=NR4}
C {devices/lab_pin.sym} 260 1310 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 410 1280 0 0 {name=CW14 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 410 1250 0 0 {name=lw14a lab=PD}
C {devices/lab_pin.sym} 410 1310 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 560 1280 0 0 {name=CW15 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 560 1250 0 0 {name=lw15a lab=PDB}
C {devices/lab_pin.sym} 560 1310 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 710 1280 0 0 {name=CW16 value=1.2f lvs_ignore=open}
C {devices/lab_pin.sym} 710 1250 0 0 {name=lw16a lab=REFO}
C {devices/lab_pin.sym} 710 1310 0 0 {name=lw16b lab=VSS}
C {devices/capa.sym} 860 1280 0 0 {name=CW17 value=1.2f lvs_ignore=open}
C {devices/lab_pin.sym} 860 1250 0 0 {name=lw17a lab=VA}
C {devices/lab_pin.sym} 860 1310 0 0 {name=lw17b lab=VSS}
C {devices/capa.sym} 1010 1280 0 0 {name=CW18 value=1.2f lvs_ignore=open}
C {devices/lab_pin.sym} 1010 1250 0 0 {name=lw18a lab=VB}
C {devices/lab_pin.sym} 1010 1310 0 0 {name=lw18b lab=VSS}
