v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=NTN model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=RING}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=H}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=NTP model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=H}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=RING}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=SB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NDP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=H}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=NDN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=DB}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=H}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 800 0 0 0 {name=NSP1 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=H}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=DPREV}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/pfet.sym} 1000 0 0 0 {name=NSP2 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=BUS}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=m1}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {asap7/nfet.sym} 0 200 0 0 {name=NSN1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=H}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=m2}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=DPREV}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/nfet.sym} 200 200 0 0 {name=NSN2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=BUS}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=DB}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=H}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
C {capa.sym} 120 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l35 lab=DB}
C {lab_pin.sym} 120 530 0 0 {name=l36 lab=VSS}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 240 530 0 0 {name=l38 lab=VSS}
C {capa.sym} 360 500 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l39 lab=m2}
C {lab_pin.sym} 360 530 0 0 {name=l40 lab=VSS}
C {capa.sym} 480 500 0 0 {name=CHOLD value="\{4f*cscale\}" m=1}
C {lab_pin.sym} 480 470 0 0 {name=l41 lab=H}
C {lab_pin.sym} 480 530 0 0 {name=l42 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=RING}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=S}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=SB}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=DPREV}
C {opin.sym} -300 -200 0 0 {name=p5 lab=DB}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=BUS}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=VSS}
T {track while S is high, hold on H when the window closes} -300 -600 0 0 0.2 0.2 {}
T {4 fF hold, about three times BUS, limits the charge shared with it} -300 -575 0 0 0.2 0.2 {}
T {pass to BUS when this node equals its predecessor:} -300 -550 0 0 0.2 0.2 {}
T {pmos pair passes a high node, nmos pair a low one} -300 -525 0 0 0.2 0.2 {}
