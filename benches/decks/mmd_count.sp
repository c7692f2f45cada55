mmd count of CLKIN cycles in each FB period against the loaded P
.include header.sp
.include cells.sp
.include spice/mmd.sp

.param fclk=5.55g
.param tstop={500/fclk}
.param pdelay=1n
* Every P from 0 to 15 once, each after a large jump, and two repeats.
.param s0=0 s1=15 s2=15 s3=1 s4=14 s5=2 s6=13 s7=3 s8=12 s9=4 s10=11 s11=5
.param s12=10 s13=6 s14=9 s15=7 s16=8 s17=8
.func bit(x,n) {floor(x/pow(2,n)) - 2*floor(x/pow(2,n+1))}
.csparam vhalf={vdd/2} tclk={1/fclk} t_stop={tstop}

* SUPPLIES
VDD VDD 0 {vdd}
VDIV VDDM 0 {vdd} $ divider only

* CLKIN DRIVER
VCK CKS 0 PULSE(0 {vdd} 50p 15p 15p {0.5/fclk-15p} {1/fclk})
ND1 CKM CKS VDD VDD pmos_lvt l=20n nfin=2 m=1
ND2 CKM CKS 0 0 nmos_lvt l=20n nfin=2 m=1
ND3 CLKIN CKM VDD VDD pmos_lvt l=20n nfin=4 m=1
ND4 CLKIN CKM 0 0 nmos_lvt l=20n nfin=4 m=1

* DIVIDER
XMMD VDDM 0 CLKIN P0 P1 P2 P3 FB mmd
CFB FB 0 {4f*cscale} $ converter input and one kit cell

* P SEQUENCE
* A one-hot ring of XSPICE flops steps pdelay after each FB rising edge and
* selects entry sK of the sequence, which the divider loads at the next FB edge.
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model ring_one d_dff(ic=1 clk_delay={pdelay} rise_delay=1p fall_delay=1p)
.model ring_zero d_dff(ic=0 clk_delay={pdelay} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
AFB [FB] [FBD] to_logic
AR0 R17 FBD NULL NULL R0 NULL ring_one
AR1 R0 FBD NULL NULL R1 NULL ring_zero
AR2 R1 FBD NULL NULL R2 NULL ring_zero
AR3 R2 FBD NULL NULL R3 NULL ring_zero
AR4 R3 FBD NULL NULL R4 NULL ring_zero
AR5 R4 FBD NULL NULL R5 NULL ring_zero
AR6 R5 FBD NULL NULL R6 NULL ring_zero
AR7 R6 FBD NULL NULL R7 NULL ring_zero
AR8 R7 FBD NULL NULL R8 NULL ring_zero
AR9 R8 FBD NULL NULL R9 NULL ring_zero
AR10 R9 FBD NULL NULL R10 NULL ring_zero
AR11 R10 FBD NULL NULL R11 NULL ring_zero
AR12 R11 FBD NULL NULL R12 NULL ring_zero
AR13 R12 FBD NULL NULL R13 NULL ring_zero
AR14 R13 FBD NULL NULL R14 NULL ring_zero
AR15 R14 FBD NULL NULL R15 NULL ring_zero
AR16 R15 FBD NULL NULL R16 NULL ring_zero
AR17 R16 FBD NULL NULL R17 NULL ring_zero
ARA [R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17] [A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17] to_analog
BP0 PS0 0 V = {vdd}*(v(A0)*bit(s0,0) + v(A1)*bit(s1,0) + v(A2)*bit(s2,0) + v(A3)*bit(s3,0) +
+ v(A4)*bit(s4,0) + v(A5)*bit(s5,0) + v(A6)*bit(s6,0) + v(A7)*bit(s7,0) +
+ v(A8)*bit(s8,0) + v(A9)*bit(s9,0) + v(A10)*bit(s10,0) + v(A11)*bit(s11,0) +
+ v(A12)*bit(s12,0) + v(A13)*bit(s13,0) + v(A14)*bit(s14,0) + v(A15)*bit(s15,0) +
+ v(A16)*bit(s16,0) + v(A17)*bit(s17,0))
BP1 PS1 0 V = {vdd}*(v(A0)*bit(s0,1) + v(A1)*bit(s1,1) + v(A2)*bit(s2,1) + v(A3)*bit(s3,1) +
+ v(A4)*bit(s4,1) + v(A5)*bit(s5,1) + v(A6)*bit(s6,1) + v(A7)*bit(s7,1) +
+ v(A8)*bit(s8,1) + v(A9)*bit(s9,1) + v(A10)*bit(s10,1) + v(A11)*bit(s11,1) +
+ v(A12)*bit(s12,1) + v(A13)*bit(s13,1) + v(A14)*bit(s14,1) + v(A15)*bit(s15,1) +
+ v(A16)*bit(s16,1) + v(A17)*bit(s17,1))
BP2 PS2 0 V = {vdd}*(v(A0)*bit(s0,2) + v(A1)*bit(s1,2) + v(A2)*bit(s2,2) + v(A3)*bit(s3,2) +
+ v(A4)*bit(s4,2) + v(A5)*bit(s5,2) + v(A6)*bit(s6,2) + v(A7)*bit(s7,2) +
+ v(A8)*bit(s8,2) + v(A9)*bit(s9,2) + v(A10)*bit(s10,2) + v(A11)*bit(s11,2) +
+ v(A12)*bit(s12,2) + v(A13)*bit(s13,2) + v(A14)*bit(s14,2) + v(A15)*bit(s15,2) +
+ v(A16)*bit(s16,2) + v(A17)*bit(s17,2))
BP3 PS3 0 V = {vdd}*(v(A0)*bit(s0,3) + v(A1)*bit(s1,3) + v(A2)*bit(s2,3) + v(A3)*bit(s3,3) +
+ v(A4)*bit(s4,3) + v(A5)*bit(s5,3) + v(A6)*bit(s6,3) + v(A7)*bit(s7,3) +
+ v(A8)*bit(s8,3) + v(A9)*bit(s9,3) + v(A10)*bit(s10,3) + v(A11)*bit(s11,3) +
+ v(A12)*bit(s12,3) + v(A13)*bit(s13,3) + v(A14)*bit(s14,3) + v(A15)*bit(s15,3) +
+ v(A16)*bit(s16,3) + v(A17)*bit(s17,3))

* P BUFFERS
NB01 PM0 PS0 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB02 PM0 PS0 0 0 nmos_lvt l=20n nfin=2 m=1
NB03 P0 PM0 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB04 P0 PM0 0 0 nmos_lvt l=20n nfin=2 m=1
NB11 PM1 PS1 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB12 PM1 PS1 0 0 nmos_lvt l=20n nfin=2 m=1
NB13 P1 PM1 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB14 P1 PM1 0 0 nmos_lvt l=20n nfin=2 m=1
NB21 PM2 PS2 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB22 PM2 PS2 0 0 nmos_lvt l=20n nfin=2 m=1
NB23 P2 PM2 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB24 P2 PM2 0 0 nmos_lvt l=20n nfin=2 m=1
NB31 PM3 PS3 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB32 PM3 PS3 0 0 nmos_lvt l=20n nfin=2 m=1
NB33 P3 PM3 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB34 P3 PM3 0 0 nmos_lvt l=20n nfin=2 m=1

* The divider has no reset and no DC solution of its own, so the run starts from
* zero volts on every node instead of an operating point. The step follows fclk,
* and minbreak keeps it from collapsing on the PULSE corners at some fclk values.
.options method=trap minbreak=10f
.tran {1/(90*fclk)} {tstop} uic

.control
run
let t_end = vecmax(time)
if t_end < 0.999*t_stop
  echo mmd_count: run stopped at $&t_end
  quit 1
end

* FB EDGES
let t_last = -1
meas tran t_last when v(fb)=$&vhalf rise=last
if t_last < 0
  echo mmd_count: FB never toggles
  quit 1
end
let tfb = vector(64)
let nfb = 0
let t_edge = 0
while t_edge < t_last
  let t_edge = t_last
  let k = nfb + 1
  meas tran t_edge when v(fb)=$&vhalf rise=$&k
  let tfb[$&nfb] = t_edge
  let nfb = k
  if nfb >= 64
    break
  end
end
if nfb < 4
  echo mmd_count: FB toggles only $&nfb times
  quit 1
end

* PERIOD CHECK
* The first FB edge leaves an arbitrary start-up state, so its period is skipped.
let count_errors = 0
let seen = vector(16)*0
let periods = 0
let fb_period_ps = -1
let k = 1
let last = nfb - 1
while k < last
  let t_open = tfb[$&k]
  let next = k + 1
  let t_close = tfb[$&next]
  let cycles = floor((t_close - t_open)/tclk + 0.5)

  let p_loaded = 0
  let weight = 1
  let i = 0
  while i < 4
    let level = -1
    meas tran level find v(p$&i) at=$&t_open
    let p_loaded = p_loaded + weight*floor(level/(2*vhalf) + 0.5)
    let weight = 2*weight
    let i = i + 1
  end
  let seen[$&p_loaded] = 1
  if cycles <> 16 + p_loaded
    let count_errors = count_errors + 1
    echo mmd_count: period $&k has $&cycles cycles with P = $&p_loaded
  end
  if fb_period_ps < 0
    if p_loaded = 6
      let fb_period_ps = 1e12*(t_close - t_open)
    end
  end

  let periods = periods + 1
  let k = k + 1
end
if periods < 8
  echo mmd_count: only $&periods FB periods
  quit 1
end

* DELAY AND SUPPLY
let t_from = tfb[1] - 0.9*tclk
let t_to = tfb[$&last]
let delay = -1
meas tran delay trig v(clkin) val=$&vhalf rise=1 td=$&t_from targ v(fb) val=$&vhalf rise=1 td=$&t_from
let i_avg = 0
meas tran i_avg avg i(vdiv) from=$&t_from to=$&t_to
let clkin_to_fb_ps = 1e12*delay
let supply_ua = -1e6*i_avg

let moduli_seen = 16*mean(seen)
echo fb_periods = $&periods
echo moduli_seen = $&moduli_seen
echo count_errors = $&count_errors
echo fb_period_ps = $&fb_period_ps
echo clkin_to_fb_ps = $&clkin_to_fb_ps
echo supply_ua = $&supply_ua
quit 0
.endc
.end
