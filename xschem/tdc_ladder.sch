v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N4 model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=R3}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=R3}
C {asap7/nfet.sym} 200 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=R3}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=R2}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=R3}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=R2}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=R2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=R1}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=R2}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=R1}
C {asap7/nfet.sym} 600 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=R1}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=R1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 800 0 0 0 {name=NBP model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=NBN model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=R1}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=VSS}
C {capa.sym} 120 300 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=R2}
C {lab_pin.sym} 120 330 0 0 {name=l28 lab=VSS}
C {capa.sym} 240 300 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 270 0 0 {name=l29 lab=R3}
C {lab_pin.sym} 240 330 0 0 {name=l30 lab=VSS}
C {capa.sym} 360 300 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 270 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 360 330 0 0 {name=l32 lab=VSS}
C {capa.sym} 480 300 0 0 {name=CR1 value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 480 270 0 0 {name=l33 lab=R1}
C {lab_pin.sym} 480 330 0 0 {name=l34 lab=VSS}
C {capa.sym} 600 300 0 0 {name=CR2 value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 600 270 0 0 {name=l35 lab=R2}
C {lab_pin.sym} 600 330 0 0 {name=l36 lab=VSS}
C {capa.sym} 720 300 0 0 {name=CR3 value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 720 270 0 0 {name=l37 lab=R3}
C {lab_pin.sym} 720 330 0 0 {name=l38 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBP}
C {opin.sym} -300 -260 0 0 {name=p2 lab=R1}
C {opin.sym} -300 -240 0 0 {name=p3 lab=R2}
C {opin.sym} -300 -220 0 0 {name=p4 lab=R3}
C {opin.sym} -300 -200 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VSS}
T {four equal diodes with bulk on source give quarters of VDD} -300 -600 0 0 0.2 0.2 {}
T {2 fF on each tap absorbs comparator kickback} -300 -575 0 0 0.2 0.2 {}
T {VBN mirrors the VBP current into the nmos tails} -300 -550 0 0 0.2 0.2 {}
