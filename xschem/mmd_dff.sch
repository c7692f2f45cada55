v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=M1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CKB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=M1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=D}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CK}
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
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=MF}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=M2}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 300 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=MF}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=M2}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 600 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=MF}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=M1}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=CK}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 900 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=M1}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=MF}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=CKB}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 0 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=M2}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=S1}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=CK}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {asap7/pfet.sym} 300 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=S1}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=M2}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
C {asap7/pfet.sym} 600 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VDD}
C {asap7/nfet.sym} 900 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l47 lab=S1}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VSS}
C {asap7/pfet.sym} 0 600 0 0 {name=N13 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=SF}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {asap7/nfet.sym} 300 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=SF}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VSS}
C {asap7/nfet.sym} 600 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=SF}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=S1}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=CKB}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
C {asap7/pfet.sym} 900 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=S1}
C {lab_pin.sym} 920 630 0 0 {name=l62 lab=SF}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=CK}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
C {capa.sym} 0 900 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=M1}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=VSS}
C {capa.sym} 150 900 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 150 870 0 0 {name=l67 lab=M2}
C {lab_pin.sym} 150 930 0 0 {name=l68 lab=VSS}
C {capa.sym} 300 900 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 300 870 0 0 {name=l69 lab=MF}
C {lab_pin.sym} 300 930 0 0 {name=l70 lab=VSS}
C {capa.sym} 450 900 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 450 870 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 450 930 0 0 {name=l72 lab=VSS}
C {capa.sym} 600 900 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 600 930 0 0 {name=l74 lab=VSS}
C {capa.sym} 750 900 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 750 870 0 0 {name=l75 lab=SF}
C {lab_pin.sym} 750 930 0 0 {name=l76 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=CKB}
C {opin.sym} -300 -140 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {Every device has 1 fin because the register switches once per FB period.} -300 -320 0 0 0.25 0.25 {}
