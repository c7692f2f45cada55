tdc free-running ring from the gated start
.include header.sp
.include cells.sp
.include spice/tdc.sp

.param window_ps=500
.param tref=1.5n
.param tfb={tref+window_ps*1p}
.param tend={tfb+0.25n}
.param vbt_start=0.24
.param tmax=2p

* SUPPLY AND BIAS
VDD VDD 0 PWL(0 0 50p {vdd})
XBIAS VDD 0 VDD VBP VBT bias
.ic v(vbt)={vbt_start} v(vbp)={vbt_start} v(xbias.vref)={vbt_start}

* STIMULUS
* One window opened by the converter's own REF path and closed well past the lock range, so the ring runs
* from its gated start as in every conversion.
VENB ENBI 0 PULSE({vdd} 0 0.2n 15p 15p 100n 200n)
VREFB REFI 0 PULSE({vdd} 0 {tref} 15p 15p 2n 4n)
VFBB FBI 0 PULSE({vdd} 0 {tfb} 15p 15p 2n 4n)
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
* The ring nodes are read at the largest step of the conversion trains.
.options method=trap klu minbreak=10f
.tran 2p {tend} 0 {tmax} uic

.control
run
wrdata ring.txt v(x1.n0) v(x1.n1) v(x1.n2) v(x1.n3) v(x1.n4) v(x1.n5) v(x1.n6) v(x1.n7) v(x1.n8) v(x1.n9) v(x1.n10) v(x1.n11) v(x1.n12) v(x1.s) v(x1.sb) v(x1.hr) v(x1.hf)
.endc
.end
