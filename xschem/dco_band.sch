v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=24 m=1}
T {switch to VDD, on at a 0 bit, 24 fins a unit keep its RC well below the period} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BAND0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=BAND0}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=SN0}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=BAND1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=SP1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=BAND1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=SN1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=BAND2}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=SP2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=BAND2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=SN2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=192 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=BAND3}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=SP3}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 200 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=192 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=BAND3}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=SN3}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {asap7/pfet.sym} 400 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=384 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=BAND4}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=SP4}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {asap7/pfet.sym} 600 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=384 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=BAND4}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=SN4}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
C {asap7/pfet.sym} 800 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=768 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=BAND5}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=SP5}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {asap7/pfet.sym} 1000 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=768 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=BAND5}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=SN5}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {capa.sym} 0 500 0 0 {name=C1 value="\{10.5f*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=P}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=SP0}
T {band unit, sized so that band 0 reaches below 4.05 GHz at ff -40 C} 20 540 0 0 0.2 0.2 {}
C {capa.sym} 120 500 0 0 {name=C2 value="\{10.5f*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l51 lab=N}
C {lab_pin.sym} 120 530 0 0 {name=l52 lab=SN0}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l53 lab=SP0}
C {lab_pin.sym} 240 530 0 0 {name=l54 lab=VSS}
C {capa.sym} 360 500 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l55 lab=SN0}
C {lab_pin.sym} 360 530 0 0 {name=l56 lab=VSS}
C {capa.sym} 480 500 0 0 {name=C5 value="\{21f*cscale\}" m=1}
C {lab_pin.sym} 480 470 0 0 {name=l57 lab=P}
C {lab_pin.sym} 480 530 0 0 {name=l58 lab=SP1}
C {capa.sym} 600 500 0 0 {name=C6 value="\{21f*cscale\}" m=1}
C {lab_pin.sym} 600 470 0 0 {name=l59 lab=N}
C {lab_pin.sym} 600 530 0 0 {name=l60 lab=SN1}
C {capa.sym} 720 500 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 470 0 0 {name=l61 lab=SP1}
C {lab_pin.sym} 720 530 0 0 {name=l62 lab=VSS}
C {capa.sym} 840 500 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 470 0 0 {name=l63 lab=SN1}
C {lab_pin.sym} 840 530 0 0 {name=l64 lab=VSS}
C {capa.sym} 0 650 0 0 {name=C9 value="\{42f*cscale\}" m=1}
C {lab_pin.sym} 0 620 0 0 {name=l65 lab=P}
C {lab_pin.sym} 0 680 0 0 {name=l66 lab=SP2}
C {capa.sym} 120 650 0 0 {name=C10 value="\{42f*cscale\}" m=1}
C {lab_pin.sym} 120 620 0 0 {name=l67 lab=N}
C {lab_pin.sym} 120 680 0 0 {name=l68 lab=SN2}
C {capa.sym} 240 650 0 0 {name=C11 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 620 0 0 {name=l69 lab=SP2}
C {lab_pin.sym} 240 680 0 0 {name=l70 lab=VSS}
C {capa.sym} 360 650 0 0 {name=C12 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 620 0 0 {name=l71 lab=SN2}
C {lab_pin.sym} 360 680 0 0 {name=l72 lab=VSS}
C {capa.sym} 480 650 0 0 {name=C13 value="\{84f*cscale\}" m=1}
C {lab_pin.sym} 480 620 0 0 {name=l73 lab=P}
C {lab_pin.sym} 480 680 0 0 {name=l74 lab=SP3}
C {capa.sym} 600 650 0 0 {name=C14 value="\{84f*cscale\}" m=1}
C {lab_pin.sym} 600 620 0 0 {name=l75 lab=N}
C {lab_pin.sym} 600 680 0 0 {name=l76 lab=SN3}
C {capa.sym} 720 650 0 0 {name=C15 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 620 0 0 {name=l77 lab=SP3}
C {lab_pin.sym} 720 680 0 0 {name=l78 lab=VSS}
C {capa.sym} 840 650 0 0 {name=C16 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 620 0 0 {name=l79 lab=SN3}
C {lab_pin.sym} 840 680 0 0 {name=l80 lab=VSS}
C {capa.sym} 0 800 0 0 {name=C17 value="\{168f*cscale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=P}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=SP4}
C {capa.sym} 120 800 0 0 {name=C18 value="\{168f*cscale\}" m=1}
C {lab_pin.sym} 120 770 0 0 {name=l83 lab=N}
C {lab_pin.sym} 120 830 0 0 {name=l84 lab=SN4}
C {capa.sym} 240 800 0 0 {name=C19 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 770 0 0 {name=l85 lab=SP4}
C {lab_pin.sym} 240 830 0 0 {name=l86 lab=VSS}
C {capa.sym} 360 800 0 0 {name=C20 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 770 0 0 {name=l87 lab=SN4}
C {lab_pin.sym} 360 830 0 0 {name=l88 lab=VSS}
C {capa.sym} 480 800 0 0 {name=C21 value="\{336f*cscale\}" m=1}
C {lab_pin.sym} 480 770 0 0 {name=l89 lab=P}
C {lab_pin.sym} 480 830 0 0 {name=l90 lab=SP5}
C {capa.sym} 600 800 0 0 {name=C22 value="\{336f*cscale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l91 lab=N}
C {lab_pin.sym} 600 830 0 0 {name=l92 lab=SN5}
C {capa.sym} 720 800 0 0 {name=C23 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 770 0 0 {name=l93 lab=SP5}
C {lab_pin.sym} 720 830 0 0 {name=l94 lab=VSS}
C {capa.sym} 840 800 0 0 {name=C24 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 770 0 0 {name=l95 lab=SN5}
C {lab_pin.sym} 840 830 0 0 {name=l96 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=BAND0}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=BAND1}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=BAND2}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=BAND3}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=BAND4}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=BAND5}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=P}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=N}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=VSS}
