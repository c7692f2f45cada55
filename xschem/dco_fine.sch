v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=14 m=1}
T {varactor, a 1 on FINE removes the channel and its capacitance, 14 fins a unit so that the fine span covers at least 1.5 band steps at ss -40 C} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=FINE0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=FINE0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=14 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=FINE0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=N}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=FINE0}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=28 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=FINE1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=P}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=FINE1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=28 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=FINE1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=N}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=FINE1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=56 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=FINE2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=P}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=FINE2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=56 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=FINE2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=N}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=FINE2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=112 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=FINE3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=P}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=FINE3}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/nfet.sym} 200 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=112 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=FINE3}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=N}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=FINE3}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {asap7/nfet.sym} 400 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=224 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=FINE4}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=P}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=FINE4}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 600 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=224 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=FINE4}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=N}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=FINE4}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {asap7/nfet.sym} 800 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=448 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=FINE5}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=P}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=FINE5}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
C {asap7/nfet.sym} 1000 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=448 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=FINE5}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=N}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=FINE5}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {asap7/nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=896 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=FINE6}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=P}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=FINE6}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {asap7/nfet.sym} 200 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=896 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=FINE6}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=N}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=FINE6}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VSS}
C {asap7/nfet.sym} 400 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=1792 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=FINE7}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=P}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=FINE7}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
C {asap7/nfet.sym} 600 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1792 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=FINE7}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=N}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=FINE7}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l65 lab=FINE0}
C {lab_pin.sym} 0 730 0 0 {name=l66 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l67 lab=FINE1}
C {lab_pin.sym} 120 730 0 0 {name=l68 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l69 lab=FINE2}
C {lab_pin.sym} 240 730 0 0 {name=l70 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l71 lab=FINE3}
C {lab_pin.sym} 360 730 0 0 {name=l72 lab=VSS}
C {capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 670 0 0 {name=l73 lab=FINE4}
C {lab_pin.sym} 480 730 0 0 {name=l74 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 670 0 0 {name=l75 lab=FINE5}
C {lab_pin.sym} 600 730 0 0 {name=l76 lab=VSS}
C {capa.sym} 720 700 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 670 0 0 {name=l77 lab=FINE6}
C {lab_pin.sym} 720 730 0 0 {name=l78 lab=VSS}
C {capa.sym} 840 700 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 670 0 0 {name=l79 lab=FINE7}
C {lab_pin.sym} 840 730 0 0 {name=l80 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=FINE0}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=FINE1}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=FINE2}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=FINE3}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=FINE4}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=FINE5}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=FINE6}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=FINE7}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=P}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=N}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VSS}
