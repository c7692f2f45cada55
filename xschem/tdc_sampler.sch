v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=NTN model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=H}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=RING}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=NTP model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=RING}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=H}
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
C {asap7/pfet.sym} 800 0 0 0 {name=NEP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=DBB}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=DB}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=NEN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=DBB}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/pfet.sym} 0 200 0 0 {name=NRS1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=TR}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=r1}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=PREV}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 200 200 0 0 {name=NRS2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=r1}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=r2}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=SEL}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {asap7/pfet.sym} 400 200 0 0 {name=NRI model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=r2}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=DR}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=H}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {asap7/nfet.sym} 600 200 0 0 {name=NFS1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=f1}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=TF}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=PREV}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {asap7/nfet.sym} 800 200 0 0 {name=NFS2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=f2}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=f1}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=SEL}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
C {asap7/nfet.sym} 1000 200 0 0 {name=NFI model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=DF}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=f2}
C {lab_pin.sym} 980 200 0 0 {name=l47 lab=H}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l49 lab=H}
C {lab_pin.sym} 0 730 0 0 {name=l50 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 120 730 0 0 {name=l52 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l53 lab=DBB}
C {lab_pin.sym} 240 730 0 0 {name=l54 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l55 lab=r1}
C {lab_pin.sym} 360 730 0 0 {name=l56 lab=VSS}
C {capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 670 0 0 {name=l57 lab=r2}
C {lab_pin.sym} 480 730 0 0 {name=l58 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 670 0 0 {name=l59 lab=f1}
C {lab_pin.sym} 600 730 0 0 {name=l60 lab=VSS}
C {capa.sym} 720 700 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 670 0 0 {name=l61 lab=f2}
C {lab_pin.sym} 720 730 0 0 {name=l62 lab=VSS}
C {capa.sym} 840 700 0 0 {name=CHOLD value="\{1.5f*cscale\}" m=1}
C {lab_pin.sym} 840 670 0 0 {name=l63 lab=H}
C {lab_pin.sym} 840 730 0 0 {name=l64 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=RING}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=S}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=SB}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=PREV}
C {opin.sym} -300 -200 0 0 {name=p5 lab=DB}
C {opin.sym} -300 -180 0 0 {name=p6 lab=DBB}
C {ipin.sym} -300 -170 0 0 {name=p13 lab=SEL}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=TR}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=DR}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=TF}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=DF}
C {iopin.sym} -300 -80 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p12 lab=VSS}
T {track while S is high, hold on H when the window closes} -300 -600 0 0 0.2 0.2 {}
T {NRI and NFI are this node's inputs to the rising and falling buffers, so H drives gates only} -300 -575 0 0 0.2 0.2 {}
T {rising buffer when this node and its predecessor both read low, falling buffer when both read high} -300 -550 0 0 0.2 0.2 {}
T {the switches sit on the tail side, where they see full gate drive, and SEL is DBB or, for node 12, its regenerated level} -300 -525 0 0 0.2 0.2 {}
T {because a selected node and its predecessor can both sit near threshold} -300 -500 0 0 0.2 0.2 {}
