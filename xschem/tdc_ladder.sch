v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=L7}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=L7}
C {asap7/nfet.sym} 200 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=L7}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=L6}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=L7}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=L6}
C {asap7/nfet.sym} 400 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=L6}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=L5}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=L6}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=L5}
C {asap7/nfet.sym} 600 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=L5}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=L4}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=L5}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=L4}
C {asap7/nfet.sym} 800 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=L4}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=L3}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=L4}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=L3}
C {asap7/nfet.sym} 1000 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=L3}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=L2}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=L3}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=L2}
C {asap7/nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=L2}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=L1}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=L2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=L1}
C {asap7/nfet.sym} 200 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=L1}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=L1}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {asap7/pfet.sym} 400 200 0 0 {name=NBP model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=VBT}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {asap7/nfet.sym} 600 200 0 0 {name=NBN model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l41 lab=L1}
C {lab_pin.sym} 0 730 0 0 {name=l42 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l43 lab=L2}
C {lab_pin.sym} 120 730 0 0 {name=l44 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l45 lab=L3}
C {lab_pin.sym} 240 730 0 0 {name=l46 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l47 lab=L4}
C {lab_pin.sym} 360 730 0 0 {name=l48 lab=VSS}
C {capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 670 0 0 {name=l49 lab=L5}
C {lab_pin.sym} 480 730 0 0 {name=l50 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 670 0 0 {name=l51 lab=L6}
C {lab_pin.sym} 600 730 0 0 {name=l52 lab=VSS}
C {capa.sym} 720 700 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 670 0 0 {name=l53 lab=L7}
C {lab_pin.sym} 720 730 0 0 {name=l54 lab=VSS}
C {capa.sym} 840 700 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 670 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 840 730 0 0 {name=l56 lab=VSS}
C {capa.sym} 960 700 0 0 {name=CS1 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 960 670 0 0 {name=l57 lab=L1}
C {lab_pin.sym} 960 730 0 0 {name=l58 lab=VSS}
C {capa.sym} 1080 700 0 0 {name=CS2 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1080 670 0 0 {name=l59 lab=L2}
C {lab_pin.sym} 1080 730 0 0 {name=l60 lab=L1}
C {capa.sym} 1200 700 0 0 {name=CS3 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l61 lab=L3}
C {lab_pin.sym} 1200 730 0 0 {name=l62 lab=L2}
C {capa.sym} 1320 700 0 0 {name=CS4 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1320 670 0 0 {name=l63 lab=L4}
C {lab_pin.sym} 1320 730 0 0 {name=l64 lab=L3}
C {capa.sym} 1440 700 0 0 {name=CS5 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1440 670 0 0 {name=l65 lab=L5}
C {lab_pin.sym} 1440 730 0 0 {name=l66 lab=L4}
C {capa.sym} 1560 700 0 0 {name=CS6 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1560 670 0 0 {name=l67 lab=L6}
C {lab_pin.sym} 1560 730 0 0 {name=l68 lab=L5}
C {capa.sym} 1680 700 0 0 {name=CS7 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1680 670 0 0 {name=l69 lab=L7}
C {lab_pin.sym} 1680 730 0 0 {name=l70 lab=L6}
C {capa.sym} 1800 700 0 0 {name=CS8 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1800 670 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1800 730 0 0 {name=l72 lab=L7}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBT}
C {opin.sym} -300 -260 0 0 {name=p2 lab=L1}
C {opin.sym} -300 -240 0 0 {name=p3 lab=L2}
C {opin.sym} -300 -220 0 0 {name=p4 lab=L3}
C {opin.sym} -300 -200 0 0 {name=p5 lab=L5}
C {opin.sym} -300 -180 0 0 {name=p6 lab=L6}
C {opin.sym} -300 -160 0 0 {name=p7 lab=L7}
C {opin.sym} -300 -140 0 0 {name=p8 lab=VBN}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=VSS}
T {eight equal diodes, taps at k/8 of VDD} -300 -600 0 0 0.2 0.2 {}
T {L1 to L3 split a rising node's last stage before its threshold, L5 to L7 a falling node's} -300 -575 0 0 0.2 0.2 {}
T {the series capacitors divide the supply as it ramps up, because the diodes alone take microseconds from zero} -300 -550 0 0 0.2 0.2 {}
