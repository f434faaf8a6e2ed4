v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 400 230 0 0 {name=p1 lab=REFQ}
C {devices/iopin.sym} 520 130 0 1 {name=p2 lab=FB}
C {devices/iopin.sym} 520 -20 0 1 {name=p3 lab=REFO}
C {devices/iopin.sym} 1400 130 0 0 {name=p4 lab=REF}
C {devices/ipin.sym} -160 -130 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -160 -60 0 0 {name=p6 lab=PDB}
C {devices/iopin.sym} -160 -220 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -160 400 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MSW l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=6p ps=40.6u pd=40.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 20 -20 0 0 {name=R1 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=R2 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 20 180 0 0 {name=R3 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 20 280 0 0 {name=R4 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 800 50 0 0 {name=RF1 w=0.5u l=784u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 800 230 0 0 {name=RF2 w=0.5u l=784u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/cap_cmim.sym} 660 50 0 0 {name=CF model=cap_cmim w=50u l=50u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=1"}
C {sg13g2_pr/rppd.sym} 1200 50 0 0 {name=RREF w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
T {Reference network} -260 -420 0 0 0.4 0.4 {}
T {every rppd of a ratio is the same unit, so the ratio holds at every corner} -260 -380 0 0 0.25 0.25 {}
T {Divider switch} -260 -300 0 0 0.3 0.3 {}
N 20 -130 20 -160 {}
N 20 -160 20 -220 {}
N -20 -130 -160 -130 {}
T {L 2u for 2 nA off at fast 85 C; W 20u
keeps the 2 uA drop near 2 mV at slow 0
C} 140 -170 0 0 0.2 0.2 {}
T {Divider, VDD/4 at REFQ} 140 -80 0 0 0.3 0.3 {}
N 20 -100 20 -70 {}
N 20 -70 20 -50 {}
C {devices/lab_wire.sym} 20 -70 0 0 {name=l1 lab=TOP}
N 20 10 20 30 {}
N 20 30 20 50 {}
C {devices/lab_wire.sym} 20 30 0 0 {name=l2 lab=T2}
N 20 110 20 130 {}
N 20 130 20 150 {}
C {devices/lab_wire.sym} 20 130 0 0 {name=l3 lab=T3}
N 20 210 20 230 {}
N 20 230 20 250 {}
N 20 230 400 230 {}
N 20 310 20 400 {}
T {150 kOhm unit: four give 2 uA at 1.2 V} 140 -30 0 0 0.2 0.2 {}
T {divider unit} 140 70 0 0 0.2 0.2 {}
T {divider unit} 140 170 0 0 0.2 0.2 {}
T {divider unit} 140 270 0 0 0.2 0.2 {}
T {Buffer feedback, gain 2} 560 -300 0 0 0.3 0.3 {}
N 520 -20 660 -20 {}
N 660 -20 660 20 {}
N 660 -20 800 -20 {}
N 800 -20 800 20 {}
N 660 80 660 130 {}
N 520 130 660 130 {}
N 660 130 800 130 {}
N 800 80 800 130 {}
N 800 130 800 200 {}
N 800 260 800 400 {}
T {3.8 pF lead, about half the
buffer input capacitance: the
feedback falls from 1/2 to
about 1/3 near 0.1 MHz (hand
estimate), for 49 deg at fast_hot} 560 170 0 0 0.2 0.2 {}
T {400 kOhm unit: 0.75 uA of
buffer load; also the
power-down path of REFO} 920 30 0 0 0.2 0.2 {}
T {same unit as RF1} 920 230 0 0 0.2 0.2 {}
T {REF pin resistor} 1100 -300 0 0 0.3 0.3 {}
N 800 -20 1200 -20 {}
N 1200 -20 1200 20 {}
N 1200 80 1200 130 {}
N 1200 130 1400 130 {}
T {2 kOhm isolates the 10
pF ADC input} 1220 160 0 0 0.2 0.2 {}
N -160 -220 20 -220 {}
N 20 -220 1400 -220 {}
N -160 400 20 400 {}
N 20 400 800 400 {}
N 800 400 1400 400 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -160 560 0 0 0.3 0.3 {}
C {devices/capa.sym} -160 660 0 0 {name=CW1 value=8.0f lvs_ignore=open}
C {devices/lab_pin.sym} -160 630 0 0 {name=lw1a lab=FB}
C {devices/lab_pin.sym} -160 690 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} -10 660 0 0 {name=CW2 value=3.0f lvs_ignore=open}
C {devices/lab_pin.sym} -10 630 0 0 {name=lw2a lab=PD}
C {devices/lab_pin.sym} -10 690 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 140 660 0 0 {name=CW3 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 140 630 0 0 {name=lw3a lab=REF}
C {devices/lab_pin.sym} 140 690 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 290 660 0 0 {name=CW4 value=8.0f lvs_ignore=open}
C {devices/lab_pin.sym} 290 630 0 0 {name=lw4a lab=REFO}
C {devices/lab_pin.sym} 290 690 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 440 660 0 0 {name=CW5 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 440 630 0 0 {name=lw5a lab=REFQ}
C {devices/lab_pin.sym} 440 690 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 590 660 0 0 {name=CW6 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 590 630 0 0 {name=lw6a lab=T2}
C {devices/lab_pin.sym} 590 690 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 740 660 0 0 {name=CW7 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 740 630 0 0 {name=lw7a lab=T3}
C {devices/lab_pin.sym} 740 690 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 890 660 0 0 {name=CW8 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 890 630 0 0 {name=lw8a lab=TOP}
C {devices/lab_pin.sym} 890 690 0 0 {name=lw8b lab=VSS}
