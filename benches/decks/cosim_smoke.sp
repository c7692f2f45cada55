cosim smoke test of the loop logic in d_cosim
* Run in a folder that holds adpll_cosim.vvp and presets.txt on an integer channel, for example
* python3 -m adpll.presets presets.txt --n-ratio 22.0

.param vdd=0.7

* REFERENCE AND RESET
VREF ref 0 PULSE(0 {vdd} 1n 15p 15p 1985p 4n)
VRST rst_n 0 PULSE(0 {vdd} 10n 15p 15p 1u 2u)

* CONVERTER TIED TO ONE WINDOW, FB STOPPED
* CNT = 1 with every other input low.
VHI hi 0 {vdd}
VLO lo 0 0

* BRIDGES
* XSPICE bridges and d_cosim default to 1 ns delays, so every one is set to 1 ps.
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1p t_fall=1p)
.model logic d_cosim simulation="ivlng" sim_args=["adpll_cosim.vvp"] delay=1p

* LOGIC
* The first node of each list is the most significant bit, din[25] and dout[37].
ACLOCK [ ref rst_n ] [d_ref d_rst_n] to_logic
AFB [ lo ] [ d_fb ] to_logic
ACONV [ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo ]
+ [ d_fl2 d_fl1 d_fl0 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1
+ d_ph0 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_ovf d_sign ] to_logic
ALOGIC [ d_fb d_fl2 d_fl1 d_fl0 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2
+ d_ph1 d_ph0 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_ovf d_sign d_rst_n d_ref ]
+ [ q_perr15 q_perr14 q_perr13 q_perr12 q_perr11 q_perr10 q_perr9 q_perr8 q_perr7 q_perr6 q_perr5
+ q_perr4 q_perr3 q_perr2 q_perr1 q_perr0 q_bias_en q_dco_en q_tdc_mode q_tdc_en q_p3 q_p2 q_p1 q_p0
+ q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 q_band5 q_band4 q_band3 q_band2
+ q_band1 q_band0 ] logic
AFINE [ q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 ] [fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] to_analog

.tran 10p 41n
.control
run
let fine_code = 0
let weight = 128
foreach name fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
  meas tran level find v($name) at=40n
  let fine_code = fine_code + weight * (level gt 0.35)
  let weight = weight / 2
end
echo "fine_code = $&fine_code"
.endc
.end
