v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias tree} -40 -260 0 0 0.4 0.4 {}
T {every gate that sits off in power-down is a short NMOS or a PMOS of L 0.5u or more, for low off-current at fast 85 C} -40 -220 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -150 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -300 -90 0 0 {name=p3 lab=PDI}
C {devices/opin.sym} -300 -60 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} -300 -30 0 0 {name=p5 lab=IB1}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=IB2}
C {devices/iopin.sym} -300 30 0 0 {name=p7 lab=IB3}
C {devices/iopin.sym} -300 60 0 0 {name=p8 lab=IB4}
C {devices/iopin.sym} -300 90 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p10 lab=VSS}
T {Power-down drivers} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 lab=PDB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l4 lab=PD}
T {PDB driver: L 0.5u PMOS leaks 0.3 nA/um at fast 85 C} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 270 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 520 330 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l8 lab=PD}
T {PDB driver: L 0.5u PMOS leaks 0.3 nA/um at fast 85 C} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l10 lab=PDI}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l12 lab=PDB}
T {PDI driver: short NMOS leaks 2 nA/um at fast 85 C} 960 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l13 lab=PDI}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l16 lab=PDB}
T {PDI driver: short NMOS leaks 2 nA/um at fast 85 C} 1460 345 0 0 0.2 0.2 {}
T {IBIAS switch and diode} -40 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MSW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.45p ad=0.45p ps=3.6u pd=3.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 590 0 1 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l18 lab=NG}
C {devices/lab_pin.sym} 20 620 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 620 0 0 {name=l20 lab=PDB}
T {opens IBIAS in power-down: short for 3 nA off at fast 85 C; W 1.5u for 0.2 V drop at slow 0 C} -40 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 620 0 0 {name=MPG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 590 0 1 {name=l21 lab=NG}
C {devices/lab_pin.sym} 520 650 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 520 620 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 480 620 0 0 {name=l24 lab=PDI}
T {pulls mirror gates to VSS: minimum, no current to fight} 460 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=M0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l25 lab=NG}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 980 620 0 0 {name=l28 lab=NG}
T {diode: L 10u keeps the mirror within 3.5 % over IB 0.35 V to 0.7 V} 960 665 0 0 0.2 0.2 {}
T {Mirror outputs} -40 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 910 0 1 {name=l29 lab=D1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 940 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -20 940 0 0 {name=l32 lab=NG}
T {same unit as M0} -40 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 940 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 910 0 1 {name=l33 lab=IB1}
C {devices/lab_pin.sym} 520 970 0 1 {name=l34 lab=D1}
C {devices/lab_pin.sym} 520 940 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 480 940 0 0 {name=l36 lab=PDB}
T {drain cut: a short off NMOS over the long one leaks far less than the long one alone} 460 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 940 0 0 {name=M2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 910 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1020 940 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 980 940 0 0 {name=l40 lab=NG}
T {same unit as M0} 960 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 940 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l41 lab=IB2}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l42 lab=D2}
C {devices/lab_pin.sym} 1520 940 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1480 940 0 0 {name=l44 lab=PDB}
T {drain cut: a short off NMOS over the long one leaks far less than the long one alone} 1460 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 940 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l45 lab=D3}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2020 940 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1980 940 0 0 {name=l48 lab=NG}
T {same unit as M0} 1960 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l49 lab=IB3}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l50 lab=D3}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l52 lab=PDB}
T {drain cut: a short off NMOS over the long one leaks far less than the long one alone} -40 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1260 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l53 lab=D4}
C {devices/lab_pin.sym} 520 1290 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 520 1260 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l56 lab=NG}
T {same unit as M0} 460 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l57 lab=IB4}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l58 lab=D4}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l60 lab=PDB}
T {drain cut: a short off NMOS over the long one leaks far less than the long one alone} 960 1305 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=D1}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=D2}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=D3}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=D4}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=IB1}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=IB2}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=IB3}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=IB4}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=1.1f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=IBIAS}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 4350 -700 0 0 {name=CW10 value=8.2f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -730 0 0 {name=lw10a lab=NG}
C {devices/lab_pin.sym} 4350 -670 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} 3000 -400 0 0 {name=CW11 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=lw11a lab=PD}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 3150 -400 0 0 {name=CW12 value=9.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=lw12a lab=PDB}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 3300 -400 0 0 {name=CW13 value=3.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lw13a lab=PDI}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=lw13b lab=VSS}
