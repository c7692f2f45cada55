v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=NTN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=M}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=NTP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=M}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=D}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=CKB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NQP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=M}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=NQN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=M}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=M}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {capa.sym} 120 300 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 270 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 120 330 0 0 {name=l20 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CKB}
C {opin.sym} -300 -220 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
T {dynamic latch, M holds well over the 8 ns between captures} -300 -600 0 0 0.2 0.2 {}
