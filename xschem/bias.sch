v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=4 m=1}
T {reference PMOS diode, VREF near 0.24 V at tt} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=256 m=1}
T {wide NMOS diode near threshold, so the reference rises when cold and holds the ring frequency over temperature} 240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=8 m=1}
T {EN switch, left narrow so that its triode drop adds to VREF} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1 m=1}
T {parks VREF at VDD while EN is low} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=40n nfin=16 m=1}
T {VBP branch, the reference stack four times wider so that VBP recovers from the ring head's start-up kick with a time constant near 1 ns} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=40n nfin=1024 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=TAILP}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_lvt l=40n nfin=32 m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=TAILP}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 1400 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 m=1}
T {holds VBP at VDD while EN is low, which turns every head off} 1440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDD}
C {asap7/pfet.sym} 1600 0 0 0 {name=N9 model=pmos_lvt l=40n nfin=4 m=1}
T {VBT branch for the converter heads, the same copy, so the converter bursts reach VBP only through VREF} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=VBT}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=VBT}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDD}
C {asap7/nfet.sym} 1800 0 0 0 {name=N10 model=nmos_lvt l=40n nfin=256 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=VBT}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=TAILT}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
C {asap7/nfet.sym} 2000 0 0 0 {name=N11 model=nmos_lvt l=40n nfin=8 m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=TAILT}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSS}
C {asap7/pfet.sym} 2200 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=VBT}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=VDD}
C {capa.sym} 0 300 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 0 330 0 0 {name=l50 lab=VSS}
T {filters the oscillator head bias} 20 340 0 0 0.2 0.2 {}
C {capa.sym} 120 300 0 0 {name=C2 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 120 270 0 0 {name=l51 lab=VBT}
C {lab_pin.sym} 120 330 0 0 {name=l52 lab=VSS}
T {own filter for the converter bursts} 140 340 0 0 0.2 0.2 {}
C {capa.sym} 240 300 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 270 0 0 {name=l53 lab=VREF}
C {lab_pin.sym} 240 330 0 0 {name=l54 lab=VSS}
C {capa.sym} 360 300 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 270 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 360 330 0 0 {name=l56 lab=VSS}
C {capa.sym} 480 300 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 270 0 0 {name=l57 lab=VBT}
C {lab_pin.sym} 480 330 0 0 {name=l58 lab=VSS}
C {capa.sym} 600 300 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 270 0 0 {name=l59 lab=TAIL}
C {lab_pin.sym} 600 330 0 0 {name=l60 lab=VSS}
C {capa.sym} 720 300 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 270 0 0 {name=l61 lab=TAILP}
C {lab_pin.sym} 720 330 0 0 {name=l62 lab=VSS}
C {capa.sym} 840 300 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 270 0 0 {name=l63 lab=TAILT}
C {lab_pin.sym} 840 330 0 0 {name=l64 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=VBP}
C {opin.sym} -300 -120 0 0 {name=p5 lab=VBT}
