clkbuf device noise into its inner nodes at one bias point of the cycle
.include header.sp
.include cells.sp
* probe.sp holds a copy of clkbuf with its inner nodes brought out as ports.
.include probe.sp

.param temp_c=25 v_inp=0.35 v_inn=0.35 v_xp=0.35 v_xn=0.35 v_y1=0.35 v_y2=0.35
.param v_z1=0.35 v_clkout=0.35 v_divclk=0.35
.temp {temp_c}

* Each read node is held at the transient's value of one instant through a sense source,
* which reads the noise current that the devices on the node put into it. The tail is
* left free on its own devices. H sources are noiseless.
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VINP INP 0 dc {v_inp} ac 1
VINN INN 0 {v_inn}
VHXP HXP 0 {v_xp}
VHXN HXN 0 {v_xn}
VHY1 HY1 0 {v_y1}
VHY2 HY2 0 {v_y2}
VHZ1 HZ1 0 {v_z1}
VHCLK HCLK 0 {v_clkout}
VHDIV HDIV 0 {v_divclk}
VSXP HXP XP 0
VSXN HXN XN 0
VSY1 HY1 Y1 0
VSY2 HY2 Y2 0
VSZ1 HZ1 Z1 0
VSCLK HCLK CLKOUT 0
VSDIV HDIV DIVCLK 0
HRXP RXP 0 VSXP 1
HRXN RXN 0 VSXN 1
HRY1 RY1 0 VSY1 1
HRY2 RY2 0 VSY2 1
HRZ1 RZ1 0 VSZ1 1
HRCLK RCLK 0 VSCLK 1
HRDIV RDIV 0 VSDIV 1

XBUF VDD 0 EN INP INN CLKOUT DIVCLK XP XN Y1 Y2 Z1 clkbuf_probe

.control
noise v(rxp) VINP dec 4 1k 10g
setplot noise1
wrdata noise_xp.txt onoise_spectrum
noise v(rxn) VINP dec 4 1k 10g
setplot noise3
wrdata noise_xn.txt onoise_spectrum
noise v(ry1) VINP dec 4 1k 10g
setplot noise5
wrdata noise_y1.txt onoise_spectrum
noise v(ry2) VINP dec 4 1k 10g
setplot noise7
wrdata noise_y2.txt onoise_spectrum
noise v(rz1) VINP dec 4 1k 10g
setplot noise9
wrdata noise_z1.txt onoise_spectrum
noise v(rclk) VINP dec 4 1k 10g
setplot noise11
wrdata noise_clkout.txt onoise_spectrum
noise v(rdiv) VINP dec 4 1k 10g
setplot noise13
wrdata noise_divclk.txt onoise_spectrum
quit 0
.endc
.end
