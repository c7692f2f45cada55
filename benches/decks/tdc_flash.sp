tdc flash levels and sampler offsets at each ring node
.include header.sp
.include cells.sp
.include flash.sp
.include flash_stimulus.sp

.param vbt_start=0.24
.param tend=20n

* SUPPLY AND BIAS
VDD VDD 0 PWL(0 0 50p {vdd})
XBIAS VDD 0 VDD VBP VBT bias
.ic v(vbt)={vbt_start} v(vbp)={vbt_start} v(xbias.vref)={vbt_start}

* CONTROLS
* flash_stimulus.sp drives the ring nodes N0 to N12 and SBN. G7 and G8 stand as in readout.
VG7 G7 0 {vdd}
VG8 G8 0 0

* FLASH PATH
X1 VDD 0 VBT N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 SBN G7 G8 tdc_flash

* NUMERICS
* A DC sweep of this cut fell back to a transient operating point at every step, so the levels come from
* slow ramps up and back down instead.
.options method=trap klu minbreak=10f
.tran 2p {tend} 0 5p uic

.control
run
wrdata flash.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(x1.db0) v(x1.db1) v(x1.db2) v(x1.db3) v(x1.db4) v(x1.db5) v(x1.db6) v(x1.db7) v(x1.db8) v(x1.db9) v(x1.db10) v(x1.db11) v(x1.db12) v(x1.f1b) v(x1.f2b) v(x1.f3b) v(x1.s) v(x1.xs0_h) v(x1.xs1_h) v(x1.xs2_h) v(x1.xs3_h) v(x1.xs4_h) v(x1.xs5_h) v(x1.xs6_h) v(x1.xs7_h) v(x1.xs8_h) v(x1.xs9_h) v(x1.xs10_h) v(x1.xs11_h) v(x1.xs12_h)
.endc
.end
