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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=MB l=4u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.38p ad=1.38p ps=9.8u pd=9.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -520 0 0 {name=MT l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=6p ps=41.2u pd=41.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 1 {name=M1A l=10u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=27p ad=27p ps=186u pd=186u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 1 {name=M1B l=2.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=45p ad=45p ps=309u pd=309u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2A l=10u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=27p ad=27p ps=186u pd=186u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M2B l=2.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=45p ad=45p ps=309u pd=309u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 1 {name=M3 l=20u w=70u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=21p ad=21p ps=144.2u pd=144.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 1 {name=M4C l=8u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=27p ad=27p ps=185.4u pd=185.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=M4 l=20u w=70u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=21p ad=21p ps=144.2u pd=144.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -520 0 0 {name=MBC l=8u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.28p ad=2.28p ps=15.8u pd=15.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 380 0 0 {name=MDC l=8u w=75u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=22.5p ad=22.5p ps=154.8u pd=154.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 540 0 0 {name=MDM l=25u w=10.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3p ad=3p ps=20.6u pd=20.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -520 0 0 {name=M7 l=4u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.8p ad=10.8p ps=74.4u pd=74.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M6 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.1p ad=2.1p ps=14.6u pd=14.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1080 -90 2 1 {name=CC model=cap_cmim w=64e-6 l=64e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 -130 0 0 {name=RZ w=1u l=160u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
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
T {about 0.8 uA, a third of one
pair side; 61 um2 keeps its
flicker off VBC} -270 -560 0 0 0.2 0.2 {}
T {W/L 9.4 at a third of M4C's
current, half its density:
X4 sits 0.035 V above M4's
knee at fast_hot} -540 260 0 0 0.2 0.2 {}
T {long diode below MDC} -270 560 0 0 0.2 0.2 {}
T {Bias and tail} -60 -720 0 0 0.3 0.3 {}
N 20 -520 20 -550 {}
N 20 -550 20 -620 {}
N -20 -520 -20 -470 {}
N -20 -470 20 -470 {}
N 20 -490 20 -470 {}
N 20 -470 20 -400 {}
N 20 -400 -40 -400 {}
T {1 uA diode, W/L 1.15 keeps the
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
T {tail 4.3 uA: pair gm for 0.62 MHz
unity gain at slow_hot} 590 -560 0 0 0.2 0.2 {}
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
T {900 um2 per side for flicker and gate
current; W/L 9 keeps the pair in weak
inversion at 2.2 uA for its gm} 700 -370 0 0 0.2 0.2 {}
T {W/L 60 drain-side half: a narrower one
adds flicker, a longer one gate current} 780 -140 0 0 0.2 0.2 {}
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
T {1400 um2 for flicker (a third of
the band's power); W/L 3.5 lowers
M4's knee for the N1 window} 20 440 0 0 0.2 0.2 {}
T {weak inversion, saturated from
about 0.13 V; L 8 keeps its
cascode gain} 820 120 0 0 0.2 0.2 {}
T {matches M3, drain held at M3's
VGS} 780 440 0 0 0.2 0.2 {}
T {MIR sits one VGS up (0.13 V to 0.23 V),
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
T {about 7.8 uA: sources A1's share of
the string and sinks A3's leg;
more buys loaded gain at about
1.2 uA a dB (hand estimate)} 1430 -560 0 0 0.2 0.2 {}
T {one 7 um finger at minimum length:
the highest threshold keeps N1 above
M4C's knee at fast_hot, and the width
keeps N1 below M1B's knee when A2
sinks 12 uA at CM 0.2 V, slow_hot; one
finger sits 17 mV lower in threshold
than two of half the width} 1430 380 0 0 0.2 0.2 {}
T {Miller capacitor, 4100 um2:
0.62 MHz to 0.83 MHz unity gain
with the 4.3 uA tail} 1060 -340 0 0 0.2 0.2 {}
T {42 kOhm nulling resistor: 59 deg
in the common-mode loop at fast_hot
against 47.6 deg with 26 kOhm
(stability runs); its zero sits near
1 MHz (hand estimate)} 1340 -230 0 0 0.2 0.2 {}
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
C {devices/capa.sym} -540 980 0 0 {name=CW1 value=9.6f lvs_ignore=open}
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
C {devices/capa.sym} 360 980 0 0 {name=CW7 value=8.4f lvs_ignore=open}
C {devices/lab_pin.sym} 360 950 0 0 {name=lw7a lab=NZ}
C {devices/lab_pin.sym} 360 1010 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 510 980 0 0 {name=CW8 value=6.6f lvs_ignore=open}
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
C {devices/capa.sym} -240 1280 0 0 {name=CW13 value=12.0f lvs_ignore=open}
C {devices/lab_pin.sym} -240 1250 0 0 {name=lw13a lab=TAIL}
C {devices/lab_pin.sym} -240 1310 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} -90 1280 0 0 {name=CW14 value=14.0f lvs_ignore=open}
C {devices/lab_pin.sym} -90 1250 0 0 {name=lw14a lab=VBC}
C {devices/lab_pin.sym} -90 1310 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 60 1280 0 0 {name=CW15 value=11.0f lvs_ignore=open}
C {devices/lab_pin.sym} 60 1250 0 0 {name=lw15a lab=X4}
C {devices/lab_pin.sym} 60 1310 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 210 1280 0 0 {name=CW16 value=10.5f lvs_ignore=open}
C {devices/lab_pin.sym} 210 1250 0 0 {name=lw16a lab=XD}
C {devices/lab_pin.sym} 210 1310 0 0 {name=lw16b lab=VSS}
