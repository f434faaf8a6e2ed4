v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Difference stage A3, gain five} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VA}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VB}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=REFO}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=A3O}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=A3F}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=PD}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=PDB}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=VSS}
T {unit rppd 4u x 150u (9.74 kOhm, 600 um2) keeps the ratio error near 0.3 % sigma-worst} -400 -250 0 0 0.25 0.25 {}
C {noa_opamp.sym} 0 0 0 0 {name=XA3}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l1 lab=NP}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l2 lab=NN}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 lab=A3O}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 lab=IB}
C {devices/lab_pin.sym} -80 30 0 0 {name=l5 lab=PD}
C {devices/lab_pin.sym} -80 60 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} -80 90 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -80 120 0 0 {name=l8 lab=VSS}
T {R1: one unit on each input, VA to the non-inverting side so that A3O rises with VA} 400 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -550 0 0 {name=R1N w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 400 -580 0 0 {name=l9 lab=VB}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l10 lab=NN}
C {sg13g2_pr/rppd.sym} 600 -550 0 0 {name=R1P w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 600 -580 0 0 {name=l11 lab=VA}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l12 lab=NP}
T {R2 inverting: five units, NN to A3F} 400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R2N1 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l13 lab=NN}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l14 lab=NF1}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R2N2 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l15 lab=NF1}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l16 lab=NF2}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=R2N3 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l17 lab=NF2}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l18 lab=NF3}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=R2N4 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l19 lab=NF3}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l20 lab=NF4}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R2N5 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l21 lab=NF4}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l22 lab=A3F}
T {R2 reference leg: five units, NP to REFO} 400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=R2P1 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l23 lab=NP}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l24 lab=NR1}
C {sg13g2_pr/rppd.sym} 600 -50 0 0 {name=R2P2 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l25 lab=NR1}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l26 lab=NR2}
C {sg13g2_pr/rppd.sym} 800 -50 0 0 {name=R2P3 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l27 lab=NR2}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l28 lab=NR3}
C {sg13g2_pr/rppd.sym} 1000 -50 0 0 {name=R2P4 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l29 lab=NR3}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l30 lab=NR4}
C {sg13g2_pr/rppd.sym} 1200 -50 0 0 {name=R2P5 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l31 lab=NR4}
C {devices/lab_pin.sym} 1200 -20 0 0 {name=l32 lab=REFO}
T {Array dummies} 400 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RD1 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 400 230 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RD2 w=4u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 600 230 0 0 {name=l36 lab=VSS}
T {Output-stage boost} 400 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=M7X l=4u w=84u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=25.2p ad=25.2p ps=176.4u pd=176.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 480 0 0 {name=l37 lab=A3O}
C {devices/lab_pin.sym} 420 420 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 380 450 0 0 {name=l39 lab=IB}
C {devices/lab_pin.sym} 420 450 0 0 {name=l40 lab=VDD}
T {about 12 uA beside the op-amp's 16 uA, so A3O still sinks current into M6 at REF + 0.3 V, where R2 draws 14 uA at fast_hot} 460 440 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=1.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=A3F}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=10.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=A3O}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=10.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=IB}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=NF1}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=NF2}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=NF3}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=NF4}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=3.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=NN}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=3.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=NP}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 4350 -700 0 0 {name=CW10 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -730 0 0 {name=lw10a lab=NR1}
C {devices/lab_pin.sym} 4350 -670 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} 3000 -400 0 0 {name=CW11 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=lw11a lab=NR2}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 3150 -400 0 0 {name=CW12 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=lw12a lab=NR3}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 3300 -400 0 0 {name=CW13 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lw13a lab=NR4}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 3450 -400 0 0 {name=CW14 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -430 0 0 {name=lw14a lab=PD}
C {devices/lab_pin.sym} 3450 -370 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 3600 -400 0 0 {name=CW15 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=lw15a lab=PDB}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 3750 -400 0 0 {name=CW16 value=1.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -430 0 0 {name=lw16a lab=REFO}
C {devices/lab_pin.sym} 3750 -370 0 0 {name=lw16b lab=VSS}
C {devices/capa.sym} 3900 -400 0 0 {name=CW17 value=1.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -430 0 0 {name=lw17a lab=VA}
C {devices/lab_pin.sym} 3900 -370 0 0 {name=lw17b lab=VSS}
C {devices/capa.sym} 4050 -400 0 0 {name=CW18 value=1.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -430 0 0 {name=lw18a lab=VB}
C {devices/lab_pin.sym} 4050 -370 0 0 {name=lw18b lab=VSS}
