dco head and foot device noise at one bias point of the cycle
.include header.sp
.include cells.sp
* supply.sp holds the head and the foot of spice/dco.sp, each alone in a subcircuit.
.include supply.sp

.param temp_c=25 v_vbp=0.5 v_top=0.6 v_bot=0.05
.temp {temp_c}

* Each device sits between held nodes, and a sense source reads the noise current that it
* puts into TOP or BOT. The AC input on VBP gives the head's transconductance as well.
VDD VDD 0 {vdd}
VBIAS VBP 0 dc {v_vbp} ac 1
VEN EN 0 dc {vdd} ac 1
VHOLDT HOLDT 0 {v_top}
VHOLDB HOLDB 0 {v_bot}
VSENSET HOLDT TOP 0
VSENSEB HOLDB BOT 0
HREADT READT 0 VSENSET 1
HREADB READB 0 VSENSEB 1
XHEAD VDD VBP TOP dco_head
XFOOT 0 EN BOT dco_foot

.control
noise v(readt) VBIAS dec 4 1k 10g
setplot noise1
wrdata head_noise.txt onoise_spectrum inoise_spectrum
noise v(readb) VEN dec 4 1k 10g
setplot noise3
wrdata foot_noise.txt onoise_spectrum
quit 0
.endc
.end
