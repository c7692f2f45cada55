v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NT model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NI1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=t}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=o1}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NI2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=o2}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=NL1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 800 0 0 0 {name=NL2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=o2}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 1000 0 0 0 {name=NOP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=o2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {asap7/nfet.sym} 0 200 0 0 {name=NON model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=o2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l29 lab=t}
C {lab_pin.sym} 0 730 0 0 {name=l30 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l31 lab=o1}
C {lab_pin.sym} 120 730 0 0 {name=l32 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 240 730 0 0 {name=l34 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 360 730 0 0 {name=l36 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=VB}
C {opin.sym} -300 -220 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
T {OUT is high when INN is above INP} -300 -600 0 0 0.2 0.2 {}
