Converter sweep
===============

Made by ``make tdc-sweep``, which runs ``TDC_SWEEP=full signoff sim signoff/adpll.toml tdc --corner tt``
at commit b022fc7. Every seed and the nominal devices read 104 windows in eighth-stage steps across half
a ring period, one transient each with a conversion every 1.6 ns, on the schematic at both temperature ends.

Summary
-------

::

   tdc tt temp=-40: stage_ps=9.485, stage_rise_ps=9.511, stage_fall_ps=9.529, stage_node0_ps=9.531, fl_missing=0, sweep_order_errors=0, history_lsb=1, sweep_composition_misses=2, sweep_edge_offset_ps=1.057, order_errors=0, seed_fl_missing=1..12, seed_sweep_order_errors=0, seed_sweep_misses=1..7, seed_sweep_edge_offset_ps=0.997..1.142, seed_stage_ps=8.838..9.409, seed_inl_raw_coarse=0.1186..0.2257, seed_inl_floor_coarse=0.1064..0.1998, seed_zone_share=0..0.0841, seed_inl_coarse=0.1513..0.2487, table_settling_lsb=0, uncomposed=0, unlocked_seeds=0, composition_misses=21, edge_offset_ps=1.907, zone_min_share=0, inl_coarse=0.2487, devices=838, cpu_s=9521.1
   tdc tt temp=105: stage_ps=10.15, stage_rise_ps=10.011, stage_fall_ps=10.065, stage_node0_ps=10.16, fl_missing=0, sweep_order_errors=0, history_lsb=0, sweep_composition_misses=0, sweep_edge_offset_ps=0.919, order_errors=0, seed_fl_missing=1..12, seed_sweep_order_errors=0, seed_sweep_misses=0..3, seed_sweep_edge_offset_ps=0.825..1.22, seed_stage_ps=9.717..9.963, seed_inl_raw_coarse=0.1538..0.2835, seed_inl_floor_coarse=0.117..0.1892, seed_zone_share=0..0.073, seed_inl_coarse=0.1439..0.252, table_settling_lsb=0, uncomposed=0, unlocked_seeds=0, composition_misses=4, edge_offset_ps=1.22, zone_min_share=0, inl_coarse=0.252, devices=838, cpu_s=9853.9
   row tdc_inl, missed on the schematic: 0.252 coarse steps (at most 0.25) at tt temp=105; 2 values from 0.2487 to 0.252, 1 outside
   row tdc_order, met on the schematic: 0 (at most 0) at tt temp=-40; 2 values from 0 to 0
   row tdc_fl_missing, met on the schematic: 0 (at most 0) at tt temp=-40; 2 values from 0 to 0
   row tdc_history, missed on the schematic: 1 fine LSB (at most 0) at tt temp=-40; 2 values from 0 to 1, 1 outside
   row tdc_composition, missed on the schematic: 21 (at most 0) at tt temp=-40; 2 values from 4 to 21, 2 outside
   row tdc_zone_share, missed on the schematic: 0 stage (at least 0.125) at tt temp=-40; 2 values from 0 to 0, 2 outside
   Not a sign-off. Schematic of bias, tdc_aoi21, tdc_aoi22, tdc_arbiter, tdc_buf_f and 23 more; runs in build/signoff/tdc_sweep/spec

Run tt_temp_-40
---------------

- tdc: nominal: 314.23 ps read 103, composed 104
- tdc: nominal: 333.20 ps read 111, composed 112

=========  =======  ============  ===========================
Devices    Windows  Order errors  Stages missing a fine value
=========  =======  ============  ===========================
nominal    104      0             none
seed1      104      0             1 3 5 21 23 25
seed2      104      0             3 5 21
seed3      104      0             0 1 2 3 4 5 20 21 22 23 24 25
seed4      104      0             3
seed5      104      0             2 4 22 23
=========  =======  ============  ===========================

Figures printed by the bench::

   stage_ps = 9.485
   stage_rise_ps = 9.511
   stage_fall_ps = 9.529
   stage_node0_ps = 9.531
   fl_missing = 0
   sweep_order_errors = 0
   history_lsb = 1
   sweep_composition_misses = 2
   sweep_edge_offset_ps = 1.057
   order_errors = 0
   seed_fl_missing = 6
   seed_sweep_order_errors = 0
   seed_sweep_misses = 1
   seed_sweep_edge_offset_ps = 0.997
   seed_stage_ps = 8.838
   seed_inl_raw_coarse = 0.2257
   seed_inl_floor_coarse = 0.1998
   seed_zone_share = 0.0191
   seed_inl_coarse = 0.2264
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 3
   seed_sweep_order_errors = 0
   seed_sweep_misses = 1
   seed_sweep_edge_offset_ps = 1.118
   seed_stage_ps = 9.348
   seed_inl_raw_coarse = 0.1186
   seed_inl_floor_coarse = 0.1064
   seed_zone_share = 0.0583
   seed_inl_coarse = 0.1513
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 12
   seed_sweep_order_errors = 0
   seed_sweep_misses = 7
   seed_sweep_edge_offset_ps = 1.051
   seed_stage_ps = 9.293
   seed_inl_raw_coarse = 0.1923
   seed_inl_floor_coarse = 0.1629
   seed_zone_share = 0.0000
   seed_inl_coarse = 0.2265
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 1
   seed_sweep_order_errors = 0
   seed_sweep_misses = 6
   seed_sweep_edge_offset_ps = 1.142
   seed_stage_ps = 9.248
   seed_inl_raw_coarse = 0.1894
   seed_inl_floor_coarse = 0.1692
   seed_zone_share = 0.0841
   seed_inl_coarse = 0.2487
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 4
   seed_sweep_order_errors = 0
   seed_sweep_misses = 4
   seed_sweep_edge_offset_ps = 1.085
   seed_stage_ps = 9.409
   seed_inl_raw_coarse = 0.1926
   seed_inl_floor_coarse = 0.1423
   seed_zone_share = 0.0413
   seed_inl_coarse = 0.1874
   table_settling_lsb = 0.0000
   uncomposed = 0
   unlocked_seeds = 0
   composition_misses = 21
   edge_offset_ps = 1.907
   zone_min_share = 0.0000
   inl_coarse = 0.2487
   devices = 838
   cpu_s = 9521.1

Run tt_temp_105
---------------

=========  =======  ============  ===========================
Devices    Windows  Order errors  Stages missing a fine value
=========  =======  ============  ===========================
nominal    104      0             none
seed1      104      0             3 5 21 23 25
seed2      104      0             3
seed3      104      0             0 1 2 3 4 5 20 21 22 23 24 25
seed4      104      0             1 3
seed5      104      0             0 2 4 5 20 21 22 23 24
=========  =======  ============  ===========================

Figures printed by the bench::

   stage_ps = 10.150
   stage_rise_ps = 10.011
   stage_fall_ps = 10.065
   stage_node0_ps = 10.160
   fl_missing = 0
   sweep_order_errors = 0
   history_lsb = 0
   sweep_composition_misses = 0
   sweep_edge_offset_ps = 0.919
   order_errors = 0
   seed_fl_missing = 5
   seed_sweep_order_errors = 0
   seed_sweep_misses = 0
   seed_sweep_edge_offset_ps = 1.042
   seed_stage_ps = 9.717
   seed_inl_raw_coarse = 0.2835
   seed_inl_floor_coarse = 0.1892
   seed_zone_share = 0.0000
   seed_inl_coarse = 0.2520
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 1
   seed_sweep_order_errors = 0
   seed_sweep_misses = 1
   seed_sweep_edge_offset_ps = 1.220
   seed_stage_ps = 9.963
   seed_inl_raw_coarse = 0.2019
   seed_inl_floor_coarse = 0.1457
   seed_zone_share = 0.0000
   seed_inl_coarse = 0.1729
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 12
   seed_sweep_order_errors = 0
   seed_sweep_misses = 0
   seed_sweep_edge_offset_ps = 0.825
   seed_stage_ps = 9.886
   seed_inl_raw_coarse = 0.1538
   seed_inl_floor_coarse = 0.1170
   seed_zone_share = 0.0000
   seed_inl_coarse = 0.1439
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 2
   seed_sweep_order_errors = 0
   seed_sweep_misses = 0
   seed_sweep_edge_offset_ps = 0.917
   seed_stage_ps = 9.873
   seed_inl_raw_coarse = 0.1873
   seed_inl_floor_coarse = 0.1540
   seed_zone_share = 0.0116
   seed_inl_coarse = 0.1990
   table_settling_lsb = 0.0000
   order_errors = 0
   seed_fl_missing = 9
   seed_sweep_order_errors = 0
   seed_sweep_misses = 3
   seed_sweep_edge_offset_ps = 1.032
   seed_stage_ps = 9.960
   seed_inl_raw_coarse = 0.1628
   seed_inl_floor_coarse = 0.1377
   seed_zone_share = 0.0730
   seed_inl_coarse = 0.1880
   table_settling_lsb = 0.0000
   uncomposed = 0
   unlocked_seeds = 0
   composition_misses = 4
   edge_offset_ps = 1.220
   zone_min_share = 0.0000
   inl_coarse = 0.2520
   devices = 838
   cpu_s = 9853.9

