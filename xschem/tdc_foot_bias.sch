v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NM model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=ND model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 0 530 0 0 {name=l10 lab=VSS}
C {capa.sym} 120 500 0 0 {name=CF value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 120 530 0 0 {name=l12 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBT}
C {opin.sym} -300 -260 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VSS}
T {NM copies a ring head's current per fin from VBT, and the diode ND gives the feet the same current per fin} -300 -600 0 0 0.2 0.2 {}
T {6 fins settle VBN within 1 ns of power-up at ss -40 C, and recover it between conversions} -300 -575 0 0 0.2 0.2 {}
T {CF takes up the kicks of the 13 feet's drains while the ring runs} -300 -550 0 0 0.2 0.2 {}
