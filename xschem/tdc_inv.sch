v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=NN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=A}
C {opin.sym} -300 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VSS}
T {minimum inverter} -300 -600 0 0 0.2 0.2 {}
