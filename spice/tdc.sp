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
* XOPNS swaps the stack order. With XOPN alone a REF-first window opened 3.3 ps later at ss, 105 C, because QR at the
* top of the stack also discharged the stack's inner node.
XOPNS QF QR OPENB VDD VSS tdc_nor2
XCLS QR QF CLOSEDB VDD VSS tdc_nand2s
XCLD CLOSEDB CLOSED VDD VSS tdc_inv
XWIN OPENB CLOSED W VDD VSS tdc_nor2

* SAMPLE CLOCK
* The samplers track until the window closes and again after reset, so node 12 never gives the counter a false edge.
* S and SB switch together. When S fell one driver ahead, the PMOS halves kept rising nodes tracking for about a stage.
XSC W CLOSEDB S SB VDD VSS tdc_sclk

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
* The heads and feet take their bias from branches of their own, not from VBT and the ladder's VBN, so that the
* ring's switching moves neither the bias filter nor the comparators' tails.
XRB VBT VFOOT VHEAD VDD VSS tdc_ring_bias
XR0 WR N12 VHEAD VFOOT N0 VDD VSS tdc_ring_nand
XR1 N0 VHEAD VFOOT N1 VDD VSS tdc_ring_inv
XR2 N1 VHEAD VFOOT N2 VDD VSS tdc_ring_inv
XR3 N2 VHEAD VFOOT N3 VDD VSS tdc_ring_inv
XR4 N3 VHEAD VFOOT N4 VDD VSS tdc_ring_inv
XR5 N4 VHEAD VFOOT N5 VDD VSS tdc_ring_inv
XR6 N5 VHEAD VFOOT N6 VDD VSS tdc_ring_inv
XR7 N6 VHEAD VFOOT N7 VDD VSS tdc_ring_inv
XR8 N7 VHEAD VFOOT N8 VDD VSS tdc_ring_inv
XR9 N8 VHEAD VFOOT N9 VDD VSS tdc_ring_inv
XR10 N9 VHEAD VFOOT N10 VDD VSS tdc_ring_inv
XR11 N10 VHEAD VFOOT N11 VDD VSS tdc_ring_inv
XR12 N11 VHEAD VFOOT N12 VDD VSS tdc_ring_inv

* SAMPLERS
* Nodes 0 and 12 and their successors select with the regenerated levels CK0 and CK12, not DBB0 and DBB12. A node held
* at its threshold left its DB drifting between the rails for the whole readout, and the flash then read another node
* than the one that PH and the counter had settled on.
XS0 N0 S SB CK12 DB0 DBB0 CK0 TR DR TF DF VDD VSS tdc_sampler
XS1 N1 S SB CK0 DB1 DBB1 DBB1 TR DR TF DF VDD VSS tdc_sampler
XS2 N2 S SB DBB1 DB2 DBB2 DBB2 TR DR TF DF VDD VSS tdc_sampler
XS3 N3 S SB DBB2 DB3 DBB3 DBB3 TR DR TF DF VDD VSS tdc_sampler
XS4 N4 S SB DBB3 DB4 DBB4 DBB4 TR DR TF DF VDD VSS tdc_sampler
XS5 N5 S SB DBB4 DB5 DBB5 DBB5 TR DR TF DF VDD VSS tdc_sampler
XS6 N6 S SB DBB5 DB6 DBB6 DBB6 TR DR TF DF VDD VSS tdc_sampler
XS7 N7 S SB DBB6 DB7 DBB7 DBB7 TR DR TF DF VDD VSS tdc_sampler
XS8 N8 S SB DBB7 DB8 DBB8 DBB8 TR DR TF DF VDD VSS tdc_sampler
XS9 N9 S SB DBB8 DB9 DBB9 DBB9 TR DR TF DF VDD VSS tdc_sampler
XS10 N10 S SB DBB9 DB10 DBB10 DBB10 TR DR TF DF VDD VSS tdc_sampler
XS11 N11 S SB DBB10 DB11 DBB11 DBB11 TR DR TF DF VDD VSS tdc_sampler
XS12 N12 S SB DBB11 DB12 DBB12 CK12 TR DR TF DF VDD VSS tdc_sampler

* NODES 0 AND 12 REGENERATED
* Either side of the NAND can be held at its digitizer's threshold. Each passes a latch that regenerates once the
* samplers hold and the ring gate has shut, and the counter, PH, the selection and RSEL take that one level.
XCK12 DB12 S SB G8 G7 CK12 CK12B VDD VSS tdc_regen
XCK0 DB0 S SB G8 G7 CK0 CK0B VDD VSS tdc_regen

* NODES 1 TO 11 KEPT
* A node held at its digitizer's threshold left DB drifting to mid-supply during the readout, and RSEL and the
* flash then read a rising node where the selection held a falling one. Each digitizer closes into a latch under
* the same condition as node 0's and node 12's (samplers holding, ring gate shut), from one enable for all.
XKE S G8 KE VDD VSS tdc_nor2
XKEB KE KEB VDD VSS tdc_inv
XK1 DB1 DBB1 KE KEB VDD VSS tdc_keep
XK2 DB2 DBB2 KE KEB VDD VSS tdc_keep
XK3 DB3 DBB3 KE KEB VDD VSS tdc_keep
XK4 DB4 DBB4 KE KEB VDD VSS tdc_keep
XK5 DB5 DBB5 KE KEB VDD VSS tdc_keep
XK6 DB6 DBB6 KE KEB VDD VSS tdc_keep
XK7 DB7 DBB7 KE KEB VDD VSS tdc_keep
XK8 DB8 DBB8 KE KEB VDD VSS tdc_keep
XK9 DB9 DBB9 KE KEB VDD VSS tdc_keep
XK10 DB10 DBB10 KE KEB VDD VSS tdc_keep
XK11 DB11 DBB11 KE KEB VDD VSS tdc_keep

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

* RISING SELECTION FLAG
* RSEL is high while some held pair DBk-1, DBk is high-high, that is while a rising node is selected. It is decoded from
* the digitizers because the rising buffer's own drain node kept the charge of the last rising selection for nanoseconds.
XRP0 CK12B CK0B CK0B DB1 RP0 VDD VSS tdc_aoi22
XRP1 DB1 DB2 DB2 DB3 RP1 VDD VSS tdc_aoi22
XRP2 DB3 DB4 DB4 DB5 RP2 VDD VSS tdc_aoi22
XRP3 DB5 DB6 DB6 DB7 RP3 VDD VSS tdc_aoi22
XRP4 DB7 DB8 DB8 DB9 RP4 VDD VSS tdc_aoi22
XRP5 DB9 DB10 DB10 DB11 RP5 VDD VSS tdc_aoi22
XRP6 DB11 CK12B VSS VSS RP6 VDD VSS tdc_aoi22
XRG0 RP0 RP1 RG0 VDD VSS tdc_nand2
XRG1 RP2 RP3 RG1 VDD VSS tdc_nand2
XRG2 RP4 RP5 RG2 VDD VSS tdc_nand2
XRG3 RP6 RG3 VDD VSS tdc_inv
XRSB RG0 RG1 RG2 RG3 RSELB VDD VSS tdc_nor4
XRS RSELB RSEL VDD VSS tdc_inv

* FLASH
* Each held node drives a unity buffer, rising nodes the PMOS-input one and falling nodes the NMOS-input one.
* RSEL gates the rising comparators, whose buffer parks high with no node selected, and the falling buffer's output
* parks low. FLk is then set when the selected node is above its level k, as the decode reads.
XBR VBT TR DR HR RST RSTB VDD VSS tdc_buf_r
XBF VBN TF DF HF RSTB VDD VSS tdc_buf_f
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
XOPH0 CK0B CAPT CAPTB PH0 VDD VSS tdc_latch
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

* WIRE
CW1 ENB VSS {0.15f*wire*cscale}
CW2 MODEB VSS {0.15f*wire*cscale}
CW3 CKRB VSS {0.15f*wire*cscale}
CW4 CKR VSS {0.15f*wire*cscale}
CW5 CKFB VSS {0.15f*wire*cscale}
CW6 CKF VSS {0.15f*wire*cscale}
CW7 QR VSS {0.15f*wire*cscale}
CW8 QUALF VSS {0.15f*wire*cscale}
CW9 QF VSS {0.15f*wire*cscale}
CW10 QUALD VSS {0.15f*wire*cscale}
CW11 CAP VSS {0.15f*wire*cscale}
CW12 RSTB VSS {0.15f*wire*cscale}
CW13 QRB VSS {0.15f*wire*cscale}
CW14 QFB VSS {0.15f*wire*cscale}
CW15 ARR VSS {0.15f*wire*cscale}
CW16 ARF VSS {0.15f*wire*cscale}
CW17 OPENB VSS {0.15f*wire*cscale}
CW18 CLOSEDB VSS {0.15f*wire*cscale}
CW19 CLOSED VSS {0.15f*wire*cscale}
CW20 W VSS {0.15f*wire*cscale}
CW22 S VSS {0.15f*wire*cscale}
CW23 SB VSS {0.15f*wire*cscale}
CW24 G1 VSS {0.15f*wire*cscale}
CW25 G2 VSS {0.15f*wire*cscale}
CW26 G3 VSS {0.15f*wire*cscale}
CW27 WR VSS {0.15f*wire*cscale}
CW28 G5 VSS {0.15f*wire*cscale}
CW29 G6 VSS {0.15f*wire*cscale}
CW30 G7 VSS {0.15f*wire*cscale}
CW31 G8 VSS {0.15f*wire*cscale}
CW32 N0 VSS {0.15f*wire*cscale}
CW33 N1 VSS {0.15f*wire*cscale}
CW34 N2 VSS {0.15f*wire*cscale}
CW35 N3 VSS {0.15f*wire*cscale}
CW36 N4 VSS {0.15f*wire*cscale}
CW37 N5 VSS {0.15f*wire*cscale}
CW38 N6 VSS {0.15f*wire*cscale}
CW39 N7 VSS {0.15f*wire*cscale}
CW40 N8 VSS {0.15f*wire*cscale}
CW41 N9 VSS {0.15f*wire*cscale}
CW42 N10 VSS {0.15f*wire*cscale}
CW43 N11 VSS {0.15f*wire*cscale}
CW44 N12 VSS {0.15f*wire*cscale}
CW45 DB0 VSS {0.15f*wire*cscale}
CW46 DBB0 VSS {0.15f*wire*cscale}
CW47 DB1 VSS {0.15f*wire*cscale}
CW48 DBB1 VSS {0.15f*wire*cscale}
CW49 DB2 VSS {0.15f*wire*cscale}
CW50 DBB2 VSS {0.15f*wire*cscale}
CW51 DB3 VSS {0.15f*wire*cscale}
CW52 DBB3 VSS {0.15f*wire*cscale}
CW53 DB4 VSS {0.15f*wire*cscale}
CW54 DBB4 VSS {0.15f*wire*cscale}
CW55 DB5 VSS {0.15f*wire*cscale}
CW56 DBB5 VSS {0.15f*wire*cscale}
CW57 DB6 VSS {0.15f*wire*cscale}
CW58 DBB6 VSS {0.15f*wire*cscale}
CW59 DB7 VSS {0.15f*wire*cscale}
CW60 DBB7 VSS {0.15f*wire*cscale}
CW61 DB8 VSS {0.15f*wire*cscale}
CW62 DBB8 VSS {0.15f*wire*cscale}
CW63 DB9 VSS {0.15f*wire*cscale}
CW64 DBB9 VSS {0.15f*wire*cscale}
CW65 DB10 VSS {0.15f*wire*cscale}
CW66 DBB10 VSS {0.15f*wire*cscale}
CW67 DB11 VSS {0.15f*wire*cscale}
CW68 DBB11 VSS {0.15f*wire*cscale}
CW69 DB12 VSS {0.15f*wire*cscale}
CW70 DBB12 VSS {0.15f*wire*cscale}
CW71 TR VSS {0.15f*wire*cscale}
CW72 DR VSS {0.15f*wire*cscale}
CW73 TF VSS {0.15f*wire*cscale}
CW74 DF VSS {0.15f*wire*cscale}
CW75 CK12 VSS {0.15f*wire*cscale}
CW76 CK12B VSS {0.15f*wire*cscale}
CW77 Q0 VSS {0.15f*wire*cscale}
CW78 QB0 VSS {0.15f*wire*cscale}
CW79 Q1 VSS {0.15f*wire*cscale}
CW80 QB1 VSS {0.15f*wire*cscale}
CW81 Q2 VSS {0.15f*wire*cscale}
CW82 QB2 VSS {0.15f*wire*cscale}
CW83 Q3 VSS {0.15f*wire*cscale}
CW84 QB3 VSS {0.15f*wire*cscale}
CW85 Q4 VSS {0.15f*wire*cscale}
CW86 QB4 VSS {0.15f*wire*cscale}
CW87 Q5 VSS {0.15f*wire*cscale}
CW88 QB5 VSS {0.15f*wire*cscale}
CW89 OVFN VSS {0.15f*wire*cscale}
CW90 HR VSS {0.15f*wire*cscale}
CW91 RSEL VSS {0.15f*wire*cscale}
CW92 RP0 VSS {0.15f*wire*cscale}
CW93 RP1 VSS {0.15f*wire*cscale}
CW94 RP2 VSS {0.15f*wire*cscale}
CW95 RP3 VSS {0.15f*wire*cscale}
CW96 RP4 VSS {0.15f*wire*cscale}
CW97 RP5 VSS {0.15f*wire*cscale}
CW98 RP6 VSS {0.15f*wire*cscale}
CW99 RG0 VSS {0.15f*wire*cscale}
CW100 RG1 VSS {0.15f*wire*cscale}
CW101 RG2 VSS {0.15f*wire*cscale}
CW102 RG3 VSS {0.15f*wire*cscale}
CW103 RSELB VSS {0.15f*wire*cscale}
CW104 VBN VSS {0.15f*wire*cscale}
CW105 HF VSS {0.15f*wire*cscale}
CW106 L1 VSS {0.15f*wire*cscale}
CW107 L2 VSS {0.15f*wire*cscale}
CW108 L3 VSS {0.15f*wire*cscale}
CW109 L5 VSS {0.15f*wire*cscale}
CW110 L6 VSS {0.15f*wire*cscale}
CW111 L7 VSS {0.15f*wire*cscale}
CW112 R1 VSS {0.15f*wire*cscale}
CW113 R2 VSS {0.15f*wire*cscale}
CW114 R3 VSS {0.15f*wire*cscale}
CW115 F1 VSS {0.15f*wire*cscale}
CW116 F2 VSS {0.15f*wire*cscale}
CW117 F3 VSS {0.15f*wire*cscale}
CW118 F1B VSS {0.15f*wire*cscale}
CW119 F2B VSS {0.15f*wire*cscale}
CW120 F3B VSS {0.15f*wire*cscale}
CW121 TM VSS {0.15f*wire*cscale}
CW122 T1B VSS {0.15f*wire*cscale}
CW123 T1 VSS {0.15f*wire*cscale}
CW124 D1 VSS {0.15f*wire*cscale}
CW125 D2 VSS {0.15f*wire*cscale}
CW126 T2B VSS {0.15f*wire*cscale}
CW127 CAPTN VSS {0.15f*wire*cscale}
CW128 CAPT VSS {0.15f*wire*cscale}
CW129 CAPTB VSS {0.15f*wire*cscale}
CW130 D4 VSS {0.15f*wire*cscale}
CW131 D5 VSS {0.15f*wire*cscale}
CW132 RST VSS {0.15f*wire*cscale}
CW133 VFOOT VSS {0.15f*wire*cscale}
CW134 CK0 VSS {0.15f*wire*cscale}
CW135 CK0B VSS {0.15f*wire*cscale}
CW136 VHEAD VSS {0.15f*wire*cscale}
CW137 KE VSS {0.15f*wire*cscale}
CW138 KEB VSS {0.15f*wire*cscale}
.ends
