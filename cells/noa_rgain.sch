v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -60 0 1 {name=p1 lab=OUTA}
C {devices/iopin.sym} -600 1300 0 1 {name=p2 lab=INA}
C {devices/iopin.sym} -600 1900 0 1 {name=p3 lab=INB}
C {devices/iopin.sym} -200 3260 0 1 {name=p4 lab=OUTB}
C {devices/iopin.sym} 400 1600 0 0 {name=p5 lab=CMS}
C {devices/ipin.sym} -1400 -300 0 0 {name=p6 lab=GAINI}
C {devices/iopin.sym} -1400 -500 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 3400 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R6 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R7 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R8 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R9 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R10 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R11 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R12 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R13 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R14 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R15 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R16 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R17 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R18 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R19 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=R20 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R21 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R22 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R23 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=R24 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R25 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=R26 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R27 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R28 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R29 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=R30 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=R31 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=R32 w=4u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1 format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b"}
N 0 -30 0 -60 {}
N 0 -60 -200 -60 {}
N 0 30 0 50 {}
N 0 50 0 70 {}
C {devices/lab_wire.sym} 0 50 0 0 {name=l1 lab=T1}
N 0 130 0 150 {}
N 0 150 0 170 {}
C {devices/lab_wire.sym} 0 150 0 0 {name=l2 lab=T2}
N 0 230 0 250 {}
N 0 250 0 270 {}
C {devices/lab_wire.sym} 0 250 0 0 {name=l3 lab=T3}
N 0 330 0 350 {}
N 0 350 0 370 {}
C {devices/lab_wire.sym} 0 350 0 0 {name=l4 lab=T4}
N 0 430 0 450 {}
N 0 450 0 470 {}
C {devices/lab_wire.sym} 0 450 0 0 {name=l5 lab=T5}
N 0 530 0 550 {}
N 0 550 0 570 {}
C {devices/lab_wire.sym} 0 550 0 0 {name=l6 lab=T6}
N 0 630 0 650 {}
N 0 650 0 670 {}
C {devices/lab_wire.sym} 0 650 0 0 {name=l7 lab=T7}
N 0 730 0 750 {}
N 0 750 0 770 {}
C {devices/lab_wire.sym} 0 750 0 0 {name=l8 lab=T8}
N 0 830 0 850 {}
N 0 850 0 870 {}
C {devices/lab_wire.sym} 0 850 0 0 {name=l9 lab=T9}
N 0 930 0 950 {}
N 0 950 0 970 {}
C {devices/lab_wire.sym} 0 950 0 0 {name=l10 lab=T10}
N 0 1030 0 1050 {}
N 0 1050 0 1070 {}
C {devices/lab_wire.sym} 0 1050 0 0 {name=l11 lab=T11}
N 0 1130 0 1150 {}
N 0 1150 0 1170 {}
N 0 1230 0 1250 {}
N 0 1250 0 1270 {}
C {devices/lab_wire.sym} 0 1250 0 0 {name=l13 lab=T13}
N 0 1330 0 1350 {}
N 0 1350 0 1370 {}
C {devices/lab_wire.sym} 0 1350 0 0 {name=l14 lab=T14}
N 0 1430 0 1450 {}
N 0 1450 0 1470 {}
N 0 1530 0 1550 {}
N 0 1550 0 1570 {}
N 0 1630 0 1650 {}
N 0 1650 0 1670 {}
N 0 1730 0 1750 {}
N 0 1750 0 1770 {}
C {devices/lab_wire.sym} 0 1750 0 0 {name=l18 lab=T18}
N 0 1830 0 1850 {}
N 0 1850 0 1870 {}
C {devices/lab_wire.sym} 0 1850 0 0 {name=l19 lab=T19}
N 0 1930 0 1950 {}
N 0 1950 0 1970 {}
N 0 2030 0 2050 {}
N 0 2050 0 2070 {}
C {devices/lab_wire.sym} 0 2050 0 0 {name=l21 lab=T21}
N 0 2130 0 2150 {}
N 0 2150 0 2170 {}
C {devices/lab_wire.sym} 0 2150 0 0 {name=l22 lab=T22}
N 0 2230 0 2250 {}
N 0 2250 0 2270 {}
C {devices/lab_wire.sym} 0 2250 0 0 {name=l23 lab=T23}
N 0 2330 0 2350 {}
N 0 2350 0 2370 {}
C {devices/lab_wire.sym} 0 2350 0 0 {name=l24 lab=T24}
N 0 2430 0 2450 {}
N 0 2450 0 2470 {}
C {devices/lab_wire.sym} 0 2450 0 0 {name=l25 lab=T25}
N 0 2530 0 2550 {}
N 0 2550 0 2570 {}
C {devices/lab_wire.sym} 0 2550 0 0 {name=l26 lab=T26}
N 0 2630 0 2650 {}
N 0 2650 0 2670 {}
C {devices/lab_wire.sym} 0 2650 0 0 {name=l27 lab=T27}
N 0 2730 0 2750 {}
N 0 2750 0 2770 {}
C {devices/lab_wire.sym} 0 2750 0 0 {name=l28 lab=T28}
N 0 2830 0 2850 {}
N 0 2850 0 2870 {}
C {devices/lab_wire.sym} 0 2850 0 0 {name=l29 lab=T29}
N 0 2930 0 2950 {}
N 0 2950 0 2970 {}
C {devices/lab_wire.sym} 0 2950 0 0 {name=l30 lab=T30}
N 0 3030 0 3050 {}
N 0 3050 0 3070 {}
C {devices/lab_wire.sym} 0 3050 0 0 {name=l31 lab=T31}
N 0 3130 0 3160 {}
N 0 3160 0 3260 {}
N 0 3260 -200 3260 {}
N 0 1150 -200 1150 {}
C {devices/lab_wire.sym} -100 1150 0 0 {name=l12 lab=T12}
N 0 1450 -200 1450 {}
C {devices/lab_wire.sym} -100 1450 0 0 {name=l15 lab=T15}
N 0 1650 -200 1650 {}
C {devices/lab_wire.sym} -100 1650 0 0 {name=l17 lab=T17}
N 0 1950 -200 1950 {}
C {devices/lab_wire.sym} -100 1950 0 0 {name=l20 lab=T20}
N 0 1550 200 1550 {}
N 200 1550 200 1600 {}
N 200 1600 400 1600 {}
C {devices/lab_wire.sym} 100 1550 0 0 {name=l16 lab=CMS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1120 0 0 {name=MA20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N -400 1150 -200 1150 {}
C {devices/lab_pin.sym} -400 1090 0 1 {name=ldMA20 lab=INA}
C {devices/lab_pin.sym} -440 1120 0 0 {name=lgMA20 lab=G20}
C {devices/lab_pin.sym} -400 1120 0 1 {name=lbMA20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1420 0 0 {name=MA80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N -400 1450 -200 1450 {}
C {devices/lab_pin.sym} -400 1390 0 1 {name=ldMA80 lab=INA}
C {devices/lab_pin.sym} -440 1420 0 0 {name=lgMA80 lab=G80}
C {devices/lab_pin.sym} -400 1420 0 1 {name=lbMA80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1620 0 0 {name=MB80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N -400 1650 -200 1650 {}
C {devices/lab_pin.sym} -400 1590 0 1 {name=ldMB80 lab=INB}
C {devices/lab_pin.sym} -440 1620 0 0 {name=lgMB80 lab=G80}
C {devices/lab_pin.sym} -400 1620 0 1 {name=lbMB80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1920 0 0 {name=MB20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N -400 1950 -200 1950 {}
C {devices/lab_pin.sym} -400 1890 0 1 {name=ldMB20 lab=INB}
C {devices/lab_pin.sym} -440 1920 0 0 {name=lgMB20 lab=G20}
C {devices/lab_pin.sym} -400 1920 0 1 {name=lbMB20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -450 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -150 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -450 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N -1180 -450 -1180 -480 {}
N -1180 -480 -1180 -500 {}
C {devices/lab_pin.sym} -1180 -500 0 1 {name=lvd-1200 lab=VDD}
N -1180 -120 -1180 -100 {}
C {devices/lab_pin.sym} -1180 -100 0 1 {name=lvs-1200 lab=N1S}
C {devices/lab_pin.sym} -1180 -150 0 1 {name=lb-1200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 50 0 0 {name=MN1S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.09p ad=0.09p ps=1.2u pd=1.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1180 20 0 1 {name=ld-1200s lab=N1S}
C {devices/lab_pin.sym} -1220 50 0 0 {name=lg-1200s lab=GAINI}
C {devices/lab_pin.sym} -1180 50 0 1 {name=lb-1200s lab=VSS}
C {devices/lab_pin.sym} -1180 80 0 1 {name=ls-1200s lab=VSS}
N -1180 -420 -1180 -300 {}
N -1180 -300 -1180 -180 {}
N -1180 -300 -1080 -300 {}
C {devices/lab_pin.sym} -1080 -300 0 1 {name=lo-1200 lab=G20}
N -1220 -450 -1260 -450 {}
N -1260 -450 -1260 -300 {}
N -1260 -300 -1260 -150 {}
N -1260 -150 -1220 -150 {}
N -1260 -300 -1300 -300 {}
C {devices/lab_pin.sym} -1300 -300 0 0 {name=li-1200 lab=GAINI}
N -780 -450 -780 -480 {}
N -780 -480 -780 -500 {}
C {devices/lab_pin.sym} -780 -500 0 1 {name=lvd-800 lab=VDD}
N -780 -150 -780 -120 {}
N -780 -120 -780 -100 {}
C {devices/lab_pin.sym} -780 -100 0 1 {name=lvs-800 lab=VSS}
N -780 -420 -780 -300 {}
N -780 -300 -780 -180 {}
N -780 -300 -680 -300 {}
C {devices/lab_pin.sym} -680 -300 0 1 {name=lo-800 lab=G80}
N -820 -450 -860 -450 {}
N -860 -450 -860 -300 {}
N -860 -300 -860 -150 {}
N -860 -150 -820 -150 {}
N -860 -300 -900 -300 {}
C {devices/lab_pin.sym} -900 -300 0 0 {name=li-800 lab=G20}
T {Tapped gain string} -1400 -900 0 0 0.4 0.4 {}
T {32 identical rppd units from OUTA to OUTB; A1 takes tap a from the top and A2 tap 32 - a,
so G1 = 32/(32 - 2a): 4 at a = 12 and 16 at a = 15. CMS is the boundary of units 16 and 17.} -1400 -850 0 0 0.25 0.25 {}
T {unit 4u x 19.5u (about 1.3 kOhm, 41.6 kOhm in all): each op-amp drives
20.8 kOhm in the differential loop, which raised A1's loaded gain at fast_hot
from 61.6 dB to 66.0 dB against a 20.8 kOhm string (stability runs); the
Thevenin resistance at a tap (about 10 kOhm) still leaves 59 deg in the
common-mode loop at fast_hot (57 deg at gain 80), and 78 um2 a unit keeps the
ratio within 0.3 %} 250 -200 0 0 0.25 0.25 {}
T {Kelvin tap switches: they carry only the op-amps' gate current,
so their on-resistance sets no gain; W 4u keeps it near 0.5 kOhm
at ss, 1.08 V, with a source at 0.34 V, L 0.13u for low capacitance} -1100 900 0 0 0.25 0.25 {}
T {Tap drivers: GAINI low (also in power-down) selects gain 20.
MN1 is a stacked pair and MP2 is L 2u, because both sit off in
power-down (0.14 nA and 0.06 nA at fast 85 C)} -1400 -720 0 0 0.25 0.25 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=CMS}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=6.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=G20}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=4.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=G80}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=3.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=GAINI}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=INA}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=INB}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=N1S}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=1.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=OUTA}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=1.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=OUTB}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 4350 -700 0 0 {name=CW10 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -730 0 0 {name=lw10a lab=T1}
C {devices/lab_pin.sym} 4350 -670 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} 3000 -400 0 0 {name=CW11 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=lw11a lab=T10}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 3150 -400 0 0 {name=CW12 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=lw12a lab=T11}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 3300 -400 0 0 {name=CW13 value=3.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lw13a lab=T12}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 3450 -400 0 0 {name=CW14 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -430 0 0 {name=lw14a lab=T13}
C {devices/lab_pin.sym} 3450 -370 0 0 {name=lw14b lab=VSS}
C {devices/capa.sym} 3600 -400 0 0 {name=CW15 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=lw15a lab=T14}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=lw15b lab=VSS}
C {devices/capa.sym} 3750 -400 0 0 {name=CW16 value=3.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -430 0 0 {name=lw16a lab=T15}
C {devices/lab_pin.sym} 3750 -370 0 0 {name=lw16b lab=VSS}
C {devices/capa.sym} 3900 -400 0 0 {name=CW17 value=3.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -430 0 0 {name=lw17a lab=T17}
C {devices/lab_pin.sym} 3900 -370 0 0 {name=lw17b lab=VSS}
C {devices/capa.sym} 4050 -400 0 0 {name=CW18 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -430 0 0 {name=lw18a lab=T18}
C {devices/lab_pin.sym} 4050 -370 0 0 {name=lw18b lab=VSS}
C {devices/capa.sym} 4200 -400 0 0 {name=CW19 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -430 0 0 {name=lw19a lab=T19}
C {devices/lab_pin.sym} 4200 -370 0 0 {name=lw19b lab=VSS}
C {devices/capa.sym} 4350 -400 0 0 {name=CW20 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -430 0 0 {name=lw20a lab=T2}
C {devices/lab_pin.sym} 4350 -370 0 0 {name=lw20b lab=VSS}
C {devices/capa.sym} 3000 -100 0 0 {name=CW21 value=3.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=lw21a lab=T20}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=lw21b lab=VSS}
C {devices/capa.sym} 3150 -100 0 0 {name=CW22 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -130 0 0 {name=lw22a lab=T21}
C {devices/lab_pin.sym} 3150 -70 0 0 {name=lw22b lab=VSS}
C {devices/capa.sym} 3300 -100 0 0 {name=CW23 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -130 0 0 {name=lw23a lab=T22}
C {devices/lab_pin.sym} 3300 -70 0 0 {name=lw23b lab=VSS}
C {devices/capa.sym} 3450 -100 0 0 {name=CW24 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -130 0 0 {name=lw24a lab=T23}
C {devices/lab_pin.sym} 3450 -70 0 0 {name=lw24b lab=VSS}
C {devices/capa.sym} 3600 -100 0 0 {name=CW25 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -130 0 0 {name=lw25a lab=T24}
C {devices/lab_pin.sym} 3600 -70 0 0 {name=lw25b lab=VSS}
C {devices/capa.sym} 3750 -100 0 0 {name=CW26 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -130 0 0 {name=lw26a lab=T25}
C {devices/lab_pin.sym} 3750 -70 0 0 {name=lw26b lab=VSS}
C {devices/capa.sym} 3900 -100 0 0 {name=CW27 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -130 0 0 {name=lw27a lab=T26}
C {devices/lab_pin.sym} 3900 -70 0 0 {name=lw27b lab=VSS}
C {devices/capa.sym} 4050 -100 0 0 {name=CW28 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -130 0 0 {name=lw28a lab=T27}
C {devices/lab_pin.sym} 4050 -70 0 0 {name=lw28b lab=VSS}
C {devices/capa.sym} 4200 -100 0 0 {name=CW29 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -130 0 0 {name=lw29a lab=T28}
C {devices/lab_pin.sym} 4200 -70 0 0 {name=lw29b lab=VSS}
C {devices/capa.sym} 4350 -100 0 0 {name=CW30 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -130 0 0 {name=lw30a lab=T29}
C {devices/lab_pin.sym} 4350 -70 0 0 {name=lw30b lab=VSS}
C {devices/capa.sym} 3000 200 0 0 {name=CW31 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 170 0 0 {name=lw31a lab=T3}
C {devices/lab_pin.sym} 3000 230 0 0 {name=lw31b lab=VSS}
C {devices/capa.sym} 3150 200 0 0 {name=CW32 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 170 0 0 {name=lw32a lab=T30}
C {devices/lab_pin.sym} 3150 230 0 0 {name=lw32b lab=VSS}
C {devices/capa.sym} 3300 200 0 0 {name=CW33 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 170 0 0 {name=lw33a lab=T31}
C {devices/lab_pin.sym} 3300 230 0 0 {name=lw33b lab=VSS}
C {devices/capa.sym} 3450 200 0 0 {name=CW34 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 170 0 0 {name=lw34a lab=T4}
C {devices/lab_pin.sym} 3450 230 0 0 {name=lw34b lab=VSS}
C {devices/capa.sym} 3600 200 0 0 {name=CW35 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 170 0 0 {name=lw35a lab=T5}
C {devices/lab_pin.sym} 3600 230 0 0 {name=lw35b lab=VSS}
C {devices/capa.sym} 3750 200 0 0 {name=CW36 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 170 0 0 {name=lw36a lab=T6}
C {devices/lab_pin.sym} 3750 230 0 0 {name=lw36b lab=VSS}
C {devices/capa.sym} 3900 200 0 0 {name=CW37 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 170 0 0 {name=lw37a lab=T7}
C {devices/lab_pin.sym} 3900 230 0 0 {name=lw37b lab=VSS}
C {devices/capa.sym} 4050 200 0 0 {name=CW38 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 170 0 0 {name=lw38a lab=T8}
C {devices/lab_pin.sym} 4050 230 0 0 {name=lw38b lab=VSS}
C {devices/capa.sym} 4200 200 0 0 {name=CW39 value=2.4f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 170 0 0 {name=lw39a lab=T9}
C {devices/lab_pin.sym} 4200 230 0 0 {name=lw39b lab=VSS}
