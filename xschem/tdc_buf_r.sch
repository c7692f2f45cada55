v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NT model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TR}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NQ1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=TR}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=q1}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NQ2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=q1}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/pfet.sym} 600 0 0 0 {name=NFB model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=q2}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=ND model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=DR}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=DR}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=NM model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=DR}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l45 lab=TR}
C {lab_pin.sym} 0 730 0 0 {name=l46 lab=VSS}
C {capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 120 730 0 0 {name=l48 lab=VSS}
C {capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 670 0 0 {name=l49 lab=q2}
C {lab_pin.sym} 240 730 0 0 {name=l50 lab=VSS}
C {capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 670 0 0 {name=l51 lab=DR}
C {lab_pin.sym} 360 730 0 0 {name=l52 lab=VSS}
C {capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 670 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 480 730 0 0 {name=l54 lab=VSS}
C {asap7/pfet.sym} 1200 0 0 0 {name=NCL model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=CLRB}
C {lab_pin.sym} 1220 0 0 0 {name=l63 lab=VDD}
C {asap7/nfet.sym} 1400 0 0 0 {name=NCD model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l64 lab=DR}
C {lab_pin.sym} 1420 30 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=CLR}
C {lab_pin.sym} 1420 0 0 0 {name=l67 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBT}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=TR}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=DR}
C {opin.sym} -300 -220 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -210 0 0 {name=p8 lab=CLR}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=CLRB}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VSS}
T {unity buffer: the selected sampler's NRI is the other input} -300 -600 0 0 0.2 0.2 {}
T {NFB at half the input's width sets OUT about 25 mV below the held node, which moves taps 1 to 3 of the ladder} -300 -575 0 0 0.2 0.2 {}
T {onto a rising node's quarter points} -300 -550 0 0 0.2 0.2 {}
T {while the converter resets, NCD empties the diode DR and NCL parks OUT at VDD, because DR otherwise decays for} -300 -500 0 0 0.2 0.2 {}
T {nanoseconds after a rising selection and the next readout starts from a level that depends on the conversion before} -300 -475 0 0 0.2 0.2 {}
T {NQ1 and NQ2 match the two selection switches in series with each sampler's input} -300 -525 0 0 0.2 0.2 {}
