v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NPA model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=W}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NPB model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=CLOSEDB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NNA model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=W}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=NNB model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=A}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=CLOSEDB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 800 0 0 0 {name=NIP model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=NIN model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=A}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 0 200 0 0 {name=NGN model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=Z}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 200 200 0 0 {name=NGP model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=A}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=Z}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {asap7/pfet.sym} 400 200 0 0 {name=NSP model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=S}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=Z}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {asap7/nfet.sym} 600 200 0 0 {name=NSN model=nmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=S}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=Z}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {asap7/pfet.sym} 800 200 0 0 {name=NBP model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {asap7/nfet.sym} 1000 200 0 0 {name=NBN model=nmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=SB}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l49 lab=x}
C {lab_pin.sym} 0 730 0 0 {name=l50 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l51 lab=A}
C {lab_pin.sym} 120 730 0 0 {name=l52 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 240 730 0 0 {name=l54 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l55 lab=Z}
C {lab_pin.sym} 360 730 0 0 {name=l56 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=W}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=CLOSEDB}
C {opin.sym} -300 -240 0 0 {name=p3 lab=S}
C {opin.sym} -300 -220 0 0 {name=p4 lab=SB}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
T {closes the samplers when the window closes, S falling and SB rising} -300 -600 0 0 0.2 0.2 {}
T {S passes the pass gate Z and SB the inverter Y, one stage each from A, so the two halves of every switch close within 0.7 ps at every corner} -300 -575 0 0 0.2 0.2 {}
T {inverter 8 fins against pass gate 4 sets that match, and NOR 8 and 4 fins gives A an edge of about 5 ps} -300 -550 0 0 0.2 0.2 {}
T {drivers 12 fins for the 39 switch fins and the regenerating latch, sized here because m on an instance does not scale the kit's devices} -300 -525 0 0 0.2 0.2 {}
