v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 840 -240 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 100 -240 0 1 {name=p2 lab=INN}
C {devices/iopin.sym} 1520 0 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -40 -400 0 1 {name=p4 lab=IB}
C {devices/iopin.sym} 1760 -40 0 1 {name=p5 lab=PD}
C {devices/iopin.sym} 1760 0 0 1 {name=p6 lab=PDB}
C {devices/iopin.sym} -520 -620 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -520 680 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=MB l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=16.6u pd=16.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -520 0 0 {name=MT l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.8p ad=4.8p ps=33.2u pd=33.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 1 {name=M1A l=20u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=13.5p ad=13.5p ps=93u pd=93u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 1 {name=M1B l=2.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=45p ad=45p ps=309u pd=309u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2A l=20u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=13.5p ad=13.5p ps=93u pd=93u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M2B l=2.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=45p ad=45p ps=309u pd=309u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 1 {name=M3 l=25u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6p ad=6p ps=41.2u pd=41.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 1 {name=M4C l=16u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=24p ad=24p ps=164.8u pd=164.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=M4 l=25u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6p ad=6p ps=41.2u pd=41.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -520 0 0 {name=MBC l=8u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.28p ad=2.28p ps=15.8u pd=15.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 380 0 0 {name=MDC l=16u w=40.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=12p ad=12p ps=82.4u pd=82.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 540 0 0 {name=MDM l=25u w=10.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3p ad=3p ps=20.6u pd=20.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -520 0 0 {name=M7 l=4u w=112u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=33.6p ad=33.6p ps=231.2u pd=231.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M6 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=4.8p ad=4.8p ps=33.2u pd=33.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1080 -90 2 1 {name=CC model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 -130 0 0 {name=RZ w=1u l=75u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -520 0 0 {name=MSB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -520 0 0 {name=MSW l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MSM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS-input two-stage Miller op-amp} -540 -800 0 0 0.4 0.4 {}
T {Cascode gate bias} -540 -720 0 0 0.3 0.3 {}
N -380 -520 -380 -550 {}
N -380 -550 -380 -620 {}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l1 lab=IB}
N -420 380 -420 320 {}
N -420 320 -380 320 {}
N -380 380 -285 380 {}
C {devices/lab_pin.sym} -285 380 0 1 {name=l2 lab=VSS}
N -380 -490 -380 0 {}
N -380 0 -380 320 {}
N -380 320 -380 350 {}
C {devices/lab_wire.sym} -380 0 0 0 {name=l3 lab=VBC}
N -380 540 -380 570 {}
N -420 540 -420 480 {}
N -420 480 -380 480 {}
N -380 410 -380 445 {}
N -380 445 -380 480 {}
N -380 480 -380 510 {}
C {devices/lab_wire.sym} -380 445 0 0 {name=l4 lab=XD}
N -380 570 -380 680 {}
T {about 0.5 uA, half of one pair
side; 61 um2 keeps its flicker
off VBC} -270 -560 0 0 0.2 0.2 {}
T {half of M4C at half its
current} -540 260 0 0 0.2 0.2 {}
T {half of M3 at half its
current, so X4 equals MIR and
the systematic offset stays
below 0.1 mV} -270 560 0 0 0.2 0.2 {}
T {Bias and tail} -60 -720 0 0 0.3 0.3 {}
N 20 -520 20 -550 {}
N 20 -550 20 -620 {}
N -20 -520 -20 -470 {}
N -20 -470 20 -470 {}
N 20 -490 20 -470 {}
N 20 -470 20 -400 {}
N 20 -400 -40 -400 {}
T {1 uA diode, W/L 2 keeps the
tail out of triode at
slow_cold} 110 -560 0 0 0.2 0.2 {}
N 500 -520 500 -550 {}
N 500 -550 500 -620 {}
C {devices/lab_pin.sym} 460 -520 0 0 {name=l5 lab=IB}
N 500 -490 500 -440 {}
N 500 -440 500 -400 {}
C {devices/lab_wire.sym} 500 -440 0 0 {name=l6 lab=TAIL}
N 320 -400 500 -400 {}
N 500 -400 680 -400 {}
T {tail 2 uA, two MB units} 590 -560 0 0 0.2 0.2 {}
T {Input pair, self-cascoded} 380 -125 0 0 0.3 0.3 {}
N 320 -400 320 -330 {}
N 680 -400 680 -330 {}
N 320 -270 320 -240 {}
N 320 -240 320 -210 {}
C {devices/lab_wire.sym} 320 -240 0 0 {name=l7 lab=P2}
N 680 -270 680 -240 {}
N 680 -240 680 -210 {}
C {devices/lab_wire.sym} 680 -240 0 1 {name=l8 lab=P1}
N 280 -300 240 -300 {}
N 240 -300 240 -240 {}
N 240 -240 240 -180 {}
N 240 -180 280 -180 {}
N 240 -240 100 -240 {}
N 720 -300 760 -300 {}
N 760 -300 760 -240 {}
N 760 -240 760 -180 {}
N 760 -180 720 -180 {}
N 760 -240 840 -240 {}
N 320 -300 440 -300 {}
N 320 -180 440 -180 {}
N 680 -300 560 -300 {}
N 680 -180 560 -180 {}
N 440 -300 440 -240 {}
N 440 -240 440 -180 {}
N 560 -300 560 -240 {}
N 560 -240 560 -180 {}
N 440 -240 500 -240 {}
N 500 -240 560 -240 {}
C {devices/lab_wire.sym} 500 -240 0 0 {name=l9 lab=NW}
T {matches M1A} 110 -330 0 0 0.2 0.2 {}
T {matches M1B} 110 -160 0 0 0.2 0.2 {}
T {900 um2 per side for flicker; W/L 2.25
raises VSG, which leaves the pair 0.28 V
at CM 0.2 V, slow_hot} 700 -370 0 0 0.2 0.2 {}
T {W/L 60 drain-side half gives more loaded
gain at fast_hot than W120/L4} 780 -140 0 0 0.2 0.2 {}
T {Pair well NW at VDD: body effect lifts TAIL by 60 mV to
70 mV, which the pair needs at 0.17 V to 0.2 V common
mode} 340 -80 0 0 0.2 0.2 {}
T {Cascoded NMOS mirror, plain input side} 340 600 0 0 0.3 0.3 {}
N 320 400 320 430 {}
N 680 400 680 430 {}
N 320 -150 320 100 {}
N 320 100 320 340 {}
N 320 340 320 370 {}
C {devices/lab_wire.sym} 320 100 0 0 {name=l10 lab=MIR}
N 360 400 360 340 {}
N 360 340 320 340 {}
N 360 400 640 400 {}
N 320 430 320 680 {}
N 680 430 680 680 {}
N 680 -150 680 0 {}
N 680 0 680 170 {}
C {devices/lab_pin.sym} 720 200 0 1 {name=l11 lab=VBC}
N 680 200 585 200 {}
C {devices/lab_pin.sym} 585 200 0 0 {name=l12 lab=VSS}
N 680 230 680 300 {}
N 680 300 680 370 {}
C {devices/lab_wire.sym} 680 300 0 1 {name=l13 lab=X4}
T {500 um2 for flicker; VGS just
above its own saturation
voltage at fast_hot} 20 440 0 0 0.2 0.2 {}
T {weak inversion, saturated from
about 0.13 V; a larger one
pulls the X4 pole toward the
crossover} 820 120 0 0 0.2 0.2 {}
T {matches M3, drain held at M3's
VGS} 780 440 0 0 0.2 0.2 {}
T {MIR sits one VGS up (0.17 V to 0.26 V),
so the pair's drains keep their headroom} 20 160 0 0 0.2 0.2 {}
T {Output stage, class A} 1200 -720 0 0 0.3 0.3 {}
N 1320 -520 1320 -550 {}
N 1320 -550 1320 -620 {}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l14 lab=IB}
N 1320 400 1320 430 {}
N 1320 430 1320 680 {}
N 680 0 800 0 {}
N 800 0 1080 0 {}
N 1080 0 1240 0 {}
N 1240 0 1240 400 {}
N 1240 400 1280 400 {}
C {devices/lab_wire.sym} 800 0 0 0 {name=l15 lab=N1}
N 1080 0 1080 -60 {}
N 1080 -120 1080 -180 {}
N 1080 -180 1140 -180 {}
N 1140 -180 1200 -180 {}
N 1200 -180 1200 -160 {}
C {devices/lab_wire.sym} 1140 -180 0 0 {name=l16 lab=NZ}
N 1200 -100 1200 -50 {}
N 1200 -50 1320 -50 {}
N 1320 -490 1320 -50 {}
N 1320 -50 1320 0 {}
N 1320 0 1320 370 {}
N 1320 0 1520 0 {}
T {about 16 uA, takes what the 20
uA supply budget leaves} 1430 -560 0 0 0.2 0.2 {}
T {two 8 um fingers at minimum
length: highest threshold keeps N1
above X4's knee at fast_hot, and the
width lets A1 and A2 sink 28 uA at
0.17 V without N1 crushing the pair
at slow_hot} 1430 380 0 0 0.2 0.2 {}
T {Miller capacitor, 4600 um2: 57 deg
in the unity common-mode loop at
fast_hot} 1060 -340 0 0 0.2 0.2 {}
T {19.5 kOhm nulling
resistor, zero in the left
half plane} 1340 -230 0 0 0.2 0.2 {}
T {Power-down pulls} 1760 -720 0 0 0.3 0.3 {}
N 1820 -520 1820 -550 {}
N 1820 -550 1820 -620 {}
N 1820 -490 1820 -440 {}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l17 lab=IB}
N 2120 -520 2120 -550 {}
N 2120 -550 2120 -620 {}
N 2120 -490 2120 -440 {}
C {devices/lab_pin.sym} 2120 -440 0 1 {name=l18 lab=NW}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l19 lab=PDB}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=l20 lab=PD}
N 1820 420 1820 450 {}
N 1820 450 1820 680 {}
N 1820 390 1820 340 {}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l21 lab=VBC}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l22 lab=PD}
N 2120 420 2120 450 {}
N 2120 450 2120 680 {}
N 2120 390 2120 340 {}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l23 lab=MIR}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l24 lab=PD}
N 2420 420 2420 450 {}
N 2420 450 2420 680 {}
N 2420 390 2420 340 {}
C {devices/lab_pin.sym} 2420 340 0 1 {name=l25 lab=N1}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l26 lab=PD}
T {pulls every PMOS gate to
VDD} 1760 -380 0 0 0.2 0.2 {}
T {opens in power-down, so the
pair's reverse-biased
junctions stop leaking about 5
nA at fast_hot} 2060 -380 0 0 0.2 0.2 {}
T {minimum size:
on-state gate
leakage} 1760 480 0 0 0.2 0.2 {}
T {mirror gate to VSS} 2060 480 0 0 0.2 0.2 {}
T {M6 gate to VSS, OUT
floats} 2360 480 0 0 0.2 0.2 {}
N -520 -620 -380 -620 {}
N -380 -620 20 -620 {}
N 20 -620 500 -620 {}
N 500 -620 1320 -620 {}
N 1320 -620 1820 -620 {}
N 1820 -620 2120 -620 {}
N 2120 -620 2500 -620 {}
N -520 680 -380 680 {}
N -380 680 320 680 {}
N 320 680 680 680 {}
N 680 680 1320 680 {}
N 1320 680 1820 680 {}
N 1820 680 2120 680 {}
N 2120 680 2420 680 {}
N 2420 680 2500 680 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -540 880 0 0 0.3 0.3 {}
C {devices/capa.sym} -540 980 0 0 {name=CW1 value=17.2f lvs_ignore=open}
C {devices/lab_pin.sym} -540 950 0 0 {name=lw1a lab=IB}
C {devices/lab_pin.sym} -540 1010 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} -390 980 0 0 {name=CW2 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} -390 950 0 0 {name=lw2a lab=INN}
C {devices/lab_pin.sym} -390 1010 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} -240 980 0 0 {name=CW3 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} -240 950 0 0 {name=lw3a lab=INP}
C {devices/lab_pin.sym} -240 1010 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} -90 980 0 0 {name=CW4 value=20.0f lvs_ignore=open}
C {devices/lab_pin.sym} -90 950 0 0 {name=lw4a lab=MIR}
C {devices/lab_pin.sym} -90 1010 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 60 980 0 0 {name=CW5 value=20.0f lvs_ignore=open}
C {devices/lab_pin.sym} 60 950 0 0 {name=lw5a lab=N1}
C {devices/lab_pin.sym} 60 1010 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 210 980 0 0 {name=CW6 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 210 950 0 0 {name=lw6a lab=NW}
C {devices/lab_pin.sym} 210 1010 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 360 980 0 0 {name=CW7 value=8.8f lvs_ignore=open}
C {devices/lab_pin.sym} 360 950 0 0 {name=lw7a lab=NZ}
C {devices/lab_pin.sym} 360 1010 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 510 980 0 0 {name=CW8 value=14.2f lvs_ignore=open}
C {devices/lab_pin.sym} 510 950 0 0 {name=lw8a lab=OUT}
C {devices/lab_pin.sym} 510 1010 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 660 980 0 0 {name=CW9 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} 660 950 0 0 {name=lw9a lab=P1}
C {devices/lab_pin.sym} 660 1010 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 810 980 0 0 {name=CW10 value=17.0f lvs_ignore=open}
C {devices/lab_pin.sym} 810 950 0 0 {name=lw10a lab=P2}
C {devices/lab_pin.sym} 810 1010 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} -540 1280 0 0 {name=CW11 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} -540 1250 0 0 {name=lw11a lab=PD}
C {devices/lab_pin.sym} -540 1310 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} -390 1280 0 0 {name=CW12 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} -390 1250 0 0 {name=lw12a lab=PDB}
C {devices/lab_pin.sym} -390 1310 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} -240 1280 0 0 {name=CW13 value=7.5f lvs_ignore=open}
C {devices/lab_pin.sym} -240 1250 0 0 {name=lw13a lab=TAIL}
C {devices/lab_pin.sym} -240 1310 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} -90 1280 0 0 {name=CW14 value=13.0f lvs_ignore=open}
C {devices/lab_pin.sym} -90 1250 0 0 {name=lw14a lab=VBC}
C {devices/lab_pin.sym} -90 1310 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 60 1280 0 0 {name=CW15 value=10.0f lvs_ignore=open}
C {devices/lab_pin.sym} 60 1250 0 0 {name=lw15a lab=X4}
C {devices/lab_pin.sym} 60 1310 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 210 1280 0 0 {name=CW16 value=7.0f lvs_ignore=open}
C {devices/lab_pin.sym} 210 1250 0 0 {name=lw16a lab=XD}
C {devices/lab_pin.sym} 210 1310 0 0 {name=lw16b lab=VSS}
