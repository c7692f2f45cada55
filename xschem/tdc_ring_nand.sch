v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=NH model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=hd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 200 0 0 0 {name=NPE model=pmos_lvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=hd}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NPA model=pmos_lvt l=40n nfin=28 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=hd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 600 0 0 0 {name=NNA model=nmos_lvt l=40n nfin=22 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=A}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 800 0 0 0 {name=NNE model=nmos_lvt l=20n nfin=80 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=ft}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=NF model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ft}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {capa.sym} 0 500 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=VSS}
C {capa.sym} 120 500 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l27 lab=hd}
C {lab_pin.sym} 120 530 0 0 {name=l28 lab=VSS}
C {capa.sym} 240 500 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 470 0 0 {name=l29 lab=x}
C {lab_pin.sym} 240 530 0 0 {name=l30 lab=VSS}
C {capa.sym} 360 500 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 470 0 0 {name=l31 lab=ft}
C {lab_pin.sym} 360 530 0 0 {name=l32 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=EN}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=A}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -200 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VSS}
T {head, NPA and NNA as in the inverter stage, so node 12 sees the same load} -300 -600 0 0 0.2 0.2 {}
T {NPE at 8 fins only parks node 0 high, and adds little drain to node 0} -300 -575 0 0 0.2 0.2 {}
T {NNE at 80 fins keeps the enable's share of the pull-down small, so the stage follows the inverters over temperature} -300 -550 0 0 0.2 0.2 {}
T {foot at 32 fins against 32 makes up for the third device in the stack} -300 -525 0 0 0.2 0.2 {}
