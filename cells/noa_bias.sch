v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 780 -200 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -160 0 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 600 0 0 0 {name=p3 lab=PDI}
C {devices/opin.sym} 200 -80 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} 1470 -150 0 0 {name=p5 lab=IB1}
C {devices/iopin.sym} 1870 -150 0 0 {name=p6 lab=IB2}
C {devices/iopin.sym} 2270 -150 0 0 {name=p7 lab=IB3}
C {devices/iopin.sym} 2670 -150 0 0 {name=p8 lab=IB4}
C {devices/iopin.sym} -160 -300 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -160 420 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MSW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.45p ad=0.45p ps=3.6u pd=3.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 200 0 0 {name=MPG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 200 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 0 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 200 0 0 {name=M2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 200 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 0 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 200 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 0 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {Bias tree} -200 -560 0 0 0.4 0.4 {}
T {every gate that sits off in power-down is a short NMOS or a PMOS of L 0.5u or more, for low off-current at fast 85 C} -200 -510 0 0 0.25 0.25 {}
T {Power-down drivers} -200 -420 0 0 0.3 0.3 {}
N 20 -150 20 -180 {}
N 20 150 20 180 {}
N 20 -180 20 -300 {}
N 20 180 20 420 {}
N 20 -120 20 0 {}
N 20 0 20 120 {}
N -20 -150 -60 -150 {}
N -60 -150 -60 0 {}
N -60 0 -60 150 {}
N -60 150 -20 150 {}
N 420 -150 420 -180 {}
N 420 150 420 180 {}
N 420 -180 420 -300 {}
N 420 180 420 420 {}
N 420 -120 420 0 {}
N 420 0 420 120 {}
N 380 -150 340 -150 {}
N 340 -150 340 0 {}
N 340 0 340 150 {}
N 340 150 380 150 {}
N -160 0 -60 0 {}
N 20 0 200 0 {}
N 200 0 340 0 {}
N 200 0 200 -80 {}
N 420 0 600 0 {}
T {PDB driver: L 0.5u PMOS
leaks 0.3 nA/um at fast 85 C} -200 -270 0 0 0.2 0.2 {}
T {PDB driver: L 0.5u PMOS
leaks 0.3 nA/um at fast 85 C} -200 230 0 0 0.2 0.2 {}
T {PDI driver: short NMOS leaks
2 nA/um at fast 85 C} 200 -270 0 0 0.2 0.2 {}
T {PDI driver: short NMOS leaks
2 nA/um at fast 85 C} 200 230 0 0 0.2 0.2 {}
T {IBIAS switch and diode} 760 -420 0 0 0.3 0.3 {}
N 780 -200 920 -200 {}
N 920 -200 920 -130 {}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l1 lab=PDB}
N 920 -100 1015 -100 {}
C {devices/lab_pin.sym} 1015 -100 0 1 {name=l2 lab=VSS}
N 920 200 920 230 {}
N 880 200 880 150 {}
N 880 150 920 150 {}
N 1170 200 1170 230 {}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l3 lab=PDI}
N 920 -70 920 100 {}
N 920 100 920 150 {}
N 920 150 920 170 {}
N 920 100 1040 100 {}
N 1040 100 1170 100 {}
N 1170 100 1170 170 {}
C {devices/lab_wire.sym} 1040 100 0 0 {name=l4 lab=NG}
N 920 230 920 420 {}
N 1170 230 1170 420 {}
T {opens IBIAS in power-down:
short for 3 nA off at fast 85
C; W 1.5u for 0.2 V drop at
slow 0 C} 1010 -170 0 0 0.2 0.2 {}
T {diode: L 10u keeps the
mirror within 3.5 % over
IB 0.35 V to 0.7 V} 880 270 0 0 0.2 0.2 {}
T {pulls mirror gates to
VSS: minimum, no current
to fight} 1130 270 0 0 0.2 0.2 {}
T {Mirror outputs} 1400 -420 0 0 0.3 0.3 {}
N 1470 200 1470 230 {}
N 1470 -30 1470 -150 {}
N 1470 30 1470 100 {}
N 1470 100 1470 170 {}
C {devices/lab_wire.sym} 1470 100 0 0 {name=l5 lab=D1}
N 1470 230 1470 420 {}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l7 lab=NG}
N 1470 0 1565 0 {}
C {devices/lab_pin.sym} 1565 0 0 1 {name=l8 lab=VSS}
T {drain cut: a short off
NMOS over the long one
leaks far less than the
long one alone} 1580 -70 0 0 0.2 0.2 {}
T {same unit as M0} 1580 180 0 0 0.2 0.2 {}
N 1870 200 1870 230 {}
N 1870 -30 1870 -150 {}
N 1870 30 1870 100 {}
N 1870 100 1870 170 {}
C {devices/lab_wire.sym} 1870 100 0 0 {name=l9 lab=D2}
N 1870 230 1870 420 {}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 1830 200 0 0 {name=l11 lab=NG}
N 1870 0 1965 0 {}
C {devices/lab_pin.sym} 1965 0 0 1 {name=l12 lab=VSS}
T {drain cut: a short off
NMOS over the long one
leaks far less than the
long one alone} 1980 -70 0 0 0.2 0.2 {}
T {same unit as M0} 1980 180 0 0 0.2 0.2 {}
N 2270 200 2270 230 {}
N 2270 -30 2270 -150 {}
N 2270 30 2270 100 {}
N 2270 100 2270 170 {}
C {devices/lab_wire.sym} 2270 100 0 0 {name=l13 lab=D3}
N 2270 230 2270 420 {}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l15 lab=NG}
N 2270 0 2365 0 {}
C {devices/lab_pin.sym} 2365 0 0 1 {name=l16 lab=VSS}
T {drain cut: a short off
NMOS over the long one
leaks far less than the
long one alone} 2380 -70 0 0 0.2 0.2 {}
T {same unit as M0} 2380 180 0 0 0.2 0.2 {}
N 2670 200 2670 230 {}
N 2670 -30 2670 -150 {}
N 2670 30 2670 100 {}
N 2670 100 2670 170 {}
C {devices/lab_wire.sym} 2670 100 0 0 {name=l17 lab=D4}
N 2670 230 2670 420 {}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l18 lab=PDB}
C {devices/lab_pin.sym} 2630 200 0 0 {name=l19 lab=NG}
N 2670 0 2765 0 {}
C {devices/lab_pin.sym} 2765 0 0 1 {name=l20 lab=VSS}
T {drain cut: a short off
NMOS over the long one
leaks far less than the
long one alone} 2780 -70 0 0 0.2 0.2 {}
T {same unit as M0} 2780 180 0 0 0.2 0.2 {}
N -160 -300 20 -300 {}
N 20 -300 420 -300 {}
N 420 -300 2800 -300 {}
N -160 420 20 420 {}
N 20 420 420 420 {}
N 420 420 920 420 {}
N 920 420 1170 420 {}
N 1170 420 1470 420 {}
N 1470 420 1870 420 {}
N 1870 420 2270 420 {}
N 2270 420 2670 420 {}
N 2670 420 2800 420 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -200 560 0 0 0.3 0.3 {}
C {devices/capa.sym} -200 660 0 0 {name=CW1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -200 630 0 0 {name=lw1a lab=D1}
C {devices/lab_pin.sym} -200 690 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} -50 660 0 0 {name=CW2 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -50 630 0 0 {name=lw2a lab=D2}
C {devices/lab_pin.sym} -50 690 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 100 660 0 0 {name=CW3 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 100 630 0 0 {name=lw3a lab=D3}
C {devices/lab_pin.sym} 100 690 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 250 660 0 0 {name=CW4 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 250 630 0 0 {name=lw4a lab=D4}
C {devices/lab_pin.sym} 250 690 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 400 660 0 0 {name=CW5 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 400 630 0 0 {name=lw5a lab=IB1}
C {devices/lab_pin.sym} 400 690 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 550 660 0 0 {name=CW6 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 550 630 0 0 {name=lw6a lab=IB2}
C {devices/lab_pin.sym} 550 690 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 700 660 0 0 {name=CW7 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 700 630 0 0 {name=lw7a lab=IB3}
C {devices/lab_pin.sym} 700 690 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 850 660 0 0 {name=CW8 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 850 630 0 0 {name=lw8a lab=IB4}
C {devices/lab_pin.sym} 850 690 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 1000 660 0 0 {name=CW9 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 630 0 0 {name=lw9a lab=IBIAS}
C {devices/lab_pin.sym} 1000 690 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 1150 660 0 0 {name=CW10 value=8.2f lvs_ignore=open}
C {devices/lab_pin.sym} 1150 630 0 0 {name=lw10a lab=NG}
C {devices/lab_pin.sym} 1150 690 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} -200 960 0 0 {name=CW11 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -200 930 0 0 {name=lw11a lab=PD}
C {devices/lab_pin.sym} -200 990 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} -50 960 0 0 {name=CW12 value=9.1f lvs_ignore=open}
C {devices/lab_pin.sym} -50 930 0 0 {name=lw12a lab=PDB}
C {devices/lab_pin.sym} -50 990 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 100 960 0 0 {name=CW13 value=3.1f lvs_ignore=open}
C {devices/lab_pin.sym} 100 930 0 0 {name=lw13a lab=PDI}
C {devices/lab_pin.sym} 100 990 0 0 {name=lw13b lab=VSS}
