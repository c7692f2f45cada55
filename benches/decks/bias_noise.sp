bias cell noise on VBP with its filter and the dco head as load
.include header.sp
.include cells.sp
.include supply.sp

.param temp_c=25 v_top=0.6
.temp {temp_c}

VDD VDD 0 dc {vdd} ac 1
VLOAD VDDL 0 {vdd}
VENB ENB 0 {vdd}
VTOP TOP 0 {v_top}

XBIAS VDD 0 ENB VBP VBT bias
XHEAD VDD VBP TOP dco_head

* LOADS
NVBT VDDL VBT VDDL VDDL pmos_lvt l=20n nfin=216 m=1 $ converter heads on VBT
CVBT VBT 0 {0.15f*wire*cscale}

.control
noise v(vbp) VDD dec 4 1k 10g
setplot noise1
wrdata bias_noise.txt onoise_spectrum
quit 0
.endc
.end
