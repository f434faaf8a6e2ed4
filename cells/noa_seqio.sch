v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} 1000 1220 0 0 {name=p2 lab=CLAMPQ}
C {devices/ipin.sym} 2200 1200 0 0 {name=p3 lab=READYQ}
C {devices/iopin.sym} 1120 0 0 0 {name=p4 lab=VDDQ}
C {devices/opin.sym} 2420 -80 0 0 {name=p5 lab=RSTN}
C {devices/opin.sym} 1960 1400 0 0 {name=p6 lab=CLAMP}
C {devices/opin.sym} 3160 1400 0 0 {name=p7 lab=READY}
C {devices/iopin.sym} -160 -420 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -160 480 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MH l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=6p ps=40.6u pd=40.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CQ model=cap_cmim w=72u l=72u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MQD l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MCH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=RD1 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1520 100 0 0 {name=RD2 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1520 200 0 0 {name=RD3 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1700 200 2 1 {name=RD4 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1700 100 2 1 {name=RD5 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 1700 0 2 1 {name=RD6 w=0.5u l=295u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=CD model=cap_cmim w=51u l=51u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 300 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -150 0 0 {name=MP11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -150 0 0 {name=MP12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 150 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.045p ps=0.9u pd=0.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP5A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP5B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=MN5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MN5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1250 0 0 {name=MP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1550 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1080 0 0 {name=MP7A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1220 0 0 {name=MP7B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MN7A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MN7B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=MP8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1550 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1200 0 0 {name=MP9A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=MP9B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1480 0 0 {name=MN9A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1660 0 0 {name=MN9B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1250 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1550 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {Sequencer supply and isolation} -200 -700 0 0 0.4 0.4 {}
T {every gate that sits off in power-down is a short NMOS or a PMOS of L 0.5u or more, for low off-current at fast 85 C} -200 -650 0 0 0.25 0.25 {}
T {ISO gates the series PMOS and the NMOS at the output of each input gate, so a VDDQ-level input at any voltage draws no crowbar current while isolated} -200 -610 0 0 0.25 0.25 {}
T {Power-down drivers} -200 -500 0 0 0.3 0.3 {}
N 20 -150 20 -180 {}
N 20 150 20 180 {}
N 20 -180 20 -420 {}
N 20 180 20 480 {}
N 20 -120 20 0 {}
N 20 0 20 120 {}
N -20 -150 -60 -150 {}
N -60 -150 -60 0 {}
N -60 0 -60 150 {}
N -60 150 -20 150 {}
N 420 -150 420 -180 {}
N 420 150 420 180 {}
N 420 -180 420 -420 {}
N 420 180 420 480 {}
N 420 -120 420 0 {}
N 420 0 420 120 {}
N 380 -150 340 -150 {}
N 340 -150 340 0 {}
N 340 0 340 150 {}
N 340 150 380 150 {}
N -160 0 -60 0 {}
N 20 0 200 0 {}
N 200 0 340 0 {}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 lab=PDB}
T {PDB driver} 30 -380 0 0 0.2 0.2 {}
T {PDB driver} 30 240 0 0 0.2 0.2 {}
T {drives the 0.4 pF
header gate} 430 -380 0 0 0.2 0.2 {}
T {drives the 0.4 pF
header gate} 430 240 0 0 0.2 0.2 {}
T {Header and rail decap} 640 -500 0 0 0.3 0.3 {}
N 820 -150 820 -180 {}
N 820 150 820 180 {}
N 820 -180 820 -420 {}
N 820 180 820 480 {}
N 820 -120 820 0 {}
N 820 0 820 120 {}
N 780 -150 740 -150 {}
N 740 -150 740 0 {}
N 740 0 740 150 {}
N 740 150 780 150 {}
N 420 0 600 0 {}
N 600 0 740 0 {}
C {devices/lab_wire.sym} 600 0 0 0 {name=l2 lab=PDI}
N 820 0 1000 0 {}
N 1000 0 1120 0 {}
N 1000 0 1000 70 {}
N 1000 130 1000 480 {}
T {L 2u for 2 nA off at fast 85
C; W 20u keeps the drop near
15 mV at 5 uA} 830 -380 0 0 0.2 0.2 {}
T {7.9 pF holds the
clock-edge dip near 40
mV at fast 85 C} 1030 170 0 0 0.2 0.2 {}
T {holds VDDQ at VSS in
power-down, so the rail and
the cells on it never float; L
2u empties the decap slowly,
in about 10 us} 830 240 0 0 0.2 0.2 {}
T {Reset delay} 1300 -500 0 0 0.3 0.3 {}
N 1520 -200 1520 -230 {}
N 1520 -230 1520 -420 {}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l3 lab=PDB}
N 1520 -170 1520 -110 {}
N 1520 -110 1520 -60 {}
C {devices/lab_wire.sym} 1520 -110 0 0 {name=l4 lab=DL}
N 1520 -60 1380 -60 {}
N 1380 -60 1380 30 {}
N 1380 90 1380 480 {}
N 1520 -60 1520 -30 {}
N 1520 30 1520 50 {}
N 1520 50 1520 70 {}
C {devices/lab_wire.sym} 1520 50 0 0 {name=l5 lab=R1}
N 1520 130 1520 150 {}
N 1520 150 1520 170 {}
C {devices/lab_wire.sym} 1520 150 0 0 {name=l6 lab=R2}
N 1520 230 1520 290 {}
N 1520 290 1610 290 {}
N 1610 290 1700 290 {}
N 1700 290 1700 230 {}
C {devices/lab_wire.sym} 1610 290 0 0 {name=l7 lab=R3}
N 1700 170 1700 150 {}
N 1700 150 1700 130 {}
C {devices/lab_wire.sym} 1700 150 0 0 {name=l8 lab=R4}
N 1700 70 1700 50 {}
N 1700 50 1700 30 {}
C {devices/lab_wire.sym} 1700 50 0 0 {name=l9 lab=R5}
N 1900 300 1900 330 {}
N 1700 -30 1700 -80 {}
N 1700 -80 1800 -80 {}
N 1800 -80 1900 -80 {}
N 1900 -80 1900 270 {}
C {devices/lab_wire.sym} 1800 -80 0 0 {name=l10 lab=RB}
N 1900 330 1900 480 {}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l11 lab=PDB}
T {holds DL at VDD in
power-down} 1550 -380 0 0 0.2 0.2 {}
T {150 kOhm unit, six
give 0.9 MOhm} 1560 360 0 0 0.2 0.2 {}
T {4 pF: RC 3.5
us, release
near 3 us} 1240 170 0 0 0.2 0.2 {}
T {lets CD
discharge once
PD falls} 1920 370 0 0 0.2 0.2 {}
T {Reset driver on VDDQ} 2040 -500 0 0 0.3 0.3 {}
N 2220 -150 2220 -180 {}
N 2220 150 2220 180 {}
N 2220 -180 2220 -260 {}
N 2220 180 2220 480 {}
N 2220 -120 2220 0 {}
N 2220 0 2220 120 {}
N 2180 -150 2140 -150 {}
N 2140 -150 2140 0 {}
N 2140 0 2140 150 {}
N 2140 150 2180 150 {}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=l12 lab=VDDQ}
N 2100 0 2140 0 {}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l13 lab=DL}
T {RSTN stays low while
VDDQ ramps, because DL
is still near VDD} 2230 -390 0 0 0.2 0.2 {}
T {holds RSTN at VSS with
the rail off} 2230 240 0 0 0.2 0.2 {}
T {Delayed RSTN} 2540 -500 0 0 0.3 0.3 {}
N 2720 -150 2720 -180 {}
N 2720 150 2720 180 {}
N 2720 -180 2720 -420 {}
N 2720 180 2720 480 {}
N 2720 -120 2720 0 {}
N 2720 0 2720 120 {}
N 2680 -150 2640 -150 {}
N 2640 -150 2640 0 {}
N 2640 0 2640 150 {}
N 2640 150 2680 150 {}
N 3120 -150 3120 -180 {}
N 3120 150 3120 180 {}
N 3120 -180 3120 -420 {}
N 3120 180 3120 480 {}
N 3120 -120 3120 0 {}
N 3120 0 3120 120 {}
N 3080 -150 3040 -150 {}
N 3040 -150 3040 0 {}
N 3040 0 3040 150 {}
N 3040 150 3080 150 {}
N 2220 0 2420 0 {}
N 2420 0 2640 0 {}
N 2420 0 2420 -80 {}
N 2720 0 2900 0 {}
N 2900 0 3040 0 {}
C {devices/lab_wire.sym} 2900 0 0 0 {name=l14 lab=RSTX}
N 3120 0 3250 0 {}
C {devices/lab_pin.sym} 3250 0 0 1 {name=l15 lab=RSTD}
T {senses RSTN on VDD} 2730 -380 0 0 0.2 0.2 {}
T {senses RSTN on VDD} 2730 240 0 0 0.2 0.2 {}
T {weak pull-up: RSTD rises
1.5 ns to 6 ns after
RSTN} 3130 -380 0 0 0.2 0.2 {}
T {resets RSTD at once} 3130 240 0 0 0.2 0.2 {}
N -160 -420 20 -420 {}
N 20 -420 420 -420 {}
N 420 -420 820 -420 {}
N 820 -420 1520 -420 {}
N 1520 -420 2720 -420 {}
N 2720 -420 3120 -420 {}
N 3120 -420 3300 -420 {}
N -160 480 20 480 {}
N 20 480 420 480 {}
N 420 480 820 480 {}
N 820 480 1000 480 {}
N 1000 480 1380 480 {}
N 1380 480 1900 480 {}
N 1900 480 2220 480 {}
N 2220 480 2720 480 {}
N 2720 480 3120 480 {}
N 3120 480 3300 480 {}
N -160 820 3300 820 {}
N -160 1900 3300 1900 {}
C {devices/lab_pin.sym} -160 820 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -160 1900 0 0 {name=l17 lab=VSS}
T {Isolation, ISO = PD or not RSTD} -200 740 0 0 0.3 0.3 {}
N 20 1200 20 1170 {}
N 320 1200 320 1170 {}
N 20 1660 20 1690 {}
N 20 1170 20 820 {}
N 320 1170 320 820 {}
N 20 1230 20 1300 {}
N 20 1300 170 1300 {}
N 170 1300 320 1300 {}
N 320 1300 320 1230 {}
N 20 1300 20 1450 {}
C {devices/lab_wire.sym} 170 1300 0 0 {name=l18 lab=ISO}
N 20 1510 20 1570 {}
N 20 1570 20 1630 {}
C {devices/lab_wire.sym} 20 1570 0 0 {name=l19 lab=N5}
N 20 1690 20 1900 {}
N 20 1480 115 1480 {}
C {devices/lab_pin.sym} 115 1480 0 1 {name=l20 lab=VSS}
N -20 1200 -60 1200 {}
N -60 1200 -60 1340 {}
N -60 1340 -60 1480 {}
N -60 1480 -20 1480 {}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l21 lab=PDB}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l22 lab=RSTD}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l23 lab=RSTD}
T {PD sets ISO at once} 30 880 0 0 0.2 0.2 {}
T {ISO falls only after
RSTN has risen} 330 880 0 0 0.2 0.2 {}
T {series pair, short for
low off-current} 130 1520 0 0 0.2 0.2 {}
T {series pair} 130 1700 0 0 0.2 0.2 {}
N 720 1250 720 1220 {}
N 720 1550 720 1580 {}
N 720 1220 720 820 {}
N 720 1580 720 1900 {}
N 720 1280 720 1400 {}
N 720 1400 720 1520 {}
N 680 1250 640 1250 {}
N 640 1250 640 1400 {}
N 640 1400 640 1550 {}
N 640 1550 680 1550 {}
N 320 1300 480 1300 {}
N 480 1300 480 1400 {}
N 480 1400 640 1400 {}
N 720 1400 880 1400 {}
C {devices/lab_pin.sym} 880 1400 0 1 {name=l24 lab=ISOB}
T {ISOB driver} 730 880 0 0 0.2 0.2 {}
T {ISOB driver} 730 1640 0 0 0.2 0.2 {}
T {CLAMP = CLAMPQ or ISO} 1000 740 0 0 0.3 0.3 {}
N 1120 1080 1120 1050 {}
N 1120 1600 1120 1630 {}
N 1420 1600 1420 1630 {}
N 1120 1050 1120 820 {}
N 1120 1110 1120 1150 {}
N 1120 1150 1120 1190 {}
C {devices/lab_wire.sym} 1120 1150 0 0 {name=l25 lab=N7}
N 1120 1220 1215 1220 {}
C {devices/lab_pin.sym} 1215 1220 0 1 {name=l26 lab=VDD}
N 1120 1250 1120 1480 {}
N 1120 1480 1120 1570 {}
N 1120 1480 1420 1480 {}
N 1420 1480 1420 1570 {}
N 1120 1630 1120 1900 {}
N 1420 1630 1420 1900 {}
C {devices/lab_pin.sym} 1080 1080 0 0 {name=l27 lab=ISO}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l28 lab=ISO}
N 1080 1220 1000 1220 {}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l29 lab=CLAMPQ}
T {cuts the CLAMPQ PMOS
while isolated} 1130 880 0 0 0.2 0.2 {}
T {series pair of the NOR} 1230 1260 0 0 0.2 0.2 {}
T {NOR pull-down} 1130 1700 0 0 0.2 0.2 {}
T {NOR pull-down} 1430 1700 0 0 0.2 0.2 {}
N 1820 1250 1820 1220 {}
N 1820 1550 1820 1580 {}
N 1820 1220 1820 820 {}
N 1820 1580 1820 1900 {}
N 1820 1280 1820 1400 {}
N 1820 1400 1820 1520 {}
N 1780 1250 1740 1250 {}
N 1740 1250 1740 1400 {}
N 1740 1400 1740 1550 {}
N 1740 1550 1780 1550 {}
N 1420 1480 1600 1480 {}
N 1600 1480 1600 1400 {}
N 1600 1400 1740 1400 {}
C {devices/lab_wire.sym} 1600 1480 0 0 {name=l30 lab=CLAMPB}
N 1820 1400 1960 1400 {}
T {drives about 50 fF
of clamp gates} 1830 880 0 0 0.2 0.2 {}
T {drives about 50 fF
of clamp gates} 1830 1640 0 0 0.2 0.2 {}
T {READY = READYQ and not ISO} 2100 740 0 0 0.3 0.3 {}
N 2320 1200 2320 1170 {}
N 2620 1200 2620 1170 {}
N 2320 1660 2320 1690 {}
N 2320 1170 2320 820 {}
N 2620 1170 2620 820 {}
N 2320 1230 2320 1300 {}
N 2320 1300 2470 1300 {}
N 2470 1300 2620 1300 {}
N 2620 1300 2620 1230 {}
N 2320 1300 2320 1450 {}
C {devices/lab_wire.sym} 2470 1300 0 0 {name=l31 lab=READYB}
N 2320 1510 2320 1570 {}
N 2320 1570 2320 1630 {}
C {devices/lab_wire.sym} 2320 1570 0 0 {name=l32 lab=N9}
N 2320 1690 2320 1900 {}
N 2320 1480 2415 1480 {}
C {devices/lab_pin.sym} 2415 1480 0 1 {name=l33 lab=VSS}
N 2280 1200 2200 1200 {}
C {devices/lab_pin.sym} 2280 1660 0 0 {name=l34 lab=READYQ}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l35 lab=ISOB}
C {devices/lab_pin.sym} 2280 1480 0 0 {name=l36 lab=ISOB}
T {NAND pull-up} 2330 880 0 0 0.2 0.2 {}
T {holds READYB high
while isolated} 2630 880 0 0 0.2 0.2 {}
T {cuts the READYQ NMOS
while isolated} 2430 1520 0 0 0.2 0.2 {}
T {series pair of the
NAND} 2430 1700 0 0 0.2 0.2 {}
N 3020 1250 3020 1220 {}
N 3020 1550 3020 1580 {}
N 3020 1220 3020 820 {}
N 3020 1580 3020 1900 {}
N 3020 1280 3020 1400 {}
N 3020 1400 3020 1520 {}
N 2980 1250 2940 1250 {}
N 2940 1250 2940 1400 {}
N 2940 1400 2940 1550 {}
N 2940 1550 2980 1550 {}
N 2620 1300 2780 1300 {}
N 2780 1300 2780 1400 {}
N 2780 1400 2940 1400 {}
N 3020 1400 3160 1400 {}
T {drives the 1 pF
READY pin in about
20 ns} 3030 880 0 0 0.2 0.2 {}
T {drives the 1 pF
READY pin in about
20 ns} 3030 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1200 0 0 {name=MP13A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=MP13B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1480 0 0 {name=MN13A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1660 0 0 {name=MN13B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1250 0 0 {name=MP14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1550 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3920 1200 3920 1170 {}
N 4220 1200 4220 1170 {}
N 3920 1660 3920 1690 {}
N 3920 1170 3920 820 {}
N 4220 1170 4220 820 {}
N 3920 1230 3920 1300 {}
N 3920 1300 4070 1300 {}
N 4070 1300 4220 1300 {}
N 4220 1300 4220 1230 {}
N 3920 1300 3920 1450 {}
C {devices/lab_wire.sym} 4070 1300 0 0 {name=lg31 lab=GAINB}
N 3920 1510 3920 1570 {}
N 3920 1570 3920 1630 {}
C {devices/lab_wire.sym} 3920 1570 0 0 {name=lg32 lab=N13}
N 3920 1690 3920 1900 {}
N 3920 1480 4015 1480 {}
C {devices/lab_pin.sym} 4015 1480 0 1 {name=lg33 lab=VSS}
N 3880 1200 3800 1200 {}
C {devices/lab_pin.sym} 3880 1660 0 0 {name=lg34 lab=GAINQ}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=lg35 lab=ISOB}
C {devices/lab_pin.sym} 3880 1480 0 0 {name=lg36 lab=ISOB}
N 4620 1250 4620 1220 {}
N 4620 1550 4620 1580 {}
N 4620 1220 4620 820 {}
N 4620 1580 4620 1900 {}
N 4620 1280 4620 1400 {}
N 4620 1400 4620 1520 {}
N 4580 1250 4540 1250 {}
N 4540 1250 4540 1400 {}
N 4540 1400 4540 1550 {}
N 4540 1550 4580 1550 {}
N 4220 1300 4380 1300 {}
N 4380 1300 4380 1400 {}
N 4380 1400 4540 1400 {}
N 4620 1400 4760 1400 {}
C {devices/ipin.sym} 3800 1200 0 0 {name=p10 lab=GAINQ}
C {devices/opin.sym} 4760 1400 0 0 {name=p11 lab=GAINI}
N 3300 820 4700 820 {}
N 3300 1900 4700 1900 {}
T {GAINI = GAINQ and not ISO, so the taps rest at gain 20 while isolated} 3700 740 0 0 0.3 0.3 {}
T {drives only the tap
drivers' gates; L 2u,
0.06 nA off at fast 85 C} 4630 880 0 0 0.2 0.2 {}
T {Estimated wire loads, typed by tools/wire_loads.py} -200 2060 0 0 0.3 0.3 {}
C {devices/capa.sym} -200 2160 0 0 {name=CW1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -200 2130 0 0 {name=lw1a lab=CLAMP}
C {devices/lab_pin.sym} -200 2190 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} -50 2160 0 0 {name=CW2 value=5.1f lvs_ignore=open}
C {devices/lab_pin.sym} -50 2130 0 0 {name=lw2a lab=CLAMPB}
C {devices/lab_pin.sym} -50 2190 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 100 2160 0 0 {name=CW3 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 100 2130 0 0 {name=lw3a lab=CLAMPQ}
C {devices/lab_pin.sym} 100 2190 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 250 2160 0 0 {name=CW4 value=10.1f lvs_ignore=open}
C {devices/lab_pin.sym} 250 2130 0 0 {name=lw4a lab=DL}
C {devices/lab_pin.sym} 250 2190 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 400 2160 0 0 {name=CW5 value=5.0f lvs_ignore=open}
C {devices/lab_pin.sym} 400 2130 0 0 {name=lw5a lab=GAINB}
C {devices/lab_pin.sym} 400 2190 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 550 2160 0 0 {name=CW6 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 550 2130 0 0 {name=lw6a lab=GAINI}
C {devices/lab_pin.sym} 550 2190 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 700 2160 0 0 {name=CW7 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 700 2130 0 0 {name=lw7a lab=GAINQ}
C {devices/lab_pin.sym} 700 2190 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 850 2160 0 0 {name=CW8 value=7.1f lvs_ignore=open}
C {devices/lab_pin.sym} 850 2130 0 0 {name=lw8a lab=ISO}
C {devices/lab_pin.sym} 850 2190 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 1000 2160 0 0 {name=CW9 value=6.0f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=lw9a lab=ISOB}
C {devices/lab_pin.sym} 1000 2190 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 1150 2160 0 0 {name=CW10 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 1150 2130 0 0 {name=lw10a lab=N13}
C {devices/lab_pin.sym} 1150 2190 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} -200 2460 0 0 {name=CW11 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} -200 2430 0 0 {name=lw11a lab=N5}
C {devices/lab_pin.sym} -200 2490 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} -50 2460 0 0 {name=CW12 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} -50 2430 0 0 {name=lw12a lab=N7}
C {devices/lab_pin.sym} -50 2490 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 100 2460 0 0 {name=CW13 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 100 2430 0 0 {name=lw13a lab=N9}
C {devices/lab_pin.sym} 100 2490 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 250 2460 0 0 {name=CW14 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 250 2430 0 0 {name=lw14a lab=PD}
C {devices/lab_pin.sym} 250 2490 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 400 2460 0 0 {name=CW15 value=8.2f lvs_ignore=open}
C {devices/lab_pin.sym} 400 2430 0 0 {name=lw15a lab=PDB}
C {devices/lab_pin.sym} 400 2490 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 550 2460 0 0 {name=CW16 value=6.0f lvs_ignore=open}
C {devices/lab_pin.sym} 550 2430 0 0 {name=lw16a lab=PDI}
C {devices/lab_pin.sym} 550 2490 0 0 {name=lw16b lab=VSS}
C {devices/capa.sym} 700 2460 0 0 {name=CW17 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 700 2430 0 0 {name=lw17a lab=R1}
C {devices/lab_pin.sym} 700 2490 0 0 {name=lw17b lab=VSS}
C {devices/capa.sym} 850 2460 0 0 {name=CW18 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 850 2430 0 0 {name=lw18a lab=R2}
C {devices/lab_pin.sym} 850 2490 0 0 {name=lw18b lab=VSS}
C {devices/capa.sym} 1000 2460 0 0 {name=CW19 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=lw19a lab=R3}
C {devices/lab_pin.sym} 1000 2490 0 0 {name=lw19b lab=VSS}
C {devices/capa.sym} 1150 2460 0 0 {name=CW20 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 1150 2430 0 0 {name=lw20a lab=R4}
C {devices/lab_pin.sym} 1150 2490 0 0 {name=lw20b lab=VSS}
C {devices/capa.sym} -200 2760 0 0 {name=CW21 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} -200 2730 0 0 {name=lw21a lab=R5}
C {devices/lab_pin.sym} -200 2790 0 0 {name=lw21b lab=VSS}
C {devices/capa.sym} -50 2760 0 0 {name=CW22 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} -50 2730 0 0 {name=lw22a lab=RB}
C {devices/lab_pin.sym} -50 2790 0 0 {name=lw22b lab=VSS}
C {devices/capa.sym} 100 2760 0 0 {name=CW23 value=2.2f lvs_ignore=open}
C {devices/lab_pin.sym} 100 2730 0 0 {name=lw23a lab=READY}
C {devices/lab_pin.sym} 100 2790 0 0 {name=lw23b lab=VSS}
C {devices/capa.sym} 250 2760 0 0 {name=CW24 value=5.2f lvs_ignore=open}
C {devices/lab_pin.sym} 250 2730 0 0 {name=lw24a lab=READYB}
C {devices/lab_pin.sym} 250 2790 0 0 {name=lw24b lab=VSS}
C {devices/capa.sym} 400 2760 0 0 {name=CW25 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 400 2730 0 0 {name=lw25a lab=READYQ}
C {devices/lab_pin.sym} 400 2790 0 0 {name=lw25b lab=VSS}
C {devices/capa.sym} 550 2760 0 0 {name=CW26 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 550 2730 0 0 {name=lw26a lab=RSTD}
C {devices/lab_pin.sym} 550 2790 0 0 {name=lw26b lab=VSS}
C {devices/capa.sym} 700 2760 0 0 {name=CW27 value=4.1f lvs_ignore=open}
C {devices/lab_pin.sym} 700 2730 0 0 {name=lw27a lab=RSTN}
C {devices/lab_pin.sym} 700 2790 0 0 {name=lw27b lab=VSS}
C {devices/capa.sym} 850 2760 0 0 {name=CW28 value=4.0f lvs_ignore=open}
C {devices/lab_pin.sym} 850 2730 0 0 {name=lw28a lab=RSTX}
C {devices/lab_pin.sym} 850 2790 0 0 {name=lw28b lab=VSS}
C {devices/capa.sym} 1000 2760 0 0 {name=CW29 value=11.2f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=lw29a lab=VDDQ}
C {devices/lab_pin.sym} 1000 2790 0 0 {name=lw29b lab=VSS}
