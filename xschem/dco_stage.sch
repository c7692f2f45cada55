v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=480 m=1}
T {main inverter, l=40n for flicker noise, P/N 1.5 for the lower PMOS current at 40n} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=320 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=BOT}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=480 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=40n nfin=320 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=BOT}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=40n nfin=240 m=1}
T {latch at half the main inverter, keeps OUTP and OUTN apart without stalling the ring} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=40n nfin=160 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=BOT}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=40n nfin=240 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=TOP}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {asap7/nfet.sym} 200 200 0 0 {name=N8 model=nmos_lvt l=40n nfin=160 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=BOT}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {capa.sym} 0 500 0 0 {name=C1 value="\{47f*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
T {fixed load, puts band 63 near 10 GHz at tt} 20 540 0 0 0.2 0.2 {}
C {capa.sym} 120 500 0 0 {name=C2 value="\{47f*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 120 530 0 0 {name=l36 lab=VSS}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 240 530 0 0 {name=l38 lab=VSS}
C {capa.sym} 360 500 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 360 530 0 0 {name=l40 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -160 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -140 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=TOP}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=BOT}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=VSS}
