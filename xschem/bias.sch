v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=4 m=1}
T {PMOS diode, VBP near 0.26 V at tt} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=256 m=1}
T {wide NMOS diode near threshold, VBP rises when cold and holds the ring frequency over temperature} 240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=8 m=1}
T {EN switch, left narrow so that its triode drop adds to VBP} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2 m=1}
T {holds VBP at VDD while EN is low, which turns every head off} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {capa.sym} 0 300 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
T {filters head noise, settles within 3 ns of EN} 20 340 0 0 0.2 0.2 {}
C {capa.sym} 120 300 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 270 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 120 330 0 0 {name=l20 lab=VSS}
C {capa.sym} 240 300 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 270 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 240 330 0 0 {name=l22 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=VBP}
