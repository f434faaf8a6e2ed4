v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input two-stage Miller op-amp} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=PDB}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=VSS}
T {Bias and tail} 0 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MB l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=16.6u pd=16.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l4 lab=VDD}
T {1 uA diode, W/L 2 keeps the tail out of triode at slow_cold} 50 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.8p ad=4.8p ps=33.2u pd=33.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l8 lab=VDD}
T {tail 2 uA, two MB units} 50 -410 0 0 0.2 0.2 {}
T {Input pair, self-cascoded} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1A l=20u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=13.5p ad=13.5p ps=93u pd=93u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 lab=P1}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=NW}
T {900 um2 per side for flicker; W/L 2.25 raises VSG, which leaves the pair 0.28 V at CM 0.2 V, slow_hot} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M1B l=2.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=45p ad=45p ps=309u pd=309u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l14 lab=P1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l15 lab=INP}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l16 lab=NW}
T {W/L 60 drain-side half gives more loaded gain at fast_hot than W120/L4} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2A l=20u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=13.5p ad=13.5p ps=93u pd=93u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l17 lab=P2}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l19 lab=INN}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=NW}
T {matches M1A} 650 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=M2B l=2.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=45p ad=45p ps=309u pd=309u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l21 lab=MIR}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l22 lab=P2}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l23 lab=INN}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l24 lab=NW}
T {matches M1B} 650 -60 0 0 0.2 0.2 {}
T {Pair well NW at VDD: body effect lifts TAIL by 60 mV to 70 mV, which the pair needs at 0.17 V to 0.2 V common mode} 0 20 0 0 0.2 0.2 {}
T {Cascoded NMOS mirror, plain input side} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M3 l=25u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6p ad=6p ps=41.2u pd=41.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 320 0 0 {name=l25 lab=MIR}
C {devices/lab_pin.sym} 620 380 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 350 0 0 {name=l27 lab=MIR}
C {devices/lab_pin.sym} 620 350 0 0 {name=l28 lab=VSS}
T {500 um2 for flicker; VGS just above its own saturation voltage at fast_hot} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4C l=16u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=24p ad=24p ps=164.8u pd=164.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l30 lab=X4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l31 lab=VBC}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}
T {weak inversion, saturated from about 0.13 V; a larger one pulls the X4 pole toward the crossover} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M4 l=25u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6p ad=6p ps=41.2u pd=41.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 320 0 0 {name=l33 lab=X4}
C {devices/lab_pin.sym} 20 380 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 350 0 0 {name=l35 lab=MIR}
C {devices/lab_pin.sym} 20 350 0 0 {name=l36 lab=VSS}
T {matches M3, drain held at M3's VGS} 50 340 0 0 0.2 0.2 {}
T {MIR sits one VGS up (0.17 V to 0.26 V), so the pair's drains keep their headroom} 0 420 0 0 0.2 0.2 {}
T {Cascode gate bias} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=MBC l=8u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.28p ad=2.28p ps=15.8u pd=15.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 580 0 0 {name=l37 lab=VBC}
C {devices/lab_pin.sym} 620 520 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 580 550 0 0 {name=l39 lab=IB}
C {devices/lab_pin.sym} 620 550 0 0 {name=l40 lab=VDD}
T {about 0.5 uA, half of one pair side; 61 um2 keeps its flicker off VBC} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MDC l=16u w=40.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=12p ad=12p ps=82.4u pd=82.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 520 0 0 {name=l41 lab=VBC}
C {devices/lab_pin.sym} 20 580 0 0 {name=l42 lab=XD}
C {devices/lab_pin.sym} -20 550 0 0 {name=l43 lab=VBC}
C {devices/lab_pin.sym} 20 550 0 0 {name=l44 lab=VSS}
T {half of M4C at half its current} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MDM l=25u w=10.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3p ad=3p ps=20.6u pd=20.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 670 0 0 {name=l45 lab=XD}
C {devices/lab_pin.sym} 20 730 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l47 lab=XD}
C {devices/lab_pin.sym} 20 700 0 0 {name=l48 lab=VSS}
T {half of M3 at half its current, so X4 equals MIR and the systematic offset stays below 0.1 mV} 50 690 0 0 0.2 0.2 {}
T {Output stage, class A} 1200 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M7 l=4u w=112u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=33.6p ad=33.6p ps=231.2u pd=231.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l51 lab=IB}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l52 lab=VDD}
T {about 16 uA, takes what the 20 uA supply budget leaves} 1250 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3p ad=3p ps=20.6u pd=20.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l55 lab=N1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
T {single 10 um finger at minimum length: highest threshold, so N1 stays 0.14 V above X4 at fast_hot} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=CC model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l57 lab=N1}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l58 lab=NZ}
T {Miller capacitor, 4600 um2: 57 deg in the unity common-mode loop at fast_hot} 1230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RZ w=1u l=75u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l59 lab=NZ}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l60 lab=OUT}
T {19.5 kOhm nulling resistor, zero in the left half plane} 1230 -10 0 0 0.2 0.2 {}
T {Power-down pulls} 1800 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -550 0 0 {name=MSB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l61 lab=IB}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l63 lab=PDB}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l64 lab=VDD}
T {pulls every PMOS gate to VDD} 1850 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MSW l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l65 lab=NW}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l67 lab=PD}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l68 lab=VDD}
T {opens in power-down, so the pair's reverse-biased junctions stop leaking about 5 nA at fast_hot} 1850 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l69 lab=VBC}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l71 lab=PD}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l72 lab=VSS}
T {minimum size: on-state gate leakage} 1850 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MSM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l73 lab=MIR}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l75 lab=PD}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l76 lab=VSS}
T {mirror gate to VSS} 1850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l77 lab=N1}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l79 lab=PD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l80 lab=VSS}
T {M6 gate to VSS, OUT floats} 1850 390 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=17.2f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=IB}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=INN}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=INP}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=20.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=MIR}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=20.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=N1}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=NW}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=8.8f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=NZ}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=14.2f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=OUT}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=P1}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 4350 -700 0 0 {name=CW10 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -730 0 0 {name=lw10a lab=P2}
C {devices/lab_pin.sym} 4350 -670 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} 3000 -400 0 0 {name=CW11 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=lw11a lab=PD}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 3150 -400 0 0 {name=CW12 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=lw12a lab=PDB}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 3300 -400 0 0 {name=CW13 value=7.5f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lw13a lab=TAIL}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 3450 -400 0 0 {name=CW14 value=13.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -430 0 0 {name=lw14a lab=VBC}
C {devices/lab_pin.sym} 3450 -370 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 3600 -400 0 0 {name=CW15 value=10.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=lw15a lab=X4}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 3750 -400 0 0 {name=CW16 value=7.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -430 0 0 {name=lw16a lab=XD}
C {devices/lab_pin.sym} 3750 -370 0 0 {name=lw16b lab=VSS}
