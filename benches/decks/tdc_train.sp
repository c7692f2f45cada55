tdc conversion train
.include header.sp
.include cells.sp
.include spice/tdc.sp
.include stimulus.sp

.param tend=10n
.param tmax=2p

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD VBP VBT bias

* STIMULUS
* stimulus.sp holds the active-low sources ENBI, REFI and FBI, each driving the block through an inverter, and the
* initial conditions of every node from the idle converter (idle_state in adpll/tdc_runs.py).
VMODE MODE 0 0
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

* NUMERICS
* The largest step stays at 2 ps. At 4 ps a seed's train read 5 of its 20 windows one fine LSB short of the 2 ps run,
* and at 5 and 10 ps the bias block's VREF failed to converge after a window closed.
* Breakpoints closer than 10 fs are merged. With the default the step collapsed to 2.5e-24 s on a REF edge.
.options method=trap klu minbreak=10f
.tran 2p {tend} 0 {tmax} uic

.control
run
wrdata outputs.txt v(sign) v(ovf) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(fl0) v(fl1) v(fl2)
.endc
.end
