.subckt mmd VDD VSS CLKIN P0 P1 P2 P3 FB FBCNT0 FBCNT1 FBCNT2 FBCNT3 FBCNT4 FBCNT5 FBCNT6 FBCNT7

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

* GRAY COUNTER
* Ripple of falling-edge toggle stages, so the first stage takes FBN. The master
* of stage i+1 holds Gray bit i (B(i) xor B(i+1)) and changes once, on the rise
* of B(i). Bit 7 is the binary MSB itself. The G output of stage 0 is unused.
XG0 FBN FB B0 BN0 G0 VDD VSS mmd_tff
XG1 B0 BN0 B1 BN1 FBCNT0 VDD VSS mmd_tff
XG2 B1 BN1 B2 BN2 FBCNT1 VDD VSS mmd_tff
XG3 B2 BN2 B3 BN3 FBCNT2 VDD VSS mmd_tff
XG4 B3 BN3 B4 BN4 FBCNT3 VDD VSS mmd_tff
XG5 B4 BN4 B5 BN5 FBCNT4 VDD VSS mmd_tff
XG6 B5 BN5 B6 BN6 FBCNT5 VDD VSS mmd_tff
XG7 B6 BN6 FBCNT7 BN7 FBCNT6 VDD VSS mmd_tff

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
CW14 G0 VSS {0.15f*wire*cscale}
CW15 B0 VSS {0.15f*wire*cscale}
CW16 B1 VSS {0.15f*wire*cscale}
CW17 B2 VSS {0.15f*wire*cscale}
CW18 B3 VSS {0.15f*wire*cscale}
CW19 B4 VSS {0.15f*wire*cscale}
CW20 B5 VSS {0.15f*wire*cscale}
CW21 B6 VSS {0.15f*wire*cscale}
CW22 BN0 VSS {0.15f*wire*cscale}
CW23 BN1 VSS {0.15f*wire*cscale}
CW24 BN2 VSS {0.15f*wire*cscale}
CW25 BN3 VSS {0.15f*wire*cscale}
CW26 BN4 VSS {0.15f*wire*cscale}
CW27 BN5 VSS {0.15f*wire*cscale}
CW28 BN6 VSS {0.15f*wire*cscale}
CW29 BN7 VSS {0.15f*wire*cscale}

.ends
