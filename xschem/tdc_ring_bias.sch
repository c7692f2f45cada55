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
C {asap7/nfet.sym} 400 0 0 0 {name=NHM model=nmos_lvt l=20n nfin=7 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=NHD model=pmos_lvt l=40n nfin=8 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 0 530 0 0 {name=l18 lab=VSS}
C {capa.sym} 120 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 120 530 0 0 {name=l20 lab=VSS}
C {capa.sym} 240 500 0 0 {name=CF value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 240 530 0 0 {name=l22 lab=VSS}
C {capa.sym} 360 500 0 0 {name=CH value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 360 530 0 0 {name=l24 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBT}
C {opin.sym} -300 -260 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 -240 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VSS}
T {NM copies a ring head's current per fin from VBT, and the diode ND gives the feet the same current per fin} -300 -600 0 0 0.2 0.2 {}
T {the heads sit on a diode of their own (NHD, 40 nm like the bias's VBT diode) and not on VBT, because their} -300 -575 0 0 0.2 0.2 {}
T {gates kicked VBT's 1 pF by 15 mV at each start, which took 4 ns to recover and sped up later conversions} -300 -550 0 0 0.2 0.2 {}
T {NHM at 7 fins puts VBP within 20 mV of VBT, with rise and fall of the ring equal at both temperature ends} -300 -525 0 0 0.2 0.2 {}
T {6 fins settle VBN and VBP within 1 ns of power-up at ss -40 C, and recover them between conversions} -300 -500 0 0 0.2 0.2 {}
T {CF and CH take up the kicks of the 13 feet's and heads' drains while the ring runs} -300 -475 0 0 0.2 0.2 {}
