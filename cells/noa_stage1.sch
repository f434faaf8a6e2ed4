v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -90 0 1 {name=p1 lab=INP}
C {devices/iopin.sym} -400 510 0 1 {name=p2 lab=INN}
C {devices/iopin.sym} 1100 -30 0 0 {name=p3 lab=OA}
C {devices/iopin.sym} 1100 570 0 0 {name=p4 lab=OB}
C {devices/iopin.sym} 1100 1140 0 0 {name=p5 lab=VA}
C {devices/iopin.sym} 1100 1260 0 0 {name=p6 lab=VB}
C {devices/iopin.sym} 1100 1200 0 0 {name=p7 lab=CMS}
C {devices/ipin.sym} -400 1240 0 0 {name=p8 lab=GAINI}
C {devices/iopin.sym} -400 0 0 1 {name=p9 lab=IBA}
C {devices/iopin.sym} -400 600 0 1 {name=p10 lab=IBB}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=PD}
C {devices/ipin.sym} -400 330 0 0 {name=p12 lab=PDB}
C {devices/iopin.sym} -400 -400 0 1 {name=p13 lab=VDD}
C {devices/iopin.sym} -400 1500 0 1 {name=p14 lab=VSS}
C {noa_opamp.sym} 200 0 0 0 {name=XA1}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l2 lab=INA}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=OA}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=IBA}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 lab=PD}
C {devices/lab_pin.sym} 120 60 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 120 90 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 120 0 0 {name=l8 lab=VSS}
C {noa_opamp.sym} 200 600 0 0 {name=XA2}
C {devices/lab_pin.sym} 120 510 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 120 540 0 0 {name=l10 lab=INB}
C {devices/lab_pin.sym} 120 570 0 0 {name=l11 lab=OB}
C {devices/lab_pin.sym} 120 600 0 0 {name=l12 lab=IBB}
C {devices/lab_pin.sym} 120 630 0 0 {name=l13 lab=PD}
C {devices/lab_pin.sym} 120 660 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 120 690 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 120 720 0 0 {name=l16 lab=VSS}
C {noa_rgain.sym} 700 1200 0 0 {name=XGAIN}
C {devices/lab_pin.sym} 620 1140 0 0 {name=l17 lab=VA}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l18 lab=INA}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l19 lab=INB}
C {devices/lab_pin.sym} 620 1260 0 0 {name=l20 lab=VB}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l21 lab=CMS}
C {devices/lab_pin.sym} 780 1240 0 1 {name=l22 lab=GAINI}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l24 lab=VSS}
T {First stage A1 and A2 with the tapped gain string} -400 -800 0 0 0.4 0.4 {}
T {A1 follows INP and A2 INN; each inverting input takes its Kelvin tap in XGAIN,
so G1 is 4 or 16 and CMS carries (VA + VB)/2. The op-amp outputs OA and OB
leave the cell apart from the string ends VA and VB, so that a testbench can
break each loop there; the level above joins OA to VA and OB to VB.} -400 -740 0 0 0.25 0.25 {}
T {Estimated wire loads, typed by tools/wire_loads.py} 3000 -800 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 -700 0 0 {name=CW1 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=lw1a lab=CMS}
C {devices/lab_pin.sym} 3000 -670 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3150 -700 0 0 {name=CW2 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -730 0 0 {name=lw2a lab=GAINI}
C {devices/lab_pin.sym} 3150 -670 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3300 -700 0 0 {name=CW3 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -730 0 0 {name=lw3a lab=IBA}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3450 -700 0 0 {name=CW4 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -730 0 0 {name=lw4a lab=IBB}
C {devices/lab_pin.sym} 3450 -670 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3600 -700 0 0 {name=CW5 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -730 0 0 {name=lw5a lab=INA}
C {devices/lab_pin.sym} 3600 -670 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3750 -700 0 0 {name=CW6 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3750 -730 0 0 {name=lw6a lab=INB}
C {devices/lab_pin.sym} 3750 -670 0 0 {name=lw6b lab=VSS}
C {devices/capa.sym} 3900 -700 0 0 {name=CW7 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3900 -730 0 0 {name=lw7a lab=INN}
C {devices/lab_pin.sym} 3900 -670 0 0 {name=lw7b lab=VSS}
C {devices/capa.sym} 4050 -700 0 0 {name=CW8 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4050 -730 0 0 {name=lw8a lab=INP}
C {devices/lab_pin.sym} 4050 -670 0 0 {name=lw8b lab=VSS}
C {devices/capa.sym} 4200 -700 0 0 {name=CW9 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=lw9a lab=OA}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=lw9b lab=VSS}
C {devices/capa.sym} 4350 -700 0 0 {name=CW10 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 4350 -730 0 0 {name=lw10a lab=OB}
C {devices/lab_pin.sym} 4350 -670 0 0 {name=lw10b lab=VSS}
C {devices/capa.sym} 3000 -400 0 0 {name=CW11 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=lw11a lab=PD}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=lw11b lab=VSS}
C {devices/capa.sym} 3150 -400 0 0 {name=CW12 value=2.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=lw12a lab=PDB}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=lw12b lab=VSS}
C {devices/capa.sym} 3300 -400 0 0 {name=CW13 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lw13a lab=VA}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=lw13b lab=VSS}
C {devices/capa.sym} 3450 -400 0 0 {name=CW14 value=1.0f lvs_ignore=open}
C {devices/lab_pin.sym} 3450 -430 0 0 {name=lw14a lab=VB}
C {devices/lab_pin.sym} 3450 -370 0 0 {name=lw14b lab=VSS}
