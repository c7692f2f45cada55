v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NH model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=hd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NP model=pmos_lvt l=40n nfin=28 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=hd}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NN model=nmos_lvt l=40n nfin=22 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=ft}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=NF model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ft}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 0 530 0 0 {name=l18 lab=VSS}
C {capa.sym} 120 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l19 lab=hd}
C {lab_pin.sym} 120 530 0 0 {name=l20 lab=VSS}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l21 lab=ft}
C {lab_pin.sym} 240 530 0 0 {name=l22 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=VBP}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=VBN}
C {opin.sym} -300 -220 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
T {head on VBP and foot on VBN starve both edges from one reference, so rise and fall track over temperature} -300 -600 0 0 0.2 0.2 {}
T {NP and NN at 40 nm make the ring's load mostly gate capacitance, which does not follow cscale} -300 -575 0 0 0.2 0.2 {}
T {NP 28 against NN 22 sets rising and falling stages within 2% at -40 and 105 C} -300 -550 0 0 0.2 0.2 {}
T {no trim capacitor: the stage is 9.4 to 10 ps at tt so that ss -40 C with doubled wire still reads above 1126} -300 -525 0 0 0.2 0.2 {}
