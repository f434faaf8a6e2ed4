v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 -90 0 1 {name=p1 lab=A3O}
C {devices/iopin.sym} 1700 90 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 1700 400 0 0 {name=p3 lab=REFO}
C {devices/ipin.sym} -160 0 0 0 {name=p4 lab=CLAMP}
C {devices/iopin.sym} -160 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 460 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNS l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.8p ad=4.8p ps=32.6u pd=32.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 2 1 {name=MPS l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.8p ad=4.8p ps=32.6u pd=32.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 170 2 1 {name=MNH l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 170 0 0 {name=MPH l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1600 330 0 0 {name=RSH w=1u l=11.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
T {Output clamp} -200 -480 0 0 0.4 0.4 {}
T {Clamp inverse} -120 -390 0 0 0.3 0.3 {}
N 20 -130 20 -160 {}
N 20 130 20 160 {}
N 20 -160 20 -300 {}
N 20 160 20 460 {}
N 20 -100 20 0 {}
N 20 0 20 100 {}
N 20 0 160 0 {}
C {devices/lab_wire.sym} 160 0 0 0 {name=l1 lab=CLAMPB}
N -20 -130 -60 -130 {}
N -60 -130 -60 0 {}
N -60 0 -60 130 {}
N -60 130 -20 130 {}
N -160 0 -60 0 {}
T {drives 70 fF of gates; L 0.5u
PMOS for low off-current} -160 -260 0 0 0.2 0.2 {}
T {drives 70 fF of gates; L 0.5u
PMOS for low off-current} -160 220 0 0 0.2 0.2 {}
T {Series gate, A3O to OUT} 300 -390 0 0 0.3 0.3 {}
N 420 -30 420 -90 {}
N 420 -90 780 -90 {}
N 780 -90 780 -30 {}
N 300 -90 420 -90 {}
N 420 30 420 90 {}
N 420 90 780 90 {}
N 780 90 780 30 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=CLAMPB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3 lab=CLAMP}
N 420 0 515 0 {}
C {devices/lab_pin.sym} 515 0 0 1 {name=l4 lab=VSS}
N 780 0 875 0 {}
C {devices/lab_pin.sym} 875 0 0 1 {name=l5 lab=VDD}
T {W 16u: under 3 kOhm at
0.54 V, slow 1.08 V 0 C} 300 130 0 0 0.2 0.2 {}
T {same width as MNS; both
near threshold mid-rail} 660 130 0 0 0.2 0.2 {}
T {Shunt gate and resistor, OUT to REFO} 1040 -390 0 0 0.3 0.3 {}
N 780 90 1120 90 {}
N 1120 90 1420 90 {}
N 1420 90 1700 90 {}
N 1120 90 1120 140 {}
N 1420 90 1420 140 {}
N 1120 200 1120 250 {}
N 1120 250 1420 250 {}
N 1420 250 1420 200 {}
C {devices/lab_wire.sym} 1270 250 0 0 {name=l6 lab=SH}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l7 lab=CLAMP}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l8 lab=CLAMPB}
N 1120 170 1215 170 {}
C {devices/lab_pin.sym} 1215 170 0 1 {name=l9 lab=VSS}
N 1420 170 1515 170 {}
C {devices/lab_pin.sym} 1515 170 0 1 {name=l10 lab=VDD}
N 1420 250 1600 250 {}
N 1600 250 1600 300 {}
N 1600 360 1600 400 {}
N 1600 400 1700 400 {}
T {W 6u: 9 kOhm at REFO 0.54
V, slow 1.08 V 0 C} 1000 290 0 0 0.2 0.2 {}
T {same width as MNH} 1300 290 0 0 0.2 0.2 {}
T {3 kOhm keeps the buffer
loop apart from OUT and
its 10 pF} 1300 340 0 0 0.2 0.2 {}
N -160 -300 20 -300 {}
N 20 -300 1500 -300 {}
N -160 460 20 460 {}
N 20 460 1500 460 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -160 600 0 0 0.3 0.3 {}
C {devices/capa.sym} -160 700 0 0 {name=CW1 value=3.6f lvs_ignore=open}
C {devices/lab_pin.sym} -160 670 0 0 {name=lw1a lab=A3O}
C {devices/lab_pin.sym} -160 730 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} -10 700 0 0 {name=CW2 value=5.6f lvs_ignore=open}
C {devices/lab_pin.sym} -10 670 0 0 {name=lw2a lab=CLAMP}
C {devices/lab_pin.sym} -10 730 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 140 700 0 0 {name=CW3 value=5.6f lvs_ignore=open}
C {devices/lab_pin.sym} 140 670 0 0 {name=lw3a lab=CLAMPB}
C {devices/lab_pin.sym} 140 730 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 290 700 0 0 {name=CW4 value=5.6f lvs_ignore=open}
C {devices/lab_pin.sym} 290 670 0 0 {name=lw4a lab=OUT}
C {devices/lab_pin.sym} 290 730 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 440 700 0 0 {name=CW5 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 440 670 0 0 {name=lw5a lab=REFO}
C {devices/lab_pin.sym} 440 730 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 590 700 0 0 {name=CW6 value=3.6f lvs_ignore=open}
C {devices/lab_pin.sym} 590 670 0 0 {name=lw6a lab=SH}
C {devices/lab_pin.sym} 590 730 0 0 {name=lw6b lab=VSS}
