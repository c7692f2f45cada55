v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=NN28 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=m27}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=NP28 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=m27}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NN27 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=m27}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=m26}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=NP27 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=m26}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=m27}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=NN26 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=m26}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=m25}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 1000 0 0 0 {name=NP26 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=m25}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=m26}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {asap7/nfet.sym} 0 200 0 0 {name=NN25 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=m25}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=m24}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 200 200 0 0 {name=NP25 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=m24}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=m25}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 400 200 0 0 {name=NN24 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=m24}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=L7}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {asap7/pfet.sym} 600 200 0 0 {name=NP24 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=L7}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=m24}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
C {asap7/nfet.sym} 800 200 0 0 {name=NN23 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=L7}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=m22}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
C {asap7/pfet.sym} 1000 200 0 0 {name=NP23 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=m22}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=L7}
C {lab_pin.sym} 980 200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {asap7/nfet.sym} 0 400 0 0 {name=NN22 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=m22}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=L6}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {asap7/pfet.sym} 200 400 0 0 {name=NP22 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=L6}
C {lab_pin.sym} 220 430 0 0 {name=l54 lab=m22}
C {lab_pin.sym} 180 400 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VDD}
C {asap7/nfet.sym} 400 400 0 0 {name=NN21 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=L6}
C {lab_pin.sym} 420 430 0 0 {name=l58 lab=m20}
C {lab_pin.sym} 380 400 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
C {asap7/pfet.sym} 600 400 0 0 {name=NP21 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=m20}
C {lab_pin.sym} 620 430 0 0 {name=l62 lab=L6}
C {lab_pin.sym} 580 400 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VDD}
C {asap7/nfet.sym} 800 400 0 0 {name=NN20 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=m20}
C {lab_pin.sym} 820 430 0 0 {name=l66 lab=L5}
C {lab_pin.sym} 780 400 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VSS}
C {asap7/pfet.sym} 1000 400 0 0 {name=NP20 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=L5}
C {lab_pin.sym} 1020 430 0 0 {name=l70 lab=m20}
C {lab_pin.sym} 980 400 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VDD}
C {asap7/nfet.sym} 0 600 0 0 {name=NN19 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=L5}
C {lab_pin.sym} 20 630 0 0 {name=l74 lab=m18}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
C {asap7/pfet.sym} 200 600 0 0 {name=NP19 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=m18}
C {lab_pin.sym} 220 630 0 0 {name=l78 lab=L5}
C {lab_pin.sym} 180 600 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VDD}
C {asap7/nfet.sym} 400 600 0 0 {name=NN18 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=m18}
C {lab_pin.sym} 420 630 0 0 {name=l82 lab=m17}
C {lab_pin.sym} 380 600 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VSS}
C {asap7/pfet.sym} 600 600 0 0 {name=NP18 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=m17}
C {lab_pin.sym} 620 630 0 0 {name=l86 lab=m18}
C {lab_pin.sym} 580 600 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VDD}
C {asap7/nfet.sym} 800 600 0 0 {name=NN17 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=m17}
C {lab_pin.sym} 820 630 0 0 {name=l90 lab=m16}
C {lab_pin.sym} 780 600 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VSS}
C {asap7/pfet.sym} 1000 600 0 0 {name=NP17 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=m16}
C {lab_pin.sym} 1020 630 0 0 {name=l94 lab=m17}
C {lab_pin.sym} 980 600 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=VDD}
C {asap7/nfet.sym} 0 800 0 0 {name=NN16 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=m16}
C {lab_pin.sym} 20 830 0 0 {name=l98 lab=m15}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
C {asap7/pfet.sym} 200 800 0 0 {name=NP16 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=m15}
C {lab_pin.sym} 220 830 0 0 {name=l102 lab=m16}
C {lab_pin.sym} 180 800 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=VDD}
C {asap7/nfet.sym} 400 800 0 0 {name=NN15 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=m15}
C {lab_pin.sym} 420 830 0 0 {name=l106 lab=m14}
C {lab_pin.sym} 380 800 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=VSS}
C {asap7/pfet.sym} 600 800 0 0 {name=NP15 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=m14}
C {lab_pin.sym} 620 830 0 0 {name=l110 lab=m15}
C {lab_pin.sym} 580 800 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VDD}
C {asap7/nfet.sym} 800 800 0 0 {name=NN14 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=m14}
C {lab_pin.sym} 820 830 0 0 {name=l114 lab=m13}
C {lab_pin.sym} 780 800 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=VSS}
C {asap7/pfet.sym} 1000 800 0 0 {name=NP14 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 770 0 0 {name=l117 lab=m13}
C {lab_pin.sym} 1020 830 0 0 {name=l118 lab=m14}
C {lab_pin.sym} 980 800 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=VDD}
C {asap7/nfet.sym} 0 1000 0 0 {name=NN13 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=m13}
C {lab_pin.sym} 20 1030 0 0 {name=l122 lab=L3}
C {lab_pin.sym} -20 1000 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=VSS}
C {asap7/pfet.sym} 200 1000 0 0 {name=NP13 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 970 0 0 {name=l125 lab=L3}
C {lab_pin.sym} 220 1030 0 0 {name=l126 lab=m13}
C {lab_pin.sym} 180 1000 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l128 lab=VDD}
C {asap7/nfet.sym} 400 1000 0 0 {name=NN12 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 970 0 0 {name=l129 lab=L3}
C {lab_pin.sym} 420 1030 0 0 {name=l130 lab=m11}
C {lab_pin.sym} 380 1000 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l132 lab=VSS}
C {asap7/pfet.sym} 600 1000 0 0 {name=NP12 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 970 0 0 {name=l133 lab=m11}
C {lab_pin.sym} 620 1030 0 0 {name=l134 lab=L3}
C {lab_pin.sym} 580 1000 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l136 lab=VDD}
C {asap7/nfet.sym} 800 1000 0 0 {name=NN11 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 970 0 0 {name=l137 lab=m11}
C {lab_pin.sym} 820 1030 0 0 {name=l138 lab=m10}
C {lab_pin.sym} 780 1000 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l140 lab=VSS}
C {asap7/pfet.sym} 1000 1000 0 0 {name=NP11 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 970 0 0 {name=l141 lab=m10}
C {lab_pin.sym} 1020 1030 0 0 {name=l142 lab=m11}
C {lab_pin.sym} 980 1000 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l144 lab=VDD}
C {asap7/nfet.sym} 0 1200 0 0 {name=NN10 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=m10}
C {lab_pin.sym} 20 1230 0 0 {name=l146 lab=L2}
C {lab_pin.sym} -20 1200 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=VSS}
C {asap7/pfet.sym} 200 1200 0 0 {name=NP10 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 1170 0 0 {name=l149 lab=L2}
C {lab_pin.sym} 220 1230 0 0 {name=l150 lab=m10}
C {lab_pin.sym} 180 1200 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l152 lab=VDD}
C {asap7/nfet.sym} 400 1200 0 0 {name=NN9 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 1170 0 0 {name=l153 lab=L2}
C {lab_pin.sym} 420 1230 0 0 {name=l154 lab=m8}
C {lab_pin.sym} 380 1200 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l156 lab=VSS}
C {asap7/pfet.sym} 600 1200 0 0 {name=NP9 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 1170 0 0 {name=l157 lab=m8}
C {lab_pin.sym} 620 1230 0 0 {name=l158 lab=L2}
C {lab_pin.sym} 580 1200 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l160 lab=VDD}
C {asap7/nfet.sym} 800 1200 0 0 {name=NN8 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 1170 0 0 {name=l161 lab=m8}
C {lab_pin.sym} 820 1230 0 0 {name=l162 lab=m7}
C {lab_pin.sym} 780 1200 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l164 lab=VSS}
C {asap7/pfet.sym} 1000 1200 0 0 {name=NP8 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l165 lab=m7}
C {lab_pin.sym} 1020 1230 0 0 {name=l166 lab=m8}
C {lab_pin.sym} 980 1200 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l168 lab=VDD}
C {asap7/nfet.sym} 0 1400 0 0 {name=NN7 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=m7}
C {lab_pin.sym} 20 1430 0 0 {name=l170 lab=L1}
C {lab_pin.sym} -20 1400 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=VSS}
C {asap7/pfet.sym} 200 1400 0 0 {name=NP7 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 1370 0 0 {name=l173 lab=L1}
C {lab_pin.sym} 220 1430 0 0 {name=l174 lab=m7}
C {lab_pin.sym} 180 1400 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l176 lab=VDD}
C {asap7/nfet.sym} 400 1400 0 0 {name=NN6 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l177 lab=L1}
C {lab_pin.sym} 420 1430 0 0 {name=l178 lab=m5}
C {lab_pin.sym} 380 1400 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 420 1400 0 0 {name=l180 lab=VSS}
C {asap7/pfet.sym} 600 1400 0 0 {name=NP6 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 1370 0 0 {name=l181 lab=m5}
C {lab_pin.sym} 620 1430 0 0 {name=l182 lab=L1}
C {lab_pin.sym} 580 1400 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l184 lab=VDD}
C {asap7/nfet.sym} 800 1400 0 0 {name=NN5 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 1370 0 0 {name=l185 lab=m5}
C {lab_pin.sym} 820 1430 0 0 {name=l186 lab=m4}
C {lab_pin.sym} 780 1400 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 820 1400 0 0 {name=l188 lab=VSS}
C {asap7/pfet.sym} 1000 1400 0 0 {name=NP5 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l189 lab=m4}
C {lab_pin.sym} 1020 1430 0 0 {name=l190 lab=m5}
C {lab_pin.sym} 980 1400 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l192 lab=VDD}
C {asap7/nfet.sym} 0 1600 0 0 {name=NN4 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=m4}
C {lab_pin.sym} 20 1630 0 0 {name=l194 lab=m3}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=VSS}
C {asap7/pfet.sym} 200 1600 0 0 {name=NP4 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 1570 0 0 {name=l197 lab=m3}
C {lab_pin.sym} 220 1630 0 0 {name=l198 lab=m4}
C {lab_pin.sym} 180 1600 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l200 lab=VDD}
C {asap7/nfet.sym} 400 1600 0 0 {name=NN3 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l201 lab=m3}
C {lab_pin.sym} 420 1630 0 0 {name=l202 lab=m2}
C {lab_pin.sym} 380 1600 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 420 1600 0 0 {name=l204 lab=VSS}
C {asap7/pfet.sym} 600 1600 0 0 {name=NP3 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 620 1570 0 0 {name=l205 lab=m2}
C {lab_pin.sym} 620 1630 0 0 {name=l206 lab=m3}
C {lab_pin.sym} 580 1600 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l208 lab=VDD}
C {asap7/nfet.sym} 800 1600 0 0 {name=NN2 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 820 1570 0 0 {name=l209 lab=m2}
C {lab_pin.sym} 820 1630 0 0 {name=l210 lab=m1}
C {lab_pin.sym} 780 1600 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l212 lab=VSS}
C {asap7/pfet.sym} 1000 1600 0 0 {name=NP2 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l213 lab=m1}
C {lab_pin.sym} 1020 1630 0 0 {name=l214 lab=m2}
C {lab_pin.sym} 980 1600 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l216 lab=VDD}
C {asap7/nfet.sym} 0 1800 0 0 {name=NN1 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 20 1770 0 0 {name=l217 lab=m1}
C {lab_pin.sym} 20 1830 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=VSS}
C {asap7/pfet.sym} 200 1800 0 0 {name=NP1 model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 220 1770 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 220 1830 0 0 {name=l222 lab=m1}
C {lab_pin.sym} 180 1800 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=l224 lab=VDD}
C {asap7/pfet.sym} 400 1800 0 0 {name=NBP model=pmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 420 1770 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 420 1830 0 0 {name=l226 lab=VBN}
C {lab_pin.sym} 380 1800 0 0 {name=l227 lab=VBT}
C {lab_pin.sym} 420 1800 0 0 {name=l228 lab=VDD}
C {asap7/nfet.sym} 600 1800 0 0 {name=NBN model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 620 1770 0 0 {name=l229 lab=VBN}
C {lab_pin.sym} 620 1830 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 580 1800 0 0 {name=l231 lab=VBN}
C {lab_pin.sym} 620 1800 0 0 {name=l232 lab=VSS}
C {capa.sym} 0 2300 0 0 {name=C1 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 0 2270 0 0 {name=l233 lab=m1}
C {lab_pin.sym} 0 2330 0 0 {name=l234 lab=VSS}
C {capa.sym} 120 2300 0 0 {name=C2 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 120 2270 0 0 {name=l235 lab=m2}
C {lab_pin.sym} 120 2330 0 0 {name=l236 lab=VSS}
C {capa.sym} 240 2300 0 0 {name=C3 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 240 2270 0 0 {name=l237 lab=m3}
C {lab_pin.sym} 240 2330 0 0 {name=l238 lab=VSS}
C {capa.sym} 360 2300 0 0 {name=C4 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 360 2270 0 0 {name=l239 lab=m4}
C {lab_pin.sym} 360 2330 0 0 {name=l240 lab=VSS}
C {capa.sym} 480 2300 0 0 {name=C5 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 480 2270 0 0 {name=l241 lab=m5}
C {lab_pin.sym} 480 2330 0 0 {name=l242 lab=VSS}
C {capa.sym} 600 2300 0 0 {name=C6 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 600 2270 0 0 {name=l243 lab=L1}
C {lab_pin.sym} 600 2330 0 0 {name=l244 lab=VSS}
C {capa.sym} 720 2300 0 0 {name=C7 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 720 2270 0 0 {name=l245 lab=m7}
C {lab_pin.sym} 720 2330 0 0 {name=l246 lab=VSS}
C {capa.sym} 840 2300 0 0 {name=C8 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 840 2270 0 0 {name=l247 lab=m8}
C {lab_pin.sym} 840 2330 0 0 {name=l248 lab=VSS}
C {capa.sym} 960 2300 0 0 {name=C9 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 960 2270 0 0 {name=l249 lab=L2}
C {lab_pin.sym} 960 2330 0 0 {name=l250 lab=VSS}
C {capa.sym} 1080 2300 0 0 {name=C10 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1080 2270 0 0 {name=l251 lab=m10}
C {lab_pin.sym} 1080 2330 0 0 {name=l252 lab=VSS}
C {capa.sym} 1200 2300 0 0 {name=C11 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1200 2270 0 0 {name=l253 lab=m11}
C {lab_pin.sym} 1200 2330 0 0 {name=l254 lab=VSS}
C {capa.sym} 1320 2300 0 0 {name=C12 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1320 2270 0 0 {name=l255 lab=L3}
C {lab_pin.sym} 1320 2330 0 0 {name=l256 lab=VSS}
C {capa.sym} 1440 2300 0 0 {name=C13 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1440 2270 0 0 {name=l257 lab=m13}
C {lab_pin.sym} 1440 2330 0 0 {name=l258 lab=VSS}
C {capa.sym} 1560 2300 0 0 {name=C14 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1560 2270 0 0 {name=l259 lab=m14}
C {lab_pin.sym} 1560 2330 0 0 {name=l260 lab=VSS}
C {capa.sym} 1680 2300 0 0 {name=C15 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1680 2270 0 0 {name=l261 lab=m15}
C {lab_pin.sym} 1680 2330 0 0 {name=l262 lab=VSS}
C {capa.sym} 1800 2300 0 0 {name=C16 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1800 2270 0 0 {name=l263 lab=m16}
C {lab_pin.sym} 1800 2330 0 0 {name=l264 lab=VSS}
C {capa.sym} 1920 2300 0 0 {name=C17 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 1920 2270 0 0 {name=l265 lab=m17}
C {lab_pin.sym} 1920 2330 0 0 {name=l266 lab=VSS}
C {capa.sym} 2040 2300 0 0 {name=C18 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2040 2270 0 0 {name=l267 lab=m18}
C {lab_pin.sym} 2040 2330 0 0 {name=l268 lab=VSS}
C {capa.sym} 2160 2300 0 0 {name=C19 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2160 2270 0 0 {name=l269 lab=L5}
C {lab_pin.sym} 2160 2330 0 0 {name=l270 lab=VSS}
C {capa.sym} 2280 2300 0 0 {name=C20 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2280 2270 0 0 {name=l271 lab=m20}
C {lab_pin.sym} 2280 2330 0 0 {name=l272 lab=VSS}
C {capa.sym} 2400 2300 0 0 {name=C21 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2400 2270 0 0 {name=l273 lab=L6}
C {lab_pin.sym} 2400 2330 0 0 {name=l274 lab=VSS}
C {capa.sym} 2520 2300 0 0 {name=C22 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2520 2270 0 0 {name=l275 lab=m22}
C {lab_pin.sym} 2520 2330 0 0 {name=l276 lab=VSS}
C {capa.sym} 2640 2300 0 0 {name=C23 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2640 2270 0 0 {name=l277 lab=L7}
C {lab_pin.sym} 2640 2330 0 0 {name=l278 lab=VSS}
C {capa.sym} 2760 2300 0 0 {name=C24 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2760 2270 0 0 {name=l279 lab=m24}
C {lab_pin.sym} 2760 2330 0 0 {name=l280 lab=VSS}
C {capa.sym} 2880 2300 0 0 {name=C25 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 2880 2270 0 0 {name=l281 lab=m25}
C {lab_pin.sym} 2880 2330 0 0 {name=l282 lab=VSS}
C {capa.sym} 3000 2300 0 0 {name=C26 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 3000 2270 0 0 {name=l283 lab=m26}
C {lab_pin.sym} 3000 2330 0 0 {name=l284 lab=VSS}
C {capa.sym} 3120 2300 0 0 {name=C27 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 3120 2270 0 0 {name=l285 lab=m27}
C {lab_pin.sym} 3120 2330 0 0 {name=l286 lab=VSS}
C {capa.sym} 3240 2300 0 0 {name=C28 value="\{0.15f*wire*cscale\}" m=1}
C {lab_pin.sym} 3240 2270 0 0 {name=l287 lab=VBN}
C {lab_pin.sym} 3240 2330 0 0 {name=l288 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=VBT}
C {opin.sym} -300 -260 0 0 {name=p2 lab=L1}
C {opin.sym} -300 -240 0 0 {name=p3 lab=L2}
C {opin.sym} -300 -220 0 0 {name=p4 lab=L3}
C {opin.sym} -300 -200 0 0 {name=p5 lab=L5}
C {opin.sym} -300 -180 0 0 {name=p6 lab=L6}
C {opin.sym} -300 -160 0 0 {name=p7 lab=L7}
C {opin.sym} -300 -140 0 0 {name=p8 lab=VBN}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=VSS}
T {28 equal pass-gate resistors, NMOS gate at VDD and PMOS gate at VSS, l=40n nfin=1 for about 3 uA} -300 -600 0 0 0.2 0.2 {}
T {taps 6, 9 and 12 (L1 to L3) sit on the rising buffer's output at a quarter, a half and three quarters of a rising stage} -300 -575 0 0 0.2 0.2 {}
T {taps 19, 21 and 23 (L5 to L7) sit on the falling buffer's output at three quarters, a half and a quarter of a falling stage} -300 -550 0 0 0.2 0.2 {}
T {the taps were placed from held values in conversion trains at -40 and 105 C, within 16 mV at -40 C and 21 mV at 105 C} -300 -525 0 0 0.2 0.2 {}
T {the string settles within about 2 ns of the supply, where a diode string kept its capacitive division for microseconds} -300 -500 0 0 0.2 0.2 {}
