.subckt tdc VDD VSS VBT EN MODE REF FB SIGN OVF CNT0 CNT1 CNT2 CNT3 CNT4
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 FL0 FL1 FL2

* MODE AND ENABLE
XENB EN ENB VDD VSS tdc_inv
XMODEB MODE MODEB VDD VSS tdc_inv
* REF takes a multiplexer of its own, so it meets the same gates and loads as FB.
XCKRB VSS FB VDD REF CKRB VDD VSS tdc_aoi22
XCKR CKRB CKR VDD VSS tdc_inv
XCKFB MODE REF MODEB FB CKFB VDD VSS tdc_aoi22
XCKF CKFB CKF VDD VSS tdc_inv
* In MODE high the closing flop arms only after REF has opened the window.
XQUAL MODEB QR QUALF VDD VSS tdc_nor2
* XQUALD only loads QF as XQUAL loads QR.
XQUALD MODEB QF QUALD VDD VSS tdc_nor2

* WINDOW
XER CKR VSS CAP RSTB QR QRB VDD VSS tdc_edge
XEF CKF QUALF CAP RSTB QF QFB VDD VSS tdc_edge
XARB QR QF ARR ARF VDD VSS tdc_arbiter
* OPENB falls on the first edge and CLOSEDB on the second, each through gates that treat QR and QF alike.
XOPN QR QF OPENB VDD VSS tdc_nor2
XCLS QR QF CLOSEDB VDD VSS tdc_nand2s
XCLD CLOSEDB CLOSED VDD VSS tdc_inv
XWIN OPENB CLOSED W VDD VSS tdc_nor2

* SAMPLE CLOCK
* The samplers track until the window closes and again after reset, so node 12 never gives the counter a false edge.
* S falls one driver ahead of SB rising. Otherwise the NMOS half of each switch, which passes falls well, keeps a falling node
* tracking after the rising ones have stopped, and the two swap their order. Each driver is 12 fins for the 39 switch fins it drives.
XSB W CLOSEDB SBN VDD VSS tdc_nor2
XS SBN S VDD VSS tdc_drv m=4
XSBB S SB VDD VSS tdc_drv m=4

* RING GATE
* Four 40n inverters keep the ring running until the samplers have closed.
XG1 W G1 VDD VSS tdc_dly
XG2 G1 G2 VDD VSS tdc_dly
XG3 G2 G3 VDD VSS tdc_dly
XG4 G3 WR VDD VSS tdc_dly
* Four more delay the regeneration of node 12 until every held node has settled.
XG5 WR G5 VDD VSS tdc_dly
XG6 G5 G6 VDD VSS tdc_dly
XG7 G6 G7 VDD VSS tdc_dly
XG8 G7 G8 VDD VSS tdc_dly

* RING
XR0 WR N12 VBT N0 VDD VSS tdc_ring_nand
XR1 N0 VBT N1 VDD VSS tdc_ring_inv
XR2 N1 VBT N2 VDD VSS tdc_ring_inv
XR3 N2 VBT N3 VDD VSS tdc_ring_inv
XR4 N3 VBT N4 VDD VSS tdc_ring_inv
XR5 N4 VBT N5 VDD VSS tdc_ring_inv
XR6 N5 VBT N6 VDD VSS tdc_ring_inv
XR7 N6 VBT N7 VDD VSS tdc_ring_inv
XR8 N7 VBT N8 VDD VSS tdc_ring_inv
XR9 N8 VBT N9 VDD VSS tdc_ring_inv
XR10 N9 VBT N10 VDD VSS tdc_ring_inv
XR11 N10 VBT N11 VDD VSS tdc_ring_inv
XR12 N11 VBT N12 VDD VSS tdc_ring_inv

* SAMPLERS
XS0 N0 S SB DBB12 DB0 DBB0 TR DR TF DF VDD VSS tdc_sampler
XS1 N1 S SB DBB0 DB1 DBB1 TR DR TF DF VDD VSS tdc_sampler
XS2 N2 S SB DBB1 DB2 DBB2 TR DR TF DF VDD VSS tdc_sampler
XS3 N3 S SB DBB2 DB3 DBB3 TR DR TF DF VDD VSS tdc_sampler
XS4 N4 S SB DBB3 DB4 DBB4 TR DR TF DF VDD VSS tdc_sampler
XS5 N5 S SB DBB4 DB5 DBB5 TR DR TF DF VDD VSS tdc_sampler
XS6 N6 S SB DBB5 DB6 DBB6 TR DR TF DF VDD VSS tdc_sampler
XS7 N7 S SB DBB6 DB7 DBB7 TR DR TF DF VDD VSS tdc_sampler
XS8 N8 S SB DBB7 DB8 DBB8 TR DR TF DF VDD VSS tdc_sampler
XS9 N9 S SB DBB8 DB9 DBB9 TR DR TF DF VDD VSS tdc_sampler
XS10 N10 S SB DBB9 DB10 DBB10 TR DR TF DF VDD VSS tdc_sampler
XS11 N11 S SB DBB10 DB11 DBB11 TR DR TF DF VDD VSS tdc_sampler
XS12 N12 S SB DBB11 DB12 DBB12 TR DR TF DF VDD VSS tdc_sampler

* NODE 12 FOR THE COUNTER
* The counter and PH12 take node 12 from one regenerated level, so they agree on the last period.
XCK12 DB12 S SB G8 G7 CK12 CK12B VDD VSS tdc_regen

* COUNTER
* Q is the inverted count bit. The counter is held at zero until the window opens, and the sixth stage marks 32 periods.
XC0 CK12 CK12B OPENB Q0 QB0 VDD VSS tdc_count
XC1 Q0 QB0 OPENB Q1 QB1 VDD VSS tdc_count
XC2 Q1 QB1 OPENB Q2 QB2 VDD VSS tdc_count
XC3 Q2 QB2 OPENB Q3 QB3 VDD VSS tdc_count
XC4 Q3 QB3 OPENB Q4 QB4 VDD VSS tdc_count
XC5 Q4 QB4 OPENB Q5 QB5 VDD VSS tdc_count

* CAP AND OVERFLOW
* Count 7 is 182 stages, about 2 ns, and closes a loop-mode window.
XCAP Q0 Q1 Q2 MODE CAP VDD VSS tdc_nor4
XOVF CAP QB5 OVFN VDD VSS tdc_nor2

* FLASH
* Each held node drives a unity buffer, rising nodes the PMOS-input one and falling nodes the NMOS-input one.
* RSEL is high while a rising node is selected and gates the rising comparators, and the falling buffer's output parks
* low otherwise. FLk is then set when the selected node is above its level k, as the decode reads.
XBR VBT TR DR HR RSEL VDD VSS tdc_buf_r
XBF VBN TF DF HF VDD VSS tdc_buf_f
XLAD VBT L1 L2 L3 L5 L6 L7 VBN VDD VSS tdc_ladder
XKR1 L1 HR VBT R1 VDD VSS tdc_cmp_p
XKR2 L2 HR VBT R2 VDD VSS tdc_cmp_p
XKR3 L3 HR VBT R3 VDD VSS tdc_cmp_p
XKF1 L5 HF VBN F1 VDD VSS tdc_cmp_n
XKF2 L6 HF VBN F2 VDD VSS tdc_cmp_n
XKF3 L7 HF VBN F3 VDD VSS tdc_cmp_n
XFL1 RSEL R1 F1 F1B VDD VSS tdc_aoi21
XFL2 RSEL R2 F2 F2B VDD VSS tdc_aoi21
XFL3 RSEL R3 F3 F3B VDD VSS tdc_aoi21

* READOUT TIMING
XTIM CLOSEDB VBT TM VDD VSS tdc_timer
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
XOPH12 CK12B CAPT CAPTB PH12 VDD VSS tdc_latch
XOFL0 F1B CAPT CAPTB FL0 VDD VSS tdc_latch
XOFL1 F2B CAPT CAPTB FL1 VDD VSS tdc_latch
XOFL2 F3B CAPT CAPTB FL2 VDD VSS tdc_latch
.ends
