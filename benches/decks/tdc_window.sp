tdc window conversion
.include header.sp
.include cells.sp
.include spice/tdc.sp

.param window_ps=300
.param mode=0
.param tref=1.5n
.param tfb={tref+window_ps*1p}
.param tend={max(tref,tfb)+2.5n+mode*4n}
.param vbt_start=0.24

* SUPPLY AND BIAS
* The supply ramps over 50 ps. The bias is enabled throughout, as in the start-up
* sequence, and VBT starts at its operating point (vbt_start), because its 1 pF filter takes about 10 ns from zero.
VDD VDD 0 PWL(0 0 50p {vdd})
XBIAS VDD 0 VDD VBP VBT bias
.ic v(vbt)={vbt_start} v(vbp)={vbt_start} v(xbias.vref)={vbt_start}

* STIMULUS
* Each PULSE source drives the block through an inverter of kit devices, so the sources are active low.
VENB ENBI 0 PULSE({vdd} 0 0.2n 15p 15p 100n 200n)
VREFB REFI 0 PULSE({vdd} 0 {tref} 15p 15p 2n 4n)
VFBB FBI 0 PULSE({vdd} 0 {tfb} 15p 15p 2n 4n)
VMODE MODE 0 {mode*vdd}
NENP EN ENBI VDD VDD pmos_lvt l=20n nfin=2
NENN EN ENBI 0 0 nmos_lvt l=20n nfin=2
NREFP REF REFI VDD VDD pmos_lvt l=20n nfin=2
NREFN REF REFI 0 0 nmos_lvt l=20n nfin=2
NFBP FB FBI VDD VDD pmos_lvt l=20n nfin=2
NFBN FB FBI 0 0 nmos_lvt l=20n nfin=2
CEN EN 0 {0.15f*wire*cscale}
CREF REF 0 {0.15f*wire*cscale}
CFB FB 0 {0.15f*wire*cscale}

* CONVERTER
X1 VDD 0 VBT EN MODE REF FB SIGN OVF CNT0 CNT1 CNT2 CNT3 CNT4
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 FL0 FL1 FL2 tdc

* OUTPUT LOAD
* Every output drives a kit inverter, as it drives the logic's input.
XLSIGN 0 VDD SIGN LSIGN INVxp33_ASAP7_75t_L
XLOVF 0 VDD OVF LOVF INVxp33_ASAP7_75t_L
XLCNT0 0 VDD CNT0 LCNT0 INVxp33_ASAP7_75t_L
XLCNT1 0 VDD CNT1 LCNT1 INVxp33_ASAP7_75t_L
XLCNT2 0 VDD CNT2 LCNT2 INVxp33_ASAP7_75t_L
XLCNT3 0 VDD CNT3 LCNT3 INVxp33_ASAP7_75t_L
XLCNT4 0 VDD CNT4 LCNT4 INVxp33_ASAP7_75t_L
XLPH0 0 VDD PH0 LPH0 INVxp33_ASAP7_75t_L
XLPH1 0 VDD PH1 LPH1 INVxp33_ASAP7_75t_L
XLPH2 0 VDD PH2 LPH2 INVxp33_ASAP7_75t_L
XLPH3 0 VDD PH3 LPH3 INVxp33_ASAP7_75t_L
XLPH4 0 VDD PH4 LPH4 INVxp33_ASAP7_75t_L
XLPH5 0 VDD PH5 LPH5 INVxp33_ASAP7_75t_L
XLPH6 0 VDD PH6 LPH6 INVxp33_ASAP7_75t_L
XLPH7 0 VDD PH7 LPH7 INVxp33_ASAP7_75t_L
XLPH8 0 VDD PH8 LPH8 INVxp33_ASAP7_75t_L
XLPH9 0 VDD PH9 LPH9 INVxp33_ASAP7_75t_L
XLPH10 0 VDD PH10 LPH10 INVxp33_ASAP7_75t_L
XLPH11 0 VDD PH11 LPH11 INVxp33_ASAP7_75t_L
XLPH12 0 VDD PH12 LPH12 INVxp33_ASAP7_75t_L
XLFL0 0 VDD FL0 LFL0 INVxp33_ASAP7_75t_L
XLFL1 0 VDD FL1 LFL1 INVxp33_ASAP7_75t_L
XLFL2 0 VDD FL2 LFL2 INVxp33_ASAP7_75t_L

.options method=trap klu
.tran 2p {tend} uic

.control
run
let tread = time[length(time)-1] - 5p
meas tran vsupply avg v(vdd) from=0.5n to=$&tread
let half = vsupply/2

* OUTPUT BITS
meas tran b_sign find v(sign) at=$&tread
meas tran b_ovf find v(ovf) at=$&tread
meas tran b_cnt0 find v(cnt0) at=$&tread
meas tran b_cnt1 find v(cnt1) at=$&tread
meas tran b_cnt2 find v(cnt2) at=$&tread
meas tran b_cnt3 find v(cnt3) at=$&tread
meas tran b_cnt4 find v(cnt4) at=$&tread
meas tran b_ph0 find v(ph0) at=$&tread
meas tran b_ph1 find v(ph1) at=$&tread
meas tran b_ph2 find v(ph2) at=$&tread
meas tran b_ph3 find v(ph3) at=$&tread
meas tran b_ph4 find v(ph4) at=$&tread
meas tran b_ph5 find v(ph5) at=$&tread
meas tran b_ph6 find v(ph6) at=$&tread
meas tran b_ph7 find v(ph7) at=$&tread
meas tran b_ph8 find v(ph8) at=$&tread
meas tran b_ph9 find v(ph9) at=$&tread
meas tran b_ph10 find v(ph10) at=$&tread
meas tran b_ph11 find v(ph11) at=$&tread
meas tran b_ph12 find v(ph12) at=$&tread
meas tran b_fl0 find v(fl0) at=$&tread
meas tran b_fl1 find v(fl1) at=$&tread
meas tran b_fl2 find v(fl2) at=$&tread
let out_sign = b_sign gt half
let out_ovf = b_ovf gt half
let out_cnt = 1*(b_cnt0 gt half) + 2*(b_cnt1 gt half) + 4*(b_cnt2 gt half) + 8*(b_cnt3 gt half) + 16*(b_cnt4 gt half)
let out_ph = 1*(b_ph0 gt half) + 2*(b_ph1 gt half) + 4*(b_ph2 gt half) + 8*(b_ph3 gt half) + 16*(b_ph4 gt half) + 32*(b_ph5 gt half) + 64*(b_ph6 gt half) + 128*(b_ph7 gt half) + 256*(b_ph8 gt half) + 512*(b_ph9 gt half) + 1024*(b_ph10 gt half) + 2048*(b_ph11 gt half) + 4096*(b_ph12 gt half)
let out_fl = 1*(b_fl0 gt half) + 2*(b_fl1 gt half) + 4*(b_fl2 gt half)

* STAGE DELAY
* The front runs on to node 12 even after a short window closes, so the first half period is always there.
meas tran topen when v(x1.w)=$&half rise=1 td=0.5n
meas tran t0 when v(x1.n0)=$&half cross=1 td=$&topen
meas tran t12 when v(x1.n12)=$&half cross=1 td=$&topen
meas tran tclose when v(x1.w)=$&half fall=1 td=$&topen
let stage = (t12 - t0)/12
let halves = floor((tclose - t0)/(13*stage))
if halves ge 3
  meas tran tn when v(x1.n0)=$&half cross=$&halves td=$&topen
  let stage = (tn - t0)/(13*(halves - 1))
end

* READOUT AND SUPPLY
meas tran tvalid when v(x1.captb)=$&half rise=1 td=$&tclose
meas tran idd avg i(vdd) from=0.5n to=$&tread
let stage_ps = stage*1e12
let valid_ps = (tvalid - tclose)*1e12
let idd_ua = -idd*1e6

echo sign = $&out_sign
echo ovf = $&out_ovf
echo cnt = $&out_cnt
echo ph = $&out_ph
echo fl = $&out_fl
echo stage_ps = $&stage_ps
echo valid_ps = $&valid_ps
echo idd_ua = $&idd_ua
.endc
.end
