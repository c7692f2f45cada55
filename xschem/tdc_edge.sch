v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NA1 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NA2 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=a2}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NA3 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=a2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=QUALB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=NA4 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=A}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 800 0 0 0 {name=NS1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=CK}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=NS2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=A}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 0 200 0 0 {name=NS3 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=RSTB}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/nfet.sym} 200 200 0 0 {name=NF model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=s2}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=FORCE}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {asap7/pfet.sym} 400 200 0 0 {name=NR model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=RSTB}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {asap7/pfet.sym} 600 200 0 0 {name=NQP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=QB}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
C {asap7/nfet.sym} 800 200 0 0 {name=NQN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=QB}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
C {asap7/pfet.sym} 1000 200 0 0 {name=NKP model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 980 200 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {asap7/nfet.sym} 0 400 0 0 {name=NKN model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=QB}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {asap7/nfet.sym} 200 400 0 0 {name=NQA model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l67 lab=A}
C {lab_pin.sym} 220 430 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l69 lab=QUALB}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 0 730 0 0 {name=l54 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l55 lab=a2}
C {lab_pin.sym} 120 730 0 0 {name=l56 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l57 lab=A}
C {lab_pin.sym} 240 730 0 0 {name=l58 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 360 730 0 0 {name=l60 lab=VSS}
C {capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 670 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 480 730 0 0 {name=l62 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 670 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 600 730 0 0 {name=l64 lab=VSS}
C {capa.sym} 720 700 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 670 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 720 730 0 0 {name=l66 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=QUALB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=FORCE}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=RSTB}
C {opin.sym} -300 -200 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -180 0 0 {name=p6 lab=QB}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=VSS}
T {A arms only while CK is low, so a clock that is high} -300 -600 0 0 0.2 0.2 {}
T {when reset ends does not set Q} -300 -575 0 0 0.2 0.2 {}
T {40n keeper, the set stack and reset overpower it} -300 -550 0 0 0.2 0.2 {}
T {NQA holds A low while QUALB is high, so leakage cannot arm the flop before it is qualified} -300 -525 0 0 0.2 0.2 {}
