dco frequency over a sequence of band and fine codes at one temperature
.include header.sp
.include cells.sp
.include spice/dco.sp
* codes.sp holds the BAND and FINE sources, one PWL each, stepping at the segment edges.
.include codes.sp

.param temp_c=25 tstop=20n max_step=2p
.temp {temp_c}
.csparam t_stop={tstop}

* SUPPLIES
VDD VDD 0 {vdd}
VLOAD VDDL 0 {vdd}
VENB ENB 0 {vdd}
VEN EN 0 PWL(0 0 100p 0 115p {vdd})

* OSCILLATOR AND BUFFER
XBIAS VDD 0 ENB VBP VBT bias
XDCO VDD 0 VBP EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN dco
XBUF VDD 0 EN OUTP OUTN CLKOUT DIVCLK clkbuf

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
  echo dco_sweep: run stopped at $&t_end
  quit 1
end
wrdata sweep.txt v(clkout)
quit 0
.endc
.end
