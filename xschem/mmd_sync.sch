v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2 fins: X rises in the low half-cycle} 45 -45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {2 fins: in series with N1} 345 -45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=D}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {1 fin: X falls over a whole cycle} 645 -45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {2 fins: precharges Y} 945 -45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=X}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {3 fins: Y falls before OB dips} 45 155 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {3 fins: as N5} 345 155 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=OB}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VDD}
T {2 fins: drives the FB inverter} 645 155 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=OB}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {2 fins: series pair} 945 155 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=CK}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {2 fins: series pair} 45 355 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=FB}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=OB}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
T {4 fins: 4 fF and 22 clock gates} 345 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N11 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=FB}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=OB}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
T {4 fins: as N10} 645 355 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=FBN}
C {lab_pin.sym} 880 400 0 0 {name=l47 lab=FB}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VDD}
T {2 fins: 20 clock gates of 1 fin} 945 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=FBN}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=FB}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {2 fins: as N12} 45 555 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l53 lab=n1}
C {lab_pin.sym} 0 930 0 0 {name=l54 lab=VSS}
C {capa.sym} 150 900 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 150 870 0 0 {name=l55 lab=X}
C {lab_pin.sym} 150 930 0 0 {name=l56 lab=VSS}
C {capa.sym} 300 900 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 300 870 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 300 930 0 0 {name=l58 lab=VSS}
C {capa.sym} 450 900 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 450 870 0 0 {name=l59 lab=n2}
C {lab_pin.sym} 450 930 0 0 {name=l60 lab=VSS}
C {capa.sym} 600 900 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l61 lab=OB}
C {lab_pin.sym} 600 930 0 0 {name=l62 lab=VSS}
C {capa.sym} 750 900 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 750 870 0 0 {name=l63 lab=n3}
C {lab_pin.sym} 750 930 0 0 {name=l64 lab=VSS}
C {capa.sym} 900 900 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 900 870 0 0 {name=l65 lab=FB}
C {lab_pin.sym} 900 930 0 0 {name=l66 lab=VSS}
C {capa.sym} 1050 900 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1050 870 0 0 {name=l67 lab=FBN}
C {lab_pin.sym} 1050 930 0 0 {name=l68 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=D}
C {opin.sym} -300 -160 0 0 {name=p3 lab=FB}
C {opin.sym} -300 -140 0 0 {name=p4 lab=FBN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
