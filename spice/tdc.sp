.subckt tdc VDD VSS VBP EN MODE REF FB SIGN OVF CNT0 CNT1 CNT2 CNT3 CNT4
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 FL0 FL1 FL2

* MODE AND ENABLE
XENB EN ENB VDD VSS tdc_inv
XMODEB MODE MODEB VDD VSS tdc_inv
XCKFB MODE REF MODEB FB CKFB VDD VSS tdc_aoi22
XCKF CKFB CKF VDD VSS tdc_inv
* In MODE high the closing flop arms only after REF has opened the window.
XQUAL MODEB QR QUALF VDD VSS tdc_nor2

* WINDOW
XER REF VSS CAP RSTB QR QRB VDD VSS tdc_edge
XEF CKF QUALF CAP RSTB QF QFB VDD VSS tdc_edge
XARB QR QF ARR ARF VDD VSS tdc_arbiter
XWIN QR QF QRB QFB W VDD VSS tdc_aoi22
XCLS QR QF CLOSEDB VDD VSS tdc_nand2

* SAMPLE CLOCK
* The samplers also track while reset or disabled, so node 12 never gives the counter a false edge when a window opens.
XSB W RSTC SB VDD VSS tdc_nor2
XS SB S VDD VSS tdc_drv

* RING GATE
* Four 40n inverters keep the ring running until the samplers have closed.
XG1 W G1 VDD VSS tdc_dly
XG2 G1 G2 VDD VSS tdc_dly
XG3 G2 G3 VDD VSS tdc_dly
XG4 G3 WR VDD VSS tdc_dly

* RING
XR0 WR N12 VBP N0 VDD VSS tdc_ring_nand
XR1 N0 VBP N1 VDD VSS tdc_ring_inv
XR2 N1 VBP N2 VDD VSS tdc_ring_inv
XR3 N2 VBP N3 VDD VSS tdc_ring_inv
XR4 N3 VBP N4 VDD VSS tdc_ring_inv
XR5 N4 VBP N5 VDD VSS tdc_ring_inv
XR6 N5 VBP N6 VDD VSS tdc_ring_inv
XR7 N6 VBP N7 VDD VSS tdc_ring_inv
XR8 N7 VBP N8 VDD VSS tdc_ring_inv
XR9 N8 VBP N9 VDD VSS tdc_ring_inv
XR10 N9 VBP N10 VDD VSS tdc_ring_inv
XR11 N10 VBP N11 VDD VSS tdc_ring_inv
XR12 N11 VBP N12 VDD VSS tdc_ring_inv

* SAMPLERS AND SELECTOR
XS0 N0 S SB DB12 DB0 BUS VDD VSS tdc_sampler
XS1 N1 S SB DB0 DB1 BUS VDD VSS tdc_sampler
XS2 N2 S SB DB1 DB2 BUS VDD VSS tdc_sampler
XS3 N3 S SB DB2 DB3 BUS VDD VSS tdc_sampler
XS4 N4 S SB DB3 DB4 BUS VDD VSS tdc_sampler
XS5 N5 S SB DB4 DB5 BUS VDD VSS tdc_sampler
XS6 N6 S SB DB5 DB6 BUS VDD VSS tdc_sampler
XS7 N7 S SB DB6 DB7 BUS VDD VSS tdc_sampler
XS8 N8 S SB DB7 DB8 BUS VDD VSS tdc_sampler
XS9 N9 S SB DB8 DB9 BUS VDD VSS tdc_sampler
XS10 N10 S SB DB9 DB10 BUS VDD VSS tdc_sampler
XS11 N11 S SB DB10 DB11 BUS VDD VSS tdc_sampler
XS12 N12 S SB DB11 DB12 BUS VDD VSS tdc_sampler
CBUS BUS VSS {0.15f*wire*cscale}
* BUS is held at the PH threshold while the samplers track.
XMID S SB BUS VDD VSS tdc_midref
* The counter and PH12 take node 12 from the same digitizer, so they agree on the last period.
XCK12 DB12 CK12 VDD VSS tdc_inv

* COUNTER
* Q is the inverted count bit, and the sixth stage marks 32 periods.
XC0 CK12 RSTC Q0 VDD VSS tdc_count
XC1 Q0 RSTC Q1 VDD VSS tdc_count
XC2 Q1 RSTC Q2 VDD VSS tdc_count
XC3 Q2 RSTC Q3 VDD VSS tdc_count
XC4 Q3 RSTC Q4 VDD VSS tdc_count
XC5 Q4 RSTC Q5 VDD VSS tdc_count

* CAP AND OVERFLOW
* Count 7 is 182 stages, about 2 ns, and closes a loop-mode window.
XCAP Q0 Q1 Q2 MODE CAP VDD VSS tdc_nor4
XB5 Q5 B5 VDD VSS tdc_inv
XOVF CAP B5 OVFN VDD VSS tdc_nor2

* COMPARATORS
XLAD VBP R1 R2 R3 VBN VDD VSS tdc_ladder
XK1 BUS R1 VBP F1B VDD VSS tdc_cmp_p
XK2 BUS R2 VBN F2B VDD VSS tdc_cmp_n
XK3 BUS R3 VBN F3B VDD VSS tdc_cmp_n

* READOUT TIMING
XTIM CLOSEDB VBP TM VDD VSS tdc_timer
XT1B TM T1B VDD VSS tdc_inv
XT1 T1B T1 VDD VSS tdc_inv
XD1 T1 D1 VDD VSS tdc_dly
XD2 D1 D2 VDD VSS tdc_dly
XD3 D2 T2B VDD VSS tdc_dly
XCPN T1 T2B CAPTN VDD VSS tdc_nand2
XCPT CAPTN CAPT VDD VSS tdc_drv
XCPB CAPT CAPTB VDD VSS tdc_drv
* Reset follows the end of the capture pulse by three more delays.
XD4 T2B D4 VDD VSS tdc_dly
XD5 D4 D5 VDD VSS tdc_dly
XD6 D5 RST VDD VSS tdc_dly
XRSTB RST ENB RSTB VDD VSS tdc_nor2
XRSTC RSTB RSTC VDD VSS tdc_inv

* OUTPUT REGISTER
XOSIGN ARF CAPT CAPTB SIGN VDD VSS tdc_latch
XOOVF OVFN CAPT CAPTB OVF VDD VSS tdc_latch
XOCNT0 Q0 CAPT CAPTB CNT0 VDD VSS tdc_latch
XOCNT1 Q1 CAPT CAPTB CNT1 VDD VSS tdc_latch
XOCNT2 Q2 CAPT CAPTB CNT2 VDD VSS tdc_latch
XOCNT3 Q3 CAPT CAPTB CNT3 VDD VSS tdc_latch
XOCNT4 Q4 CAPT CAPTB CNT4 VDD VSS tdc_latch
XOPH0 DB0 CAPT CAPTB PH0 VDD VSS tdc_latch
XOPH1 DB1 CAPT CAPTB PH1 VDD VSS tdc_latch
XOPH2 DB2 CAPT CAPTB PH2 VDD VSS tdc_latch
XOPH3 DB3 CAPT CAPTB PH3 VDD VSS tdc_latch
XOPH4 DB4 CAPT CAPTB PH4 VDD VSS tdc_latch
XOPH5 DB5 CAPT CAPTB PH5 VDD VSS tdc_latch
XOPH6 DB6 CAPT CAPTB PH6 VDD VSS tdc_latch
XOPH7 DB7 CAPT CAPTB PH7 VDD VSS tdc_latch
XOPH8 DB8 CAPT CAPTB PH8 VDD VSS tdc_latch
XOPH9 DB9 CAPT CAPTB PH9 VDD VSS tdc_latch
XOPH10 DB10 CAPT CAPTB PH10 VDD VSS tdc_latch
XOPH11 DB11 CAPT CAPTB PH11 VDD VSS tdc_latch
XOPH12 DB12 CAPT CAPTB PH12 VDD VSS tdc_latch
XOFL0 F1B CAPT CAPTB FL0 VDD VSS tdc_latch
XOFL1 F2B CAPT CAPTB FL1 VDD VSS tdc_latch
XOFL2 F3B CAPT CAPTB FL2 VDD VSS tdc_latch
.ends
