v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NA1 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NA2 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NA3 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=NB1 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=NB2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=NB3 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 0 200 0 0 {name=NBR model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=RST}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 200 200 0 0 {name=NC1 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 400 200 0 0 {name=NC2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 600 200 0 0 {name=NC3 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=x3}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=CK}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 0 530 0 0 {name=l42 lab=VSS}
C {capa.sym} 120 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 120 530 0 0 {name=l44 lab=VSS}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 240 530 0 0 {name=l46 lab=VSS}
C {capa.sym} 360 500 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 360 530 0 0 {name=l48 lab=VSS}
C {capa.sym} 480 500 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 470 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 480 530 0 0 {name=l50 lab=VSS}
C {capa.sym} 600 500 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 470 0 0 {name=l51 lab=x3}
C {lab_pin.sym} 600 530 0 0 {name=l52 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=RST}
C {opin.sym} -300 -240 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VSS}
T {single-phase toggle, Q is the inverted count bit} -300 -600 0 0 0.2 0.2 {}
T {reset only while CK is high, so NBR never fights NB1} -300 -575 0 0 0.2 0.2 {}
