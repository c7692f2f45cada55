v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NAP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CK}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=NAN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 400 0 0 0 {name=NBP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=CK}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=NBN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 800 0 0 0 {name=NF1 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/pfet.sym} 1000 0 0 0 {name=NF2 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=S}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {asap7/pfet.sym} 0 200 0 0 {name=NF3 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=CK}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=G}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {asap7/nfet.sym} 200 200 0 0 {name=NF4 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=x3}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=GB}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {asap7/nfet.sym} 400 200 0 0 {name=NF5 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=x4}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=SB}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 600 200 0 0 {name=NF6 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=x4}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 0 730 0 0 {name=l42 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l43 lab=CKB}
C {lab_pin.sym} 120 730 0 0 {name=l44 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 240 730 0 0 {name=l46 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 360 730 0 0 {name=l48 lab=VSS}
C {capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 670 0 0 {name=l49 lab=x3}
C {lab_pin.sym} 480 730 0 0 {name=l50 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 670 0 0 {name=l51 lab=x4}
C {lab_pin.sym} 600 730 0 0 {name=l52 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=S}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=SB}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=G}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=GB}
C {opin.sym} -300 -180 0 0 {name=p6 lab=CK}
C {opin.sym} -300 -160 0 0 {name=p7 lab=CKB}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=VSS}
T {the feedback closes only while the samplers hold and the ring gate G is shut, so a held node} -300 -600 0 0 0.2 0.2 {}
T {at threshold resolves to one level that both the counter and its phase bit read} -300 -575 0 0 0.2 0.2 {}
