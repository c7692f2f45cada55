# Cases of the logic bench (benches/logic.py). Cycles count REF cycles after reset.
# Plant keys: scale (process factor on the analytic oscillator curve), stage_delay_ps,
# slow_stage = [stage, factor], slow_stage_drift = [stage, factor a degree from 25 C],
# zone_spread with zone_seed, zone_widths = [[zone, ps], ...] and
# empty_zones = [zone, ...] (each hands the rest of its quarter stage to the zone below),
# temperature = [[cycle, C], ...], and the plant's window_noise_ps, jitter_ps, seed,
# gain_window_error, start_phase and period_word ("zero" or "saturated" for every period window).
# start_locked = true starts the logic locked through its presets, track_count cycles into the
# count before its next period window.

[[case]]
name = "cold_22_2"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000

[[case]]
name = "cold_17_5"
kind = "cold_start"
n_ratio = 17.5
cycles = 19000

[[case]]
name = "cold_26"
kind = "cold_start"
n_ratio = 26.0
cycles = 19000

[[case]]
name = "cold_17"
kind = "cold_start"
n_ratio = 17.0
cycles = 19000

[[case]]
name = "cold_noisy"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
# Converter noise of 1 ps rms a reading and ring jitter of 0.1 ps rms a cycle, fixed seed.
plant = {window_noise_ps = 1.0, jitter_ps = 0.1, seed = 3}

[[case]]
name = "cold_converter_noise"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
# Converter noise of 1 ps rms a reading and ring jitter of 0.01 ps rms a cycle, about that of a ring
# at -85 dBc/Hz at 1 MHz, fixed seed.
plant = {window_noise_ps = 1.0, jitter_ps = 0.01, seed = 3}

[[case]]
name = "start_during_search"
kind = "cold_start"
n_ratio = 22.2
# START is written while the cold start learns its band steps, and in the next case during its fill.
start_cycle = 6000
cycles = 24000

[[case]]
name = "start_during_fill"
kind = "cold_start"
# START comes in the fill and is held until it ends, about 14,900 cycles in; the cold start it then
# makes takes about 15,500 more.
n_ratio = 22.2
start_cycle = 9000
cycles = 34000

[[case]]
name = "no_band"
kind = "cal_fail"
n_ratio = 26.0
cycles = 9000
cause = 1
plant = {scale = 0.5}

[[case]]
name = "gain_range"
kind = "cal_fail"
n_ratio = 22.2
cycles = 2000
cause = 2
plant = {stage_delay_ps = 25.0}

[[case]]
name = "fill_known_widths"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
# The ring warms by 10 C as the fill channel closes, so the loop holds a frequency error of about
# 18 fine codes from its preset while the fill runs.
plant = {zone_spread = 0.3, zone_seed = 5, temperature = [[7100, 25.0], [7400, 35.0]]}

[[case]]
name = "slow_stage"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {slow_stage = [5, 1.3]}

[[case]]
name = "search_ss"
kind = "cold_start"
# Band 32, where the search starts, runs at 3.17 GHz on this slow ring, 40% below the channel.
n_ratio = 17.78
cycles = 19000
plant = {scale = 0.75, stage_delay_ps = 15.4}

[[case]]
name = "wake_10ui"
kind = "wake"
n_ratio = 22.2
cycles = 19000
standby = [[17000, 17500]]
# This start phase closes the loop about 12 UI from its lock point after the 60 C change.
wake_fb_ps = [450.0]
min_wake_error_ui = 9.0
plant = {temperature = [[17100, 25.0], [17400, 85.0]]}

[[case]]
name = "wake_10ui_cooling"
kind = "wake"
n_ratio = 22.2
cycles = 19000
standby = [[17000, 17500]]
# A cold start at 85 C and a wake at 25 C. This start phase closes the loop about 11.6 UI from its lock point.
wake_fb_ps = [2000.0]
min_wake_error_ui = 9.0
plant = {temperature = [[17100, 85.0], [17400, 25.0]]}

[[case]]
name = "wake_phase_sweep"
kind = "wake"
n_ratio = 22.2
cycles = 26800
min_wake_error_ui = 9.0
standby = [[17000, 17200], [18000, 18200], [19000, 19200], [20000, 20200], [21000, 21200], [22000, 22200], [23000, 23200], [24000, 24200], [25000, 25200]]
wake_fb_ps = [0.0, 450.0, 900.0, 1350.0, 1800.0, 2250.0, 2700.0, 3150.0, 3600.0]

[[case]]
name = "standby_codes_kept"
kind = "wake"
n_ratio = 22.2
cycles = 19000
standby = [[17000, 17400]]
wake_fb_ps = [300.0]
codes_kept = true

[[case]]
name = "integer_retune"
kind = "retune"
n_ratio = 22.0
retune_cycle = 26200
retune_ratio = 22.0009765625
cycles = 38000

[[case]]
name = "retune_near_integer_refill"
kind = "retune"
# From 22.2, where the table holds still, to 22 + 2^-8, where it learns, so it is filled again on
# 22 + 2^-10 before LOCK, which takes about 8,500 cycles.
n_ratio = 22.2
retune_cycle = 17000
retune_ratio = 22.00390625
cycles = 28000

[[case]]
name = "retune_after_drift"
kind = "retune"
# The table holds still on 22.2 while the die warms from 25 to 85 C in lock and stage 5 slows by 0.4%
# a degree against the others, so its zones end 24% wider. The retune to 22 + 2^-12 must fill the
# table again at 85 C before LOCK.
n_ratio = 22.2
retune_cycle = 24000
retune_ratio = 22.000244140625
cycles = 34000
plant = {slow_stage_drift = [5, 4e-3], temperature = [[17000, 25.0], [22000, 85.0]]}

[[case]]
name = "retune_no_refresh"
kind = "retune"
# From 22.2 to 22.5, where the table cannot learn, so LOCK waits for no refresh.
n_ratio = 22.2
retune_cycle = 17000
retune_ratio = 22.5
refresh = "none"
cycles = 24000

[[case]]
name = "ramp_band_step"
kind = "ramp"
n_ratio = 22.2
# 25 to 105 C over 100 us in lock, five times the specified rate, so the fine code crosses 224.
ramp_start = 17000
cycles = 45000
plant = {temperature = [[17000, 25.0], [42000, 105.0]]}

[[case]]
name = "standby_in_step_refinement"
kind = "standby_step"
n_ratio = 22.2
# A ring that slows by 0.09% a degree warms from -40 C after the cold start and takes an in-lock band
# step up at step_cycle. Standby comes 250 cycles (1 us) later, while that step is being refined, and
# the ring wakes 60 C warmer. It then warms on to the next step up, near cycle 26000.
step_cycle = 19043
cycles = 29000
standby = [[19293, 19793]]
wake_fb_ps = [450.0]
plant = {temp_coefficient = -9e-4, temperature = [[17000, -40.0], [19393, -32.34], [19693, 27.66], [32293, 67.66]]}

[[case]]
name = "standby_on_step_edge"
kind = "standby_step"
n_ratio = 22.2
# The same ring and warming, with standby reaching the sequencer on the edge that issues the step, so
# the step's band move would still be due when the ring wakes 60 C warmer.
step_cycle = 19043
cycles = 29000
standby = [[19040, 19540]]
wake_fb_ps = [450.0]
plant = {temp_coefficient = -9e-4, temperature = [[17000, -40.0], [19140, -33.15], [19440, 26.85], [31940, 66.85]]}

[[case]]
name = "wake_four_bands"
kind = "wake"
n_ratio = 22.2
cycles = 19000
standby = [[17000, 17500]]
wake_fb_ps = [2250.0]
# A ring that slows by 0.15% a degree wakes 9% below the channel after 60 C, about 550 fine codes
# and four band steps away.
plant = {temp_coefficient = -1.5e-3, temperature = [[17100, 25.0], [17400, 85.0]]}

[[case]]
name = "fill_short_period"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
# Half the converter's ring period (13 stages of 15 ps) is longer than the oscillator period on the
# fill channel (182 ps), so three or four zones are never crossed.
plant = {stage_delay_ps = 15.0}

# FILL ON CONVERTERS WITH EMPTY AND NARROW ZONES
[[case]]
name = "fill_empty_1"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {empty_zones = [17]}

[[case]]
name = "fill_empty_4"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {empty_zones = [5, 18, 30, 44]}

[[case]]
name = "fill_empty_12"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
# The fourth fine value of stages 1 to 12, as the converter's composition reads it at tt.
plant = {empty_zones = [7, 11, 15, 19, 23, 27, 31, 35, 39, 43, 47, 51]}

[[case]]
name = "fill_narrow_zones"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {zone_widths = [[3, 0.2], [16, 0.2], [29, 0.2], [42, 0.2]]}

[[case]]
name = "fill_empty_ends"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
# The fill's sweeps start near zone 6 and end near zone 39 on this plant.
plant = {empty_zones = [5, 6, 39, 40]}

# Half the ring period (13 stages) passes the oscillator period of the fill channel (181.8 ps) at a
# stage of 13.98 ps, and fill_short_period takes the stage to 15 ps.
[[case]]
name = "fill_stage_13_6"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {stage_delay_ps = 13.6}

[[case]]
name = "fill_stage_13_9"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {stage_delay_ps = 13.9}

[[case]]
name = "fill_stage_14_1"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {stage_delay_ps = 14.1}

[[case]]
name = "fill_stage_14_5"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {stage_delay_ps = 14.5}

[[case]]
name = "fill_stage_15_0"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {stage_delay_ps = 15.0, empty_zones = [9, 22, 35, 48]}

# The same region on zones spread by 20%, where a sweep of about half a ring period sees the
# INL's own slope.
[[case]]
name = "fill_stage_14_1_spread"
kind = "cold_start"
n_ratio = 22.2
cycles = 19000
table_limit = 0.25
plant = {stage_delay_ps = 14.1, zone_spread = 0.2, zone_seed = 13}

[[case]]
name = "fill_gain_disagrees"
kind = "cal_fail"
n_ratio = 22.2
cycles = 19000
cause = 2
# The REF-to-REF window reads 8% long, so the gains that follow it are 8% off the fill's.
plant = {gain_window_error = 0.08}

[[case]]
name = "ramp_three_steps"
kind = "ramp"
n_ratio = 22.2
# The ring slows by 7% from 25 to 105 C over 100 us and its fine bank loses 1.6% of its capacitance,
# so the band step grows by about 2.3 fine codes across three in-lock steps.
ramp_start = 17000
cycles = 45000
plant = {temp_coefficient = -9e-4, fine_temp_coefficient = -2e-4, temperature = [[17000, 25.0], [42000, 105.0]]}

# BACKGROUND LMS OF THE TABLE
# On N = 25.75 the first-stage accumulator takes four phases, so the readings fall in eight clusters
# of about three zones and the table must hold still. Each run starts cold, so the fill's table is
# the reference for every entry that moves.

[[case]]
name = "lms_clusters"
kind = "background"
n_ratio = 25.75
cycles = 200000
table_learns = false

[[case]]
name = "lms_clusters_known_widths"
kind = "background"
n_ratio = 25.75
cycles = 200000
table_learns = false
plant = {zone_spread = 0.3, zone_seed = 5}

[[case]]
name = "lms_clusters_ramp"
kind = "background"
n_ratio = 25.75
# 25 to 105 C over 1 ms in lock.
cycles = 270000
table_learns = false
plant = {temperature = [[18000, 25.0], [268000, 105.0]]}

[[case]]
name = "lms_clusters_ramp_known_widths"
kind = "background"
n_ratio = 25.75
cycles = 270000
table_learns = false
plant = {zone_spread = 0.3, zone_seed = 5, temperature = [[18000, 25.0], [268000, 105.0]]}

[[case]]
name = "lms_near_integer"
kind = "background"
# The readings sweep every zone once each 1,024 cycles, so the table learns.
n_ratio = 22.0009765625
cycles = 200000
table_learns = true
plant = {slow_stage = [5, 1.3]}

[[case]]
name = "lms_tracks_ramp"
kind = "background"
# Stage 5 slows by 0.4% a degree against the others, so its zones are 32% wider at 105 C than at 25 C,
# and the table must follow that INL through a 1 ms ramp on the fill channel.
n_ratio = 22.0009765625
cycles = 270000
table_learns = true
table_tracks = true
plant = {slow_stage_drift = [5, 4e-3], temperature = [[17000, 25.0], [267000, 105.0]]}

[[case]]
name = "lms_tracks_and_holds"
kind = "background"
# The same drift, and then 200 us at 105 C for the table to settle.
n_ratio = 22.0009765625
cycles = 320000
table_learns = true
table_tracks = true
plant = {slow_stage_drift = [5, 4e-3], temperature = [[17000, 25.0], [267000, 105.0]]}

[[case]]
name = "lms_below_integer"
kind = "background"
# 23 - 2^-10: the carry is set on every cycle but one, and the readings sweep the other way.
n_ratio = 22.9990234375
cycles = 200000
table_learns = true
plant = {zone_spread = 0.3, zone_seed = 5}

# PERIOD WINDOWS IN LOCK
# Each starts locked through the presets, 56 cycles before its first period window, with FB on its
# target (start_phase). The oscillator is held still in temperature, so that only the converter's stage
# drifts and no band step is due.
[[case]]
name = "period_tracks_stage"
kind = "period"
n_ratio = 22.2
cycles = 20000
start_locked = true
track_count = 200
# 25 to 85 C from cycle 1,000 to 6,000, so the period word falls by about 6% and the target follows it
# one eighth of a fine LSB a window.
plant = {temp_coefficient = 0.0, start_phase = 2.13, temperature = [[1000, 25.0], [6000, 85.0]]}

[[case]]
name = "period_word_zero"
kind = "period"
n_ratio = 22.2
cycles = 4000
start_locked = true
track_count = 200
# Every period window reads 0, as when MODE rose with a window open.
plant = {temp_coefficient = 0.0, start_phase = 2.13, period_word = "zero"}

[[case]]
name = "period_word_saturated"
kind = "period"
n_ratio = 22.2
cycles = 4000
start_locked = true
track_count = 200
# Every period window saturates, as when it never closes.
plant = {temp_coefficient = 0.0, start_phase = 2.13, period_word = "saturated"}
