dco and buffer impulse sensitivity from charge kicks into inner nodes
.include header.sp
.include cells.sp
.include spice/dco.sp
* probe.sp holds copies of dco and clkbuf with inner nodes brought out as ports,
* and kicks.sp one PWL train of short current pulses for each kicked node.
.include probe.sp
.include kicks.sp

.param band_code=44 fine_code=128
.param temp_c=25 tstop=30n max_step=1p
.temp {temp_c}
.csparam t_stop={tstop}

* SUPPLIES
VDD VDD 0 {vdd}
VLOAD VDDL 0 {vdd}
VENB ENB 0 {vdd}
VEN EN 0 PWL(0 0 100p 0 115p {vdd})

* CODES
VB0 BAND0 0 {vdd*(floor(band_code/1)-2*floor(band_code/2))}
VB1 BAND1 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
VB2 BAND2 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
VB3 BAND3 0 {vdd*(floor(band_code/8)-2*floor(band_code/16))}
VB4 BAND4 0 {vdd*(floor(band_code/16)-2*floor(band_code/32))}
VB5 BAND5 0 {vdd*(floor(band_code/32)-2*floor(band_code/64))}
VF0 FINE0 0 {vdd*(floor(fine_code/1)-2*floor(fine_code/2))}
VF1 FINE1 0 {vdd*(floor(fine_code/2)-2*floor(fine_code/4))}
VF2 FINE2 0 {vdd*(floor(fine_code/4)-2*floor(fine_code/8))}
VF3 FINE3 0 {vdd*(floor(fine_code/8)-2*floor(fine_code/16))}
VF4 FINE4 0 {vdd*(floor(fine_code/16)-2*floor(fine_code/32))}
VF5 FINE5 0 {vdd*(floor(fine_code/32)-2*floor(fine_code/64))}
VF6 FINE6 0 {vdd*(floor(fine_code/64)-2*floor(fine_code/128))}
VF7 FINE7 0 {vdd*(floor(fine_code/128)-2*floor(fine_code/256))}

* OSCILLATOR AND BUFFER
XBIAS VDD 0 ENB VBP VBT bias
XDCO VDD 0 VBP EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN TOP BOT dco_probe
XBUF VDD 0 EN OUTP OUTN CLKOUT DIVCLK XP XN Y1 Y2 Z1 clkbuf_probe

* LOADS
CCLK CLKOUT 0 {20f*cscale}
NLP DIVB DIVCLK VDDL VDDL pmos_lvt l=20n nfin=2 m=1 $ divider input, on its own supply
NLN DIVB DIVCLK 0 0 nmos_lvt l=20n nfin=2 m=1
CDIV DIVB 0 {0.15f*wire*cscale}
NVBT VDDL VBT VDDL VDDL pmos_lvt l=20n nfin=216 m=1 $ converter heads on VBT
CVBT VBT 0 {0.15f*wire*cscale}

.options method=trap minbreak=10f
.tran 1p {tstop} 0 {max_step}

.control
run
let t_end = vecmax(time)
let t_want = 0.999*t_stop
if t_end < t_want
  echo dco_probe_kicks: run stopped at $&t_end
  quit 1
end
wrdata probe_kicks.txt v(outp) v(outn) v(top) v(bot) v(vbp) v(clkout) v(divclk) v(xp) v(xn) v(y1) v(y2) v(z1)
quit 0
.endc
.end
