.subckt mmd VDD VSS CLKIN P0 P1 P2 P3 FB

* FB period k holds exactly 16 + P CLKIN cycles, where P is the value loaded at
* the FB rising edge that opens period k. Cell 0 reads PQ0 one or two CLKIN cycles
* before the closing FB edge and cell 3 reads PQ3 at least four cycles after the
* opening one, so no cell reads the register while it loads.

* P REGISTER
* Latches open while FB is high, which is the first CLKIN cycle of a period. The
* logic holds P for 2 ns either side of that pulse and no cell reads PQ during it,
* so a latch loads the same value as a flip-flop at half the devices.
XP0 P0 FB FBN PQ0 VDD VSS mmd_latch
XP1 P1 FB FBN PQ1 VDD VSS mmd_latch
XP2 P2 FB FBN PQ2 VDD VSS mmd_latch
XP3 P3 FB FBN PQ3 VDD VSS mmd_latch

* 2/3 CHAIN
* The last cell swallows once in every output period, so its MI is tied high.
XC0 CLKIN PQ0 MO1 CK1 MO0 VDD VSS div23
XC1 CK1 PQ1 MO2 CK2 MO1 VDD VSS div23
XC2 CK2 PQ2 MO3 CK3 MO2 VDD VSS div23
XC3 CK3 PQ3 VDD CK4 MO3 VDD VSS div23

* FB RETIMING
* MO0 marks the last CLKIN cycle of a period. Sampling it on CLKIN puts the FB
* rising edge on the first cycle of the next period, one flop delay after CLKIN.
XS CLKIN MO0 FB FBN VDD VSS mmd_sync

* WIRE
CW1 FBN VSS {0.15f*wire*cscale}
CW2 PQ0 VSS {0.15f*wire*cscale}
CW3 PQ1 VSS {0.15f*wire*cscale}
CW4 PQ2 VSS {0.15f*wire*cscale}
CW5 PQ3 VSS {0.15f*wire*cscale}
CW6 CK1 VSS {0.15f*wire*cscale}
CW7 CK2 VSS {0.15f*wire*cscale}
CW8 CK3 VSS {0.15f*wire*cscale}
CW9 CK4 VSS {0.15f*wire*cscale}
CW10 MO0 VSS {0.15f*wire*cscale}
CW11 MO1 VSS {0.15f*wire*cscale}
CW12 MO2 VSS {0.15f*wire*cscale}
CW13 MO3 VSS {0.15f*wire*cscale}

.ends
