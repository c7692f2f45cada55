v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NMP model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VM}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=NMN model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VM}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VM}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 400 0 0 0 {name=NTN model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VM}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=BUS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=S}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=NTP model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=BUS}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VM}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=SB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=VM}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=S}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=SB}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BUS}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VSS}
T {shorted inverter sized as the sampler digitizer, so BUS} -300 -600 0 0 0.2 0.2 {}
T {rests at the PH threshold and the charge it shares} -300 -575 0 0 0.2 0.2 {}
T {with the held node never moves that node across it} -300 -550 0 0 0.2 0.2 {}
