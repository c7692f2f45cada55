Margins at doubled wire load
============================

Nothing analog is drawn on ASAP7, so a doubled wire load on every local net stands in for layout. We run every bench that
has corners again with the wire load doubled (``wire = 2``) and compare each row with the whole check at
``wire = 1``. A margin is the distance from the figure to its nearer limit, in the row's unit, so a negative
margin is a missed row. Each figure is the worst over the row's corners, as signoff reports it, and says where
it was taken.

This file is written by ``make wire2x`` (``benches/margins.py``). Wire 1 is ``signoff run`` of ``make test`` at
commit 74b8586 (the clean-clone CI run, whose tdc_gain runs at tt timed out on a loaded machine, so its four rows have no figure at wire 1), and wire 2 is ``signoff sim`` of every bench with corners, with ``--at wire=2``, with bands, tdc_gain, power, model and the loop at tt at commit 52f8540, the loop at ss and ff at commit 803a8ca, whose loop bench is that of commit 52f8540, and the converter bench at tt, -40 °C alone at commit e0bb4fb, before its trains checked every reset. The
logic bench and the reset test run the RTL alone and have no wire load.

At each wire load the loop's gains follow from the oscillator at that load. The model bench fits the oscillator
from its own runs at the corner and wire load, and the logic's cold start calibrates the fine step on that fit,
so loop_gain, bandwidth and peaking use the calibrated step. The loop bench presets its codes and its fine step
from the oscillator's deck at the same load.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Wire 1
     - Wire 2
     - Margin 1
     - Margin 2
     - Moved
   * - agreement
     - at most 20
     - 20.68 % at ff
     - 12.43 % at ss wire=2.0
     - -0.68
     - 7.57
     - 8.25
   * - band_high
     - at least 6.5
     - 7.1653 GHz at ss temp=105
     - 7.1233 GHz at ss temp=105 wire=2.0
     - 0.6653
     - 0.6233
     - -0.042
   * - band_low
     - at most 4.25
     - 3.7865 GHz at ff temp=-40
     - 3.7857 GHz at ff temp=-40 wire=2.0
     - 0.4635
     - 0.4643
     - 0.0008
   * - band_overlap
     - at least 10
     - 29.9 % at ss temp=-40
     - 26.79 % at ss temp=-40 wire=2.0
     - 19.9
     - 16.79
     - -3.11
   * - bands_composition
     - at most 1
     - 0.747 % at ff temp=105
     - 0.705 % at ff temp=105 wire=2.0
     - 0.253
     - 0.295
     - 0.042
   * - bandwidth
     - at least 3.5, at most 7
     - 5.863 MHz at ss
     - 5.916 MHz at ss wire=2.0
     - 1.137
     - 1.084
     - -0.053
   * - bias_settling
     - at most 100
     - 76.36 ns at ss temp=-40
     - 76.37 ns at ss temp=-40 wire=2.0
     - 23.64
     - 23.63
     - -0.01
   * - clkout_duty
     - at least 45, at most 55
     - 52.1 % at tt
     - 52.4 % at tt wire=2.0
     - 2.9
     - 2.6
     - -0.3
   * - hold_fast
     - 
     - not measured
     - not run
     - 
     - 
     - 
   * - hold_slow
     - 
     - not measured
     - not run
     - 
     - 
     - 
   * - jitter
     - at most 5
     - 1.5666 ps at tt
     - 1.5321 ps at tt wire=2.0
     - 3.433
     - 3.468
     - 0.0345
   * - jitter_stretch
     - at most 4
     - not run
     - 1.5321 ps at tt wire=2.0
     - 
     - 2.468
     - 
   * - lock_corners
     - at most 10
     - 3.324 ps at tt
     - 4.354 ps at ss wire=2.0
     - 6.676
     - 5.646
     - -1.03
   * - lock_count
     - at most 0
     - 0 at tt
     - 0 at tt wire=2.0
     - 0
     - 0
     - 0
   * - lock_sign
     - at least 1
     - 1 at tt
     - 1 at tt wire=2.0
     - 0
     - 0
     - 0
   * - lock_typical
     - at most 10
     - 3.324 ps at tt
     - 1.848 ps at tt wire=2.0
     - 6.676
     - 8.152
     - 1.476
   * - logic_bench
     - at most 0
     - 0 at tt
     - not run
     - 0
     - 
     - 
   * - logic_checks
     - at least 50
     - 500 at tt
     - not run
     - 450
     - 
     - 
   * - logic_power
     - 
     - not measured
     - not run
     - 
     - 
     - 
   * - logic_reset
     - at most 0
     - 0 at tt
     - not run
     - 0
     - 
     - 
   * - loop_gain
     - at least 0.9, at most 1.1
     - 1.0329 at ss
     - 1.0399 at ss wire=2.0
     - 0.0671
     - 0.0601
     - -0.007
   * - loop_held_error
     - at least -2, at most 2
     - 2.188 fine LSB at tt
     - 3.25 fine LSB at tt wire=2.0
     - -0.188
     - -1.25
     - -1.062
   * - loop_open_loop_error
     - at least -1, at most 1
     - -0.182 fine codes at tt
     - -0.515 fine codes at tt wire=2.0
     - 0.818
     - 0.485
     - -0.333
   * - loop_period_window
     - at least -2, at most 2
     - -0.8 fine LSB at tt
     - 2.2 fine LSB at tt wire=2.0
     - 1.2
     - -0.2
     - -1.4
   * - loop_saturated
     - at most 0
     - 0 at tt
     - 0 at tt wire=2.0
     - 0
     - 0
     - 0
   * - model_composition_misses
     - at most 0
     - 2 at ss
     - 0 at tt wire=2.0
     - -2
     - 0
     - 2
   * - model_empty_zones
     - at most 0
     - 0 at tt
     - 0 at tt wire=2.0
     - 0
     - 0
     - 0
   * - peaking
     - at most 2
     - 0.732 dB at tt
     - 0.743 dB at ff wire=2.0
     - 1.268
     - 1.257
     - -0.011
   * - power
     - at most 30
     - 6.268 mW at tt
     - 6.251 mW at tt wire=2.0
     - 23.73
     - 23.75
     - 0.017
   * - ramp_lol
     - at most 0
     - 0 at tt
     - 0 at tt wire=2.0
     - 0
     - 0
     - 0
   * - ramp_phase
     - at most 25
     - 28.768 ps at tt
     - 30.554 ps at tt wire=2.0
     - -3.768
     - -5.554
     - -1.786
   * - relock
     - at most 3
     - 2.68 us at tt
     - 2.752 us at ss wire=2.0
     - 0.32
     - 0.248
     - -0.072
   * - route
     - 
     - not measured
     - not run
     - 
     - 
     - 
   * - setup_fast
     - 
     - not measured
     - not run
     - 
     - 
     - 
   * - setup_slow
     - 
     - not measured
     - not run
     - 
     - 
     - 
   * - spur
     - at most -30
     - -38.76 dBc at ss
     - -39.54 dBc at ss wire=2.0
     - 8.76
     - 9.54
     - 0.78
   * - spur_stretch
     - at most -35
     - not run
     - -39.54 dBc at ss wire=2.0
     - 
     - 4.54
     - 
   * - tdc_composition
     - at most 0
     - 2 at tt temp=-40
     - 163 at tt temp=-40.0 wire=2.0
     - -2
     - -163
     - -161
   * - tdc_fb_first
     - at most 1
     - not measured
     - 1 fine LSB at tt temp=105 wire=2.0
     - 
     - 0
     - 
   * - tdc_fl_missing
     - at most 0
     - 0 at tt temp=-40
     - 0 at tt temp=-40.0 wire=2.0
     - 0
     - 0
     - 0
   * - tdc_gain_ovf
     - at most 0
     - not measured
     - 0 at tt temp=-40 wire=2.0
     - 
     - 0
     - 
   * - tdc_gain_window
     - at least 1024, at most 2560
     - not measured
     - 1147 fine LSB at ss temp=-40 wire=2.0
     - 
     - 123
     - 
   * - tdc_history
     - at most 0
     - 1 fine LSB at tt temp=-40
     - 9 fine LSB at tt temp=-40.0 wire=2.0
     - -1
     - -9
     - -8
   * - tdc_inl
     - at most 0.25
     - 0.2526 coarse steps at tt temp=105
     - not measured
     - -0.0026
     - 
     - 
   * - tdc_order
     - at most 0
     - 0 at tt temp=-40
     - 18 at tt temp=-40.0 wire=2.0
     - 0
     - -18
     - -18
   * - tdc_period_edge
     - at least 3, at most 3
     - not measured
     - 3 at tt temp=-40 wire=2.0
     - 
     - 0
     - 
   * - tdc_zone_share
     - at least 0.125
     - 0 stage at tt temp=-40
     - 0 stage at tt temp=-40.0 wire=2.0
     - -0.125
     - -0.125
     - 0
