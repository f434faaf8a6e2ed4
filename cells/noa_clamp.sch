v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clamp} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=A3O}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=REFO}
C {devices/ipin.sym} -300 -60 0 0 {name=p4 lab=CLAMP}
C {devices/iopin.sym} -300 -30 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
T {Clamp inverse} -40 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l2 lab=CLAMPB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=CLAMP}
T {drives 70 fF of gates; L 0.5u PMOS for low off-current} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=CLAMPB}
C {devices/lab_pin.sym} 520 230 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8 lab=CLAMP}
T {drives 70 fF of gates; L 0.5u PMOS for low off-current} 460 245 0 0 0.2 0.2 {}
T {Series gate, A3O to OUT} -40 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNS l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.8p ad=4.8p ps=32.6u pd=32.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 490 0 1 {name=l9 lab=A3O}
C {devices/lab_pin.sym} 20 550 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 20 520 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l12 lab=CLAMPB}
T {W 16u: under 3 kOhm at 0.54 V, slow 1.08 V 0 C} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MPS l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.8p ad=4.8p ps=32.6u pd=32.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 490 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 520 550 0 1 {name=l14 lab=A3O}
C {devices/lab_pin.sym} 520 520 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 480 520 0 0 {name=l16 lab=CLAMP}
T {same width as MNS; both near threshold mid-rail} 460 565 0 0 0.2 0.2 {}
T {Shunt gate and resistor, OUT to REFO} -40 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNH l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 810 0 1 {name=l17 lab=SH}
C {devices/lab_pin.sym} 20 870 0 1 {name=l18 lab=OUT}
C {devices/lab_pin.sym} 20 840 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 840 0 0 {name=l20 lab=CLAMP}
T {W 6u: 9 kOhm at REFO 0.54 V, slow 1.08 V 0 C} -40 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=MPH l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 810 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 520 870 0 1 {name=l22 lab=SH}
C {devices/lab_pin.sym} 520 840 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 480 840 0 0 {name=l24 lab=CLAMPB}
T {same width as MNH} 460 885 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 840 0 0 {name=RSH w=1u l=11.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l25 lab=SH}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l26 lab=REFO}
T {3 kOhm keeps the buffer loop apart from OUT and its 10 pF} 960 885 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=3.6f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=A3O}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=5.6f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=CLAMP}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=5.6f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=CLAMPB}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=5.6f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=OUT}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=REFO}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=3.6f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=SH}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
