v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=nq1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2 fins: XQ rises in the low half-cycle} 45 -45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=nq1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=SB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {2 fins: as N1} 345 -45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=nq1}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=XQ}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=CK}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {2 fins: in series with N1, N2} 645 -45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=XQ}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=nq2}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {2 fins: series pair} 945 -45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=nq2}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=SB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {2 fins: series pair} 45 155 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 200 0 0 {name=N6 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=YQ}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VDD}
T {2 fins: precharges YQ} 345 155 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=YQ}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=nq3}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=XQ}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {3 fins: YQ falls before QB dips} 645 155 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=nq3}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {3 fins: as N7} 945 155 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=QB}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=YQ}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {2 fins: QB rises in a quarter cycle} 45 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=nq4}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=YQ}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VSS}
T {2 fins: series pair} 345 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N11 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=nq4}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=CK}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
T {2 fins: series pair} 645 355 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 880 400 0 0 {name=l47 lab=QB}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VDD}
T {2 fins: Q clocks the next cell} 945 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=QB}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {2 fins: as N12} 45 555 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=ns1}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=MI}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {1 fin: XS rises over a whole low phase} 345 555 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 600 0 0 {name=N15 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=ns1}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=P}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
T {1 fin: as N14} 645 555 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 920 630 0 0 {name=l62 lab=ns1}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
T {1 fin: as N14} 945 555 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N17 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=ns1}
C {lab_pin.sym} 20 830 0 0 {name=l66 lab=XS}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=CK}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDD}
T {2 fins: clock header} 45 755 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 800 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l69 lab=XS}
C {lab_pin.sym} 320 830 0 0 {name=l70 lab=ns2}
C {lab_pin.sym} 280 800 0 0 {name=l71 lab=MI}
C {lab_pin.sym} 320 800 0 0 {name=l72 lab=VSS}
T {2 fins: MI is the late input} 345 755 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 770 0 0 {name=l73 lab=ns2}
C {lab_pin.sym} 620 830 0 0 {name=l74 lab=ns3}
C {lab_pin.sym} 580 800 0 0 {name=l75 lab=P}
C {lab_pin.sym} 620 800 0 0 {name=l76 lab=VSS}
T {2 fins: series stack} 645 755 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 800 0 0 {name=N20 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 770 0 0 {name=l77 lab=ns3}
C {lab_pin.sym} 920 830 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 920 800 0 0 {name=l80 lab=VSS}
T {2 fins: series stack} 945 755 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1000 0 0 {name=N21 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l82 lab=YS}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=CK}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
T {1 fin: precharges YS} 45 955 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 970 0 0 {name=l85 lab=YS}
C {lab_pin.sym} 320 1030 0 0 {name=l86 lab=ns4}
C {lab_pin.sym} 280 1000 0 0 {name=l87 lab=XS}
C {lab_pin.sym} 320 1000 0 0 {name=l88 lab=VSS}
T {2 fins: series pair} 345 955 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1000 0 0 {name=N23 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=ns4}
C {lab_pin.sym} 620 1030 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l91 lab=CK}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=VSS}
T {2 fins: series pair} 645 955 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1000 0 0 {name=N24 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 920 1030 0 0 {name=l94 lab=SB}
C {lab_pin.sym} 880 1000 0 0 {name=l95 lab=YS}
C {lab_pin.sym} 920 1000 0 0 {name=l96 lab=VDD}
T {1 fin: SB has two loads} 945 955 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1200 0 0 {name=N25 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=SB}
C {lab_pin.sym} 20 1230 0 0 {name=l98 lab=ns5}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=YS}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {2 fins: series pair} 45 1155 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 1170 0 0 {name=l101 lab=ns5}
C {lab_pin.sym} 320 1230 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l103 lab=CK}
C {lab_pin.sym} 320 1200 0 0 {name=l104 lab=VSS}
T {2 fins: series pair} 345 1155 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=N27 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 1170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 620 1230 0 0 {name=l106 lab=MOB}
C {lab_pin.sym} 580 1200 0 0 {name=l107 lab=MI}
C {lab_pin.sym} 620 1200 0 0 {name=l108 lab=VDD}
T {1 fin: MOB has a full cycle} 645 1155 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1200 0 0 {name=N28 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1170 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 920 1230 0 0 {name=l110 lab=MOB}
C {lab_pin.sym} 880 1200 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 920 1200 0 0 {name=l112 lab=VDD}
T {1 fin: as N27} 945 1155 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=N29 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l114 lab=MOB}
C {lab_pin.sym} -20 1400 0 0 {name=l115 lab=SB}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=VDD}
T {1 fin: as N27} 45 1355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1400 0 0 {name=N30 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 1370 0 0 {name=l117 lab=MOB}
C {lab_pin.sym} 320 1430 0 0 {name=l118 lab=nm1}
C {lab_pin.sym} 280 1400 0 0 {name=l119 lab=MI}
C {lab_pin.sym} 320 1400 0 0 {name=l120 lab=VSS}
T {2 fins: series stack} 345 1355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1400 0 0 {name=N31 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 1370 0 0 {name=l121 lab=nm1}
C {lab_pin.sym} 620 1430 0 0 {name=l122 lab=nm2}
C {lab_pin.sym} 580 1400 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 620 1400 0 0 {name=l124 lab=VSS}
T {2 fins: series stack} 645 1355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1400 0 0 {name=N32 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1370 0 0 {name=l125 lab=nm2}
C {lab_pin.sym} 920 1430 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 880 1400 0 0 {name=l127 lab=SB}
C {lab_pin.sym} 920 1400 0 0 {name=l128 lab=VSS}
T {2 fins: series stack} 945 1355 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=N33 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l130 lab=MO}
C {lab_pin.sym} -20 1600 0 0 {name=l131 lab=MOB}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=VDD}
T {1 fin: drives 6 fins of MI gates} 45 1555 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1600 0 0 {name=N34 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 320 1570 0 0 {name=l133 lab=MO}
C {lab_pin.sym} 320 1630 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 280 1600 0 0 {name=l135 lab=MOB}
C {lab_pin.sym} 320 1600 0 0 {name=l136 lab=VSS}
T {1 fin: as N33} 345 1555 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l137 lab=nq1}
C {lab_pin.sym} 0 1930 0 0 {name=l138 lab=VSS}
C {capa.sym} 150 1900 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 150 1870 0 0 {name=l139 lab=QB}
C {lab_pin.sym} 150 1930 0 0 {name=l140 lab=VSS}
C {capa.sym} 300 1900 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 300 1870 0 0 {name=l141 lab=SB}
C {lab_pin.sym} 300 1930 0 0 {name=l142 lab=VSS}
C {capa.sym} 450 1900 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 450 1870 0 0 {name=l143 lab=XQ}
C {lab_pin.sym} 450 1930 0 0 {name=l144 lab=VSS}
C {capa.sym} 600 1900 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 1870 0 0 {name=l145 lab=nq2}
C {lab_pin.sym} 600 1930 0 0 {name=l146 lab=VSS}
C {capa.sym} 750 1900 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 750 1870 0 0 {name=l147 lab=YQ}
C {lab_pin.sym} 750 1930 0 0 {name=l148 lab=VSS}
C {capa.sym} 900 1900 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 900 1870 0 0 {name=l149 lab=nq3}
C {lab_pin.sym} 900 1930 0 0 {name=l150 lab=VSS}
C {capa.sym} 1050 1900 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1050 1870 0 0 {name=l151 lab=nq4}
C {lab_pin.sym} 1050 1930 0 0 {name=l152 lab=VSS}
C {capa.sym} 0 2050 0 0 {name=C9 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 2020 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 0 2080 0 0 {name=l154 lab=VSS}
C {capa.sym} 150 2050 0 0 {name=C10 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 150 2020 0 0 {name=l155 lab=ns1}
C {lab_pin.sym} 150 2080 0 0 {name=l156 lab=VSS}
C {capa.sym} 300 2050 0 0 {name=C11 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 300 2020 0 0 {name=l157 lab=XS}
C {lab_pin.sym} 300 2080 0 0 {name=l158 lab=VSS}
C {capa.sym} 450 2050 0 0 {name=C12 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 450 2020 0 0 {name=l159 lab=ns2}
C {lab_pin.sym} 450 2080 0 0 {name=l160 lab=VSS}
C {capa.sym} 600 2050 0 0 {name=C13 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 2020 0 0 {name=l161 lab=ns3}
C {lab_pin.sym} 600 2080 0 0 {name=l162 lab=VSS}
C {capa.sym} 750 2050 0 0 {name=C14 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 750 2020 0 0 {name=l163 lab=YS}
C {lab_pin.sym} 750 2080 0 0 {name=l164 lab=VSS}
C {capa.sym} 900 2050 0 0 {name=C15 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 900 2020 0 0 {name=l165 lab=ns4}
C {lab_pin.sym} 900 2080 0 0 {name=l166 lab=VSS}
C {capa.sym} 1050 2050 0 0 {name=C16 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1050 2020 0 0 {name=l167 lab=ns5}
C {lab_pin.sym} 1050 2080 0 0 {name=l168 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=C17 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l169 lab=MOB}
C {lab_pin.sym} 0 2230 0 0 {name=l170 lab=VSS}
C {capa.sym} 150 2200 0 0 {name=C18 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 150 2170 0 0 {name=l171 lab=nm1}
C {lab_pin.sym} 150 2230 0 0 {name=l172 lab=VSS}
C {capa.sym} 300 2200 0 0 {name=C19 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 300 2170 0 0 {name=l173 lab=nm2}
C {lab_pin.sym} 300 2230 0 0 {name=l174 lab=VSS}
C {capa.sym} 450 2200 0 0 {name=C20 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 450 2170 0 0 {name=l175 lab=MO}
C {lab_pin.sym} 450 2230 0 0 {name=l176 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=P}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=MI}
C {opin.sym} -300 -140 0 0 {name=p4 lab=Q}
C {opin.sym} -300 -120 0 0 {name=p5 lab=MO}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
