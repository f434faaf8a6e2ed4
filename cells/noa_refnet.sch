v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference network} -40 -260 0 0 0.4 0.4 {}
T {every rppd of a ratio is the same unit, so the ratio holds at every corner} -40 -220 0 0 0.25 0.25 {}
C {devices/opin.sym} -300 -150 0 0 {name=p1 lab=REFQ}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=REFO}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=REF}
C {devices/ipin.sym} -300 -30 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=PDB}
C {devices/iopin.sym} -300 30 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 60 0 0 {name=p8 lab=VSS}
T {Divider switch} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSW l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=6p ps=40.6u pd=40.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 lab=TOP}
C {devices/lab_pin.sym} 20 300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l4 lab=PD}
T {L 2u for 2 nA off at fast 85 C; W 20u keeps the 2 uA drop near 2 mV at slow 0 C} -40 345 0 0 0.2 0.2 {}
T {Divider, VDD/4 at REFQ} -40 510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=R1 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 0 590 0 1 {name=l5 lab=TOP}
C {devices/lab_pin.sym} 0 650 0 1 {name=l6 lab=T2}
T {150 kOhm unit: four give 2 uA at 1.2 V} -40 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 620 0 0 {name=R2 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 500 590 0 1 {name=l7 lab=T2}
C {devices/lab_pin.sym} 500 650 0 1 {name=l8 lab=T3}
T {divider unit} 460 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 620 0 0 {name=R3 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l9 lab=T3}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l10 lab=REFQ}
T {divider unit} 960 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 620 0 0 {name=R4 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l11 lab=REFQ}
C {devices/lab_pin.sym} 1500 650 0 1 {name=l12 lab=VSS}
T {divider unit} 1460 665 0 0 0.2 0.2 {}
T {Buffer feedback, gain 2} -40 830 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 940 0 0 {name=RF1 w=0.5u l=196u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 0 910 0 1 {name=l13 lab=REFO}
C {devices/lab_pin.sym} 0 970 0 1 {name=l14 lab=FB}
T {100 kOhm unit, also the power-down path of REFO} -40 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 940 0 0 {name=RF2 w=0.5u l=196u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 500 910 0 1 {name=l15 lab=FB}
C {devices/lab_pin.sym} 500 970 0 1 {name=l16 lab=VSS}
T {same unit as RF1} 460 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 940 0 0 {name=CF model=cap_cmim w=63u l=63u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=1"}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l17 lab=REFO}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l18 lab=FB}
T {6 pF lead, equal to the buffer input capacitance} 960 985 0 0 0.2 0.2 {}
T {REF pin resistor} -40 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=RREF w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l19 lab=REFO}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l20 lab=REF}
T {2 kOhm isolates the 10 pF ADC input} -40 1305 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=9.3f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=FB}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=3.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=PD}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=REF}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=9.3f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=REFO}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=REFQ}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=T2}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=T3}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=TOP}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
