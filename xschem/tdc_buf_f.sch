v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=NT model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 200 0 0 0 {name=NQ1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=q1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=TF}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 400 0 0 0 {name=NQ2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=q2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=NFB model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=q2}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 800 0 0 0 {name=ND model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=DF}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=DF}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/pfet.sym} 1000 0 0 0 {name=NM model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=DF}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=TF}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=VSS}
C {capa.sym} 120 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l27 lab=q1}
C {lab_pin.sym} 120 530 0 0 {name=l28 lab=VSS}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l29 lab=q2}
C {lab_pin.sym} 240 530 0 0 {name=l30 lab=VSS}
C {capa.sym} 360 500 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l31 lab=DF}
C {lab_pin.sym} 360 530 0 0 {name=l32 lab=VSS}
C {capa.sym} 480 500 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 470 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 480 530 0 0 {name=l34 lab=VSS}
C {asap7/pfet.sym} 1400 0 0 0 {name=NCD model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l65 lab=DF}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=CLRB}
C {lab_pin.sym} 1420 0 0 0 {name=l67 lab=VDD}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBN}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=TF}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=DF}
C {opin.sym} -300 -220 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -210 0 0 {name=p7 lab=CLRB}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
T {unity buffer: the selected sampler's NFI is the other input, OUT parks low when none is selected} -300 -600 0 0 0.2 0.2 {}
T {NCD empties the diode DF while the converter resets, as the rising buffer's NCD does DR} -300 -550 0 0 0.2 0.2 {}
T {NQ1 and NQ2 match the two selection switches in series with each sampler's input} -300 -575 0 0 0.2 0.2 {}
