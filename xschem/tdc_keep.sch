v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NKP1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=k1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=KEB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NKP2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=k1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=DB}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=DBB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NKN1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=DB}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=k2}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=DBB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=NKN2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=k2}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=KE}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=k1}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {capa.sym} 120 300 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 270 0 0 {name=l19 lab=k2}
C {lab_pin.sym} 120 330 0 0 {name=l20 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=DB}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=DBB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=KE}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=KEB}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
T {clocked inverter from DBB back to DB: with the digitizer it closes a latch once KE is high, that is once the samplers} -300 -600 0 0 0.2 0.2 {}
T {hold and the ring gate has shut, so a node held at its digitizer's threshold resolves to one level for every reader} -300 -575 0 0 0.2 0.2 {}
T {2 fins in each two-device stack drive about as one fin, as the digitizer's own 1-fin inverter does} -300 -550 0 0 0.2 0.2 {}
