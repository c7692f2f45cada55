v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=M1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=M1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=D}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CKB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=M2}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=M1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=M2}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=M1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=M2}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 300 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=M2}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 600 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=M1}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 900 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=M1}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VDD}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=M1}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
C {capa.sym} 150 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 150 470 0 0 {name=l35 lab=M2}
C {lab_pin.sym} 150 530 0 0 {name=l36 lab=VSS}
C {capa.sym} 300 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 300 470 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 300 530 0 0 {name=l38 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=CKB}
C {opin.sym} -300 -140 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {Transparent while CK is high. Every device has 1 fin because the register switches once per FB period.} -300 -320 0 0 0.25 0.25 {}
