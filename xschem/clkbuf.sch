v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3 m=1}
T {weak PMOS, strong NMOS, so the input threshold sits inside the starved ring swing} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=XP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=XP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=XP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 200 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 m=1}
T {latch, each output edge follows whichever input crosses first, which holds the duty near 50 pct} 240 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=XN}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 400 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=XN}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {asap7/pfet.sym} 600 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
C {asap7/nfet.sym} 800 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=XP}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
C {asap7/pfet.sym} 1000 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=Y1}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {asap7/nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=Y1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {asap7/pfet.sym} 200 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=Y1}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=Y2}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VDD}
C {asap7/nfet.sym} 400 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=Y2}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=Y1}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
C {asap7/pfet.sym} 600 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=36 m=1}
T {last stage of a taper of about 3, for 20 fF on CLKOUT} 640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=Y2}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=CLKOUT}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VDD}
C {asap7/nfet.sym} 800 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=CLKOUT}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=Y2}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VSS}
C {asap7/pfet.sym} 1000 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=4 m=1}
T {same as N12, so XP and XN are loaded alike} 1040 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=XN}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=Z1}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VDD}
C {asap7/nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=Z1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=XN}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
C {asap7/pfet.sym} 200 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=Z1}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=DIVCLK}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VDD}
C {asap7/nfet.sym} 400 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=DIVCLK}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=Z1}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VSS}
C {capa.sym} 0 900 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l85 lab=XP}
C {lab_pin.sym} 0 930 0 0 {name=l86 lab=VSS}
C {capa.sym} 120 900 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 870 0 0 {name=l87 lab=XN}
C {lab_pin.sym} 120 930 0 0 {name=l88 lab=VSS}
C {capa.sym} 240 900 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 870 0 0 {name=l89 lab=TAIL}
C {lab_pin.sym} 240 930 0 0 {name=l90 lab=VSS}
C {capa.sym} 360 900 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 870 0 0 {name=l91 lab=Y1}
C {lab_pin.sym} 360 930 0 0 {name=l92 lab=VSS}
C {capa.sym} 480 900 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 870 0 0 {name=l93 lab=Y2}
C {lab_pin.sym} 480 930 0 0 {name=l94 lab=VSS}
C {capa.sym} 600 900 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l95 lab=CLKOUT}
C {lab_pin.sym} 600 930 0 0 {name=l96 lab=VSS}
C {capa.sym} 720 900 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 870 0 0 {name=l97 lab=Z1}
C {lab_pin.sym} 720 930 0 0 {name=l98 lab=VSS}
C {capa.sym} 840 900 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 870 0 0 {name=l99 lab=DIVCLK}
C {lab_pin.sym} 840 930 0 0 {name=l100 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=INN}
C {opin.sym} -300 -100 0 0 {name=p6 lab=CLKOUT}
C {opin.sym} -300 -80 0 0 {name=p7 lab=DIVCLK}
