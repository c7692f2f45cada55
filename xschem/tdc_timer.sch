v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NP2 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=t1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=TM}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=CLOSEDB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TM}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=CLOSEDB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=TM}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=VSS}
C {capa.sym} 120 300 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 270 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 120 330 0 0 {name=l16 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CT value="\{12f*cscale\}" m=1}
C {lab_pin.sym} 240 270 0 0 {name=l17 lab=TM}
C {lab_pin.sym} 240 330 0 0 {name=l18 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=CLOSEDB}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=VBT}
C {opin.sym} -300 -240 0 0 {name=p3 lab=TM}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VSS}
T {VBT current ramps TM after the window closes} -300 -600 0 0 0.2 0.2 {}
T {the ramp sets when the outputs are captured} -300 -575 0 0 0.2 0.2 {}
