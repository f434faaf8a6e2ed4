v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sequencer supply and isolation} -40 -260 0 0 0.4 0.4 {}
T {every gate that sits off in power-down is a short NMOS or a PMOS of L 0.5u or more, for low off-current at fast 85 C} -40 -220 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -150 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=CLAMPQ}
C {devices/ipin.sym} -300 -90 0 0 {name=p3 lab=READYQ}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=VDDQ}
C {devices/opin.sym} -300 -30 0 0 {name=p5 lab=RSTN}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=CLAMP}
C {devices/opin.sym} -300 30 0 0 {name=p7 lab=READY}
C {devices/iopin.sym} -300 60 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 90 0 0 {name=p9 lab=VSS}
T {Power-down drivers} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 lab=PDB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l4 lab=PD}
T {PDB driver} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 270 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 520 330 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l8 lab=PD}
T {PDB driver} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l10 lab=PDI}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l12 lab=PDB}
T {drives the 0.4 pF header gate} 960 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l13 lab=PDI}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l16 lab=PDB}
T {drives the 0.4 pF header gate} 1460 345 0 0 0.2 0.2 {}
T {Header and rail decap} -40 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MH l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=6p ps=40.6u pd=40.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 590 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 650 0 1 {name=l18 lab=VDDQ}
C {devices/lab_pin.sym} 20 620 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -20 620 0 0 {name=l20 lab=PDI}
T {L 2u for 2 nA off at fast 85 C; W 20u keeps the drop near 15 mV at 5 uA} -40 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 620 0 0 {name=CQ model=cap_cmim w=72u l=72u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=1"}
C {devices/lab_pin.sym} 500 590 0 1 {name=l21 lab=VDDQ}
C {devices/lab_pin.sym} 500 650 0 1 {name=l22 lab=VSS}
T {7.9 pF holds the clock-edge dip near 40 mV at fast 85 C} 460 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=MQD l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l190 lab=VDDQ}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 980 620 0 0 {name=l193 lab=PDI}
T {holds VDDQ at VSS in power-down, so the rail and the cells on it never float; L 2u empties the decap slowly, in about 10 us} 960 665 0 0 0.2 0.2 {}
T {Reset delay} -40 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MCH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 910 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 970 0 1 {name=l24 lab=DL}
C {devices/lab_pin.sym} 20 940 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 940 0 0 {name=l26 lab=PDB}
T {holds DL at VDD in power-down} -40 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 940 0 0 {name=RD1 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 500 910 0 1 {name=l27 lab=DL}
C {devices/lab_pin.sym} 500 970 0 1 {name=l28 lab=R1}
T {150 kOhm unit, six give 0.9 MOhm} 460 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 940 0 0 {name=RD2 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l29 lab=R1}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l30 lab=R2}
T {150 kOhm unit, six give 0.9 MOhm} 960 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 940 0 0 {name=RD3 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l31 lab=R2}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l32 lab=R3}
T {150 kOhm unit, six give 0.9 MOhm} 1460 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 940 0 0 {name=RD4 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 2000 910 0 1 {name=l33 lab=R3}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l34 lab=R4}
T {150 kOhm unit, six give 0.9 MOhm} 1960 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=RD5 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l35 lab=R4}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l36 lab=R5}
T {150 kOhm unit, six give 0.9 MOhm} -40 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1260 0 0 {name=RD6 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l37 lab=R5}
C {devices/lab_pin.sym} 500 1290 0 1 {name=l38 lab=RB}
T {150 kOhm unit, six give 0.9 MOhm} 460 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1260 0 0 {name=CD model=cap_cmim w=51u l=51u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=1"}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l39 lab=DL}
C {devices/lab_pin.sym} 1000 1290 0 1 {name=l40 lab=VSS}
T {4 pF: RC 3.5 us, release near 3 us} 960 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1260 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l41 lab=RB}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1480 1260 0 0 {name=l44 lab=PDB}
T {lets CD discharge once PD falls} 1460 1305 0 0 0.2 0.2 {}
T {Reset driver on VDDQ} -40 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l53 lab=VDDQ}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l54 lab=RSTN}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l55 lab=VDDQ}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l56 lab=DL}
T {RSTN stays low while VDDQ ramps, because DL is still near VDD} -40 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1900 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 1870 0 1 {name=l57 lab=RSTN}
C {devices/lab_pin.sym} 520 1930 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 520 1900 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l60 lab=DL}
T {holds RSTN at VSS with the rail off} 460 1945 0 0 0.2 0.2 {}
T {Delayed RSTN} -40 2110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=MP11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l62 lab=RSTX}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l64 lab=RSTN}
T {senses RSTN on VDD} -40 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2220 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 2190 0 1 {name=l65 lab=RSTX}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 520 2220 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 480 2220 0 0 {name=l68 lab=RSTN}
T {senses RSTN on VDD} 460 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2220 0 0 {name=MP12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 2190 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1020 2250 0 1 {name=l70 lab=RSTD}
C {devices/lab_pin.sym} 1020 2220 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 980 2220 0 0 {name=l72 lab=RSTX}
T {weak pull-up: RSTD rises 1.5 ns to 6 ns after RSTN} 960 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2220 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 2190 0 1 {name=l73 lab=RSTD}
C {devices/lab_pin.sym} 1520 2250 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1520 2220 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1480 2220 0 0 {name=l76 lab=RSTX}
T {resets RSTD at once} 1460 2265 0 0 0.2 0.2 {}
T {Isolation, ISO = PD or not RSTD} -40 2430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2540 0 0 {name=MP5A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l78 lab=ISO}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l80 lab=PDB}
T {PD sets ISO at once} -40 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2540 0 0 {name=MP5B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 2510 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l82 lab=ISO}
C {devices/lab_pin.sym} 520 2540 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 480 2540 0 0 {name=l84 lab=RSTD}
T {ISO falls only after RSTN has risen} 460 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2540 0 0 {name=MN5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 2510 0 1 {name=l85 lab=ISO}
C {devices/lab_pin.sym} 1020 2570 0 1 {name=l86 lab=N5}
C {devices/lab_pin.sym} 1020 2540 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 980 2540 0 0 {name=l88 lab=PDB}
T {series pair, short for low off-current} 960 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2540 0 0 {name=MN5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 2510 0 1 {name=l89 lab=N5}
C {devices/lab_pin.sym} 1520 2570 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1520 2540 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1480 2540 0 0 {name=l92 lab=RSTD}
T {series pair} 1460 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2540 0 0 {name=MP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 2510 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l94 lab=ISOB}
C {devices/lab_pin.sym} 2020 2540 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1980 2540 0 0 {name=l96 lab=ISO}
T {ISOB driver} 1960 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l97 lab=ISOB}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l100 lab=ISO}
T {ISOB driver} -40 2905 0 0 0.2 0.2 {}
T {CLAMP = CLAMPQ or ISO} -40 3070 0 0 0.3 0.3 {}
T {ISO gates the series PMOS and the NMOS at the output of each input gate, so a VDDQ-level input at any voltage draws no crowbar current while isolated} -40 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3280 0 0 {name=MP7A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l102 lab=N7}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l104 lab=ISO}
T {cuts the CLAMPQ PMOS while isolated} -40 3325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3280 0 0 {name=MP7B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 3250 0 1 {name=l105 lab=N7}
C {devices/lab_pin.sym} 520 3310 0 1 {name=l106 lab=CLAMPB}
C {devices/lab_pin.sym} 520 3280 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 480 3280 0 0 {name=l108 lab=CLAMPQ}
T {series pair of the NOR} 460 3325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3280 0 0 {name=MN7A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 3250 0 1 {name=l109 lab=CLAMPB}
C {devices/lab_pin.sym} 1020 3310 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1020 3280 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 980 3280 0 0 {name=l112 lab=ISO}
T {NOR pull-down} 960 3325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3280 0 0 {name=MN7B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 3250 0 1 {name=l113 lab=CLAMPB}
C {devices/lab_pin.sym} 1520 3310 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1520 3280 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1480 3280 0 0 {name=l116 lab=CLAMPQ}
T {NOR pull-down} 1460 3325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3280 0 0 {name=MP8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 3250 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2020 3310 0 1 {name=l118 lab=CLAMP}
C {devices/lab_pin.sym} 2020 3280 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1980 3280 0 0 {name=l120 lab=CLAMPB}
T {drives about 50 fF of clamp gates} 1960 3325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l121 lab=CLAMP}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l124 lab=CLAMPB}
T {drives about 50 fF of clamp gates} -40 3645 0 0 0.2 0.2 {}
T {READY = READYQ and not ISO} -40 3810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3920 0 0 {name=MP9A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 3890 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 20 3950 0 1 {name=l126 lab=READYB}
C {devices/lab_pin.sym} 20 3920 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} -20 3920 0 0 {name=l128 lab=READYQ}
T {NAND pull-up} -40 3965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3920 0 0 {name=MP9B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 3890 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 520 3950 0 1 {name=l130 lab=READYB}
C {devices/lab_pin.sym} 520 3920 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 480 3920 0 0 {name=l132 lab=ISOB}
T {holds READYB high while isolated} 460 3965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3920 0 0 {name=MN9A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 3890 0 1 {name=l133 lab=READYB}
C {devices/lab_pin.sym} 1020 3950 0 1 {name=l134 lab=N9}
C {devices/lab_pin.sym} 1020 3920 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 980 3920 0 0 {name=l136 lab=ISOB}
T {cuts the READYQ NMOS while isolated} 960 3965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3920 0 0 {name=MN9B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 3890 0 1 {name=l137 lab=N9}
C {devices/lab_pin.sym} 1520 3950 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1520 3920 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1480 3920 0 0 {name=l140 lab=READYQ}
T {series pair of the NAND} 1460 3965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3920 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 3890 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2020 3950 0 1 {name=l142 lab=READY}
C {devices/lab_pin.sym} 2020 3920 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1980 3920 0 0 {name=l144 lab=READYB}
T {drives the 1 pF READY pin in about 20 ns} 1960 3965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4240 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 4210 0 1 {name=l145 lab=READY}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 20 4240 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} -20 4240 0 0 {name=l148 lab=READYB}
T {drives the 1 pF READY pin in about 20 ns} -40 4285 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=CLAMP}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=5.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=CLAMPB}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=CLAMPQ}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=10.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=DL}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=7.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=ISO}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=ISOB}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=N5}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=N7}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=N9}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 4350 -700 0 0 {name=CW10 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -730 0 0 {name=lw10a lab=PD}
C {devices/lab_pin.sym} 4350 -670 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} 3000 -400 0 0 {name=CW11 value=8.2f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=lw11a lab=PDB}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 3150 -400 0 0 {name=CW12 value=6.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=lw12a lab=PDI}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 3300 -400 0 0 {name=CW13 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lw13a lab=R1}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 3450 -400 0 0 {name=CW14 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -430 0 0 {name=lw14a lab=R2}
C {devices/lab_pin.sym} 3450 -370 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 3600 -400 0 0 {name=CW15 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=lw15a lab=R3}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 3750 -400 0 0 {name=CW16 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -430 0 0 {name=lw16a lab=R4}
C {devices/lab_pin.sym} 3750 -370 0 0 {name=lw16b lab=VSS}
C {devices/capa.sym} 3900 -400 0 0 {name=CW17 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -430 0 0 {name=lw17a lab=R5}
C {devices/lab_pin.sym} 3900 -370 0 0 {name=lw17b lab=VSS}
C {devices/capa.sym} 4050 -400 0 0 {name=CW18 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -430 0 0 {name=lw18a lab=RB}
C {devices/lab_pin.sym} 4050 -370 0 0 {name=lw18b lab=VSS}
C {devices/capa.sym} 4200 -400 0 0 {name=CW19 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -430 0 0 {name=lw19a lab=READY}
C {devices/lab_pin.sym} 4200 -370 0 0 {name=lw19b lab=VSS}
C {devices/capa.sym} 4350 -400 0 0 {name=CW20 value=5.2f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -430 0 0 {name=lw20a lab=READYB}
C {devices/lab_pin.sym} 4350 -370 0 0 {name=lw20b lab=VSS}
C {devices/capa.sym} 3000 -100 0 0 {name=CW21 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=lw21a lab=READYQ}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=lw21b lab=VSS}
C {devices/capa.sym} 3150 -100 0 0 {name=CW22 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -130 0 0 {name=lw22a lab=RSTD}
C {devices/lab_pin.sym} 3150 -70 0 0 {name=lw22b lab=VSS}
C {devices/capa.sym} 3300 -100 0 0 {name=CW23 value=4.1f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -130 0 0 {name=lw23a lab=RSTN}
C {devices/lab_pin.sym} 3300 -70 0 0 {name=lw23b lab=VSS}
C {devices/capa.sym} 3450 -100 0 0 {name=CW24 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -130 0 0 {name=lw24a lab=RSTX}
C {devices/lab_pin.sym} 3450 -70 0 0 {name=lw24b lab=VSS}
C {devices/capa.sym} 3600 -100 0 0 {name=CW25 value=11.2f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -130 0 0 {name=lw25a lab=VDDQ}
C {devices/lab_pin.sym} 3600 -70 0 0 {name=lw25b lab=VSS}
