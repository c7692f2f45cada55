Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults that they could show. The plan was then fixed. A second reading of the plan and the specification, with nothing simulated, added the cases C1 to C6.

Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row whose covering part is not built yet names that part, and its item stays in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Kp = 2^-3 and Ki = 2^-8 give a -3 dB bandwidth of 7.8 MHz at one cycle of latency and 10.9 MHz at +10% gain. The planned 5 MHz was Kp·fref/2π, the crossover.
     - Binding row missed
     - Nominal gear Kp = 3/32, Ki = 2^-10 (4.9 MHz at one cycle, 5.6 MHz at two, 0.7 dB). Bandwidth is read from the sampled closed-loop transfer.
     - ``pi_filter`` gains in ``rtl/pi_filter.sv``, the ``bandwidth`` and ``peaking`` rows of the ``model`` bench, and the transfer test at one and two cycles of latency in ``tests/test_model_linear.py``.
   * - R2
     - The acquisition gear (Kp × 4, Ki × 16) puts a pole near the unit circle at two cycles of latency and covered the whole 200 ns lock run. From a wake error of 10.5 UI the integrator winds up and slips cycles.
     - Binding row missed
     - Acquisition gear Kp = 3/16, Ki = 2^-8 for 32 cycles only, integrator clamped at the fine-bank ends, and the preset lock run starts in the nominal gear.
     - ``lock_typical`` (loop bench, nominal gear), the ``relock`` row of the ``model`` bench, and the logic-bench case ``wake_10ui_cooling``.
   * - R3
     - On N = 22.2 FB moves -180 to +145 ps about REF while P changed at REF plus a clock-to-Q, so some FB edges took the old P and one modulus was dropped.
     - Binding row missed
     - The logic launches P on the falling edge of REF, and the divider loads P into its own register on FB.
     - ``lock_count``: the loop bench compares the first ten divider counts on transistors with the commanded moduli.
   * - R4
     - On a falling ring node the 3/4 VDD comparator trips first, so FL counts down in time. One table entry then serves a rising and a falling visit with errors up to ±3 fine LSB.
     - Binding row missed
     - The fine value is FL on rising positions and 3 - FL on falling ones, from the position's parity, in the code and in the zone index.
     - The decode test with a falling-node case (``tests/test_tdc_decode.py``). The ``tdc_inl`` row comes with the converter bench (pending).
   * - R5
     - Each conversion costs its window plus 1.5 ns of readout, so sweeping 52 zone edges a seed takes 12 to 100 minutes.
     - CI time
     - The converter bench composes the transfer from one free-running ring transient a seed, checked by twenty real conversions and validated once by a full sweep outside CI.
     - The ``tdc`` bench's composition from one train of real conversions a seed (``adpll/tdc_runs.py`` and ``adpll/tdc.py``, see M6 below), which prints ``tdc.composition_misses`` and ``tdc.edge_offset_ps`` against each seed's real windows, its tests in ``tests/test_tdc_held.py`` and ``tests/test_tdc_runs.py``, and the ``tdc_inl`` row (pending). The full sweep, ``make tdc-sweep``, has not run (``tdc_sweep`` in ``signoff/pending``).
   * - R6
     - 16 ring periods of 26 stages at 10 ps exceed a 4 ns gain window, so a 4-bit counter wraps. At ss, REF-to-FB windows during band search overran the readout.
     - Calibration fails
     - CNT[4:0] with a saturating OVF, windows that pair FB with the nearer REF and stop at 2 ns, and whole FB cycles counted in Gray code by the logic, clocked by FB.
     - The converter's OVF and 2 ns cap in ``spice/tdc.sp``, the gain-window count with OVF low at every corner and both temperature ends (``tdc_gain`` bench), and the logic-bench case ``search_ss``.
   * - R7
     - Holding the table's slope at zero removes real nonlinearity, since the table repeats every half ring period. One stage 30% slow leaves 0.10 to 0.12 coarse step.
     - Binding row degraded
     - Only the entries' mean is held at zero. The gain LMS is frozen while the foreground fill runs.
     - ``tests/test_logic.py`` (mean held while one entry learns), the ``spur`` row of the ``model`` bench and the logic-bench case ``slow_stage``. The ``tdc_inl`` row waits for the converter bench's INL composition (pending).
   * - R8
     - Each switch net carries 0.15 fF that does not scale with the bit's weight, so a band step across a binary carry lands 8 to 13% off its neighbours' learnt step.
     - Binding row missed
     - Every band step within ±8 bands of the channel is learnt at cold start and refined in lock, and the model keeps each step as measured.
     - The oscillator's bank bits each carry their own wire load. Band-step learning in ``rtl/band_search.sv``, the per-band fit and the ``ramp_phase`` row of the ``model`` bench (missed, pending), and the logic-bench cases ``ramp_band_step`` and ``ramp_three_steps``.
   * - R9
     - A converter of kit flip-flops, a divider of 390 devices and a fine bank of unit copies push the loop to 42 to 76 minutes a corner.
     - CI time
     - Bank bits and wide devices are single instances with ``nfin`` or ``m``, samplers and counters are lean, and the two-run form serves where the loop passes 30 minutes a corner.
     - The loop bench's device count and CPU time, recorded in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The converter's ring starts afresh in each window and SIGN is applied to the measured length, so a start-up loss of a few picoseconds becomes a step of twice that at zero phase. A fractional channel that locks with FB on REF crosses zero every few cycles.
     - Binding row missed
     - The loop locks FB at a fixed offset of about 300 ps after REF (the phase target), so windows in lock run about 120 to 480 ps and never change sign. The INL must be composed from a gated ring start over that range.
     - The lock offset is a preset of the loop bench. The converter bench's gated composition is pending with that bench.
   * - C2
     - In the loop, the filter moves the oscillator to null a converter error within about 1/Kp cycles, so a zone's mean reading keeps only a small part of its error, and background LMS learns from the same nulled error.
     - Binding row missed
     - Each zone's error must add back the phase that the loop's own code changes produced (summed code times the measured fine step) before it is averaged.
     - The fill's loop-phase term in ``rtl/subzone_fill.sv``, the logic-bench case ``fill_known_widths`` run with the loop closed, and the planted fault ``fill_phase_sign``.
   * - C3
     - With the loop open at wake, FB can arrive just before REF while the Gray count still shows the old value, so the count and the converter disagree by one FB cycle (3.1% of a 32-cycle check).
     - Relock fails
     - The FB count is sampled on both REF edges, the sample farther from FB is used, and SIGN settles the whole count. In the model an FB edge within 5 ps of a REF edge reaches the count on either side of it at random, and the logic bench sweeps FB phase.
     - The count and its samples in ``rtl/fb_counter.sv`` with its test in ``tests/test_logic.py``, the sample farther from FB taken in ``rtl/band_search.sv``, and the logic-bench case ``wake_phase_sweep``.
   * - C4
     - A target near a half-integer ratio (N = 17.5) is about 125 MHz from the nearest near-integer fill channel, beyond the fine bank's reach, so the fill runs on an unlocked loop.
     - Calibration fails
     - Band and fine codes are preset from the measured steps for the fill channel and again for the target, and the fill waits for settled phase. The logic bench adds N = 17.5.
     - The cold start in ``rtl/sequencer.sv`` and the logic-bench case ``cold_17_5``.
   * - C5
     - On an integer channel the readings sit in one or two zones, and background LMS writes the integrator's long-term error sign into them while the loop nulls the changed reading.
     - Binding row missed
     - The table learns only on channels within 2^-6 of an integer, from error signs summed over whole sweeps of the MASH's first stage, so clusters of zones on other fractional channels teach it nothing. The gain LMS stands still where the residue is zero. After a retune from a frozen state the table is refreshed before LOCK.
     - The freeze is in ``rtl/subzone_table.sv`` with its tests in ``tests/test_logic.py``. The refresh after a retune is in ``rtl/sequencer.sv``, and the logic-bench case ``integer_retune`` runs an integer channel for 10,000 cycles and then retunes. The ``lms_clusters`` cases hold N = 25.75 for 200,000 cycles and through a 1 ms ramp, and ``lms_near_integer`` and ``lms_below_integer`` learn on 22 + 2^-10 and 23 - 2^-10.
   * - C6
     - When FB leads, the window closes on the REF edge itself and the samplers change tens of picoseconds later, so the logic can read a mixture of old and new words on that edge.
     - Wrong code
     - The converter registers all its outputs together when a conversion completes and holds them until the next one completes. The earliest change after REF is stated and becomes the flow's minimum input delay.
     - The output register in ``spice/tdc.sp``. The flow constraint is pending with the flow.

First loop and second revision
------------------------------

The first transistor loop was read as a loop is read at review: its netlists, its lock waveform at tt, its logs at ss and ff, and a short profile of its tt deck. That gave L1 to L6. A reading of the revised plan against the specification, with small calculations, gave V1 to V5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - FL read 001 in every conversion at tt. With levels at 1/4, 1/2 and 3/4 VDD the selected node sits on one side of the samplers' threshold, and its held charge meets a bus parked at that threshold, so the converter resolves a whole stage.
     - Binding row missed
     - The comparator levels follow the selected node's swing over one stage delay, and the comparators read a held value that neither shares charge nor moves.
     - ``tdc.zone_min_share`` at every seed, from the composed transfer of the ``tdc`` bench (pending, ``tdc_zone_share``), and ``tdc.fl_missing`` from 52 real windows at each temperature (V5).
   * - L2
     - In lock about one reading in seven jumped by half a ring period near the counter's increment and kicked FINE by about 20 codes for a cycle.
     - Binding row missed
     - The count and the sampled phase agree at every phase, the counter's own increment included.
     - ``tdc.order_errors`` from twenty real windows a seed across the increment (``tdc`` bench), ``make tdc-sweep`` over every stage, and ``lock_typical``.
   * - L3
     - The converter's ring heads shared VBP with the oscillator, and each burst moved the ring by about 5 MHz, which the loop bench corrected with open-loop probes.
     - Spur, lock
     - The bias has a second branch, VBT, with its own filter capacitor, for the converter alone.
     - ``loop.open_loop_error_codes`` within ±1 fine code with no probe run (``loop`` bench at tt).
   * - L4
     - The filter input held about -20 fine LSB at the end of the 200 ns run, because a preset frequency error decays with the slow pole (0.988, about 85 cycles).
     - Binding row missed
     - See V3.
     - ``loop.held_error_lsb`` for each of the last two 16-cycle halves (``loop`` bench at tt).
   * - L5
     - At ss about one reading in four saturated (700 to 1,800 fine LSB) and threw FINE to 255 for a cycle.
     - Binding row missed
     - Found with L1 and L2 in the converter.
     - ``loop.saturated_readings`` = 0 at every corner where the transistor loop runs.
   * - L6
     - With MODE high a dynamic node of the sixth counter stage leaked over the 6 ns since its reset and set OVF. FB passed the MODE multiplexer and REF did not, so FB-first windows read 30 ps short.
     - Calibration fails
     - A static or held counter stage, and matched REF and FB paths.
     - The MODE-high count with OVF low and the FB-first against REF-first difference at every corner and both temperature ends (``tdc_gain`` bench).
   * - V1
     - On 22 + 2^-10 a MASH 1-1 spreads FB over 1.94 oscillator periods with a triangular density. Read as zone widths, that puts 0.47 coarse step of INL into a perfect converter and gives a converter gain 1.4 to 1.9 times true.
     - Calibration fails
     - The MASH runs its first stage alone during the fill, so FB ramps once across one period with an even density, and each entry is weighted by its visits when the wrap is folded.
     - The logic-bench case that fills on a converter with known zone widths and recovers them and the gain, and ``tdc_inl``.
   * - V2
     - Each fine code of reference error adds 0.67 ps a cycle, 686 ps over a 1,024-cycle sweep, so the loop's phase added back from an integer code grows into a ramp.
     - Calibration fails
     - The summed code is referred to its mean over whole sweeps, measured on one sweep and used on the next.
     - The same logic-bench fill case, run with the loop closed and a preset frequency error.
   * - V3
     - A preset one fine code fast holds 7.1 ps that decays over 85 cycles, so a single 32-cycle mean can pass while the error still swings through zero. Sending tt to the two-run form would leave ``lock_typical`` without an all-transistor run.
     - Binding row missed, CI time
     - The fine code and the integrator's fraction are preset to a quarter code from the oscillator's own deck run with the loop's largest step, the run lasts 45 cycles after release, each of the last two 16-cycle halves is judged, and tt stays on transistors.
     - ``lock_typical`` and ``loop.held_error_lsb`` at tt, and the loop bench's CPU time in the README.
   * - V4
     - Real conversions over every stage for five seeds and two temperatures are 1,040 conversions, 87 to 139 CPU-minutes.
     - CI time
     - Twenty conversions a seed across the counter's increment, one 52-window transient at each temperature on the nominal devices, and the full sweep as a make target with its record kept.
     - The ``tdc`` bench's CPU time in the README, and ``make tdc-sweep``.
   * - V5
     - A composition from level crossings of a free-running ring and a check that asks only for monotonic readings both pass a converter that resolves a whole stage.
     - Wrong code
     - The real conversions also require every FL value in every stage, and the comparators read a held, buffered or frozen node. The composition takes FL from the flash's own levels and the samplers' held values, not from level crossings alone.
     - ``tdc.fl_missing`` from 52 real windows at each temperature, and ``tdc.zone_min_share``, which reads 0 wherever the composed transfer skips a fine value.

Review of the model and the repaired converter
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Bandwidth, peaking, spur and relock at every corner, jitter and ramp_lol at tt and the loop gain, all met in the clean-clone CI run of commit 41f1d82, stood in ``signoff/pending`` after the model read the converter's composed zones. ``lock_typical`` stood there because CI ran 14 transistor cycles.
     - Process
     - A change that misses a row once met is mended before it lands, never listed as pending.
     - CI, with the model rows judged at tt, ss and ff on the composed zones.
   * - M2
     - On the composed zones 12 of 52 zones were never read at tt and 29 at ss. The fill counted a zone only when it and both neighbours were visited and took each counted zone as one fine LSB, so it read the gain wrong and the cold start never asserted LOCK.
     - Calibration fails
     - The fill takes the codes that each sweep crosses whole, a code that never occurs inside the run as a zone of zero width, and each zone's width as its mean over its visits.
     - The logic-bench cases ``fill_empty_1``, ``fill_empty_4``, ``fill_empty_12`` (the empty zones of the composition at tt), ``fill_narrow_zones`` and ``fill_empty_ends``, and the model rows at tt, ss and ff.
   * - M9
     - On a fractional channel whose readings fall in a few clusters of zones, on a converter with no INL, the background LMS took the loop's own error for INL: 1.59 fine LSB after 100,000 cycles and 7.6 LSB through a 1 ms ramp, with the lock point drifting 20 ps while LOCK stayed high. Clusters passed the gate of 16 zones in 64 cycles.
     - Technique fails
     - The table learns only on a channel within 2^-6 of an integer, where the first-stage accumulator moves through every phase. Error signs are summed for each zone over a whole sweep of that accumulator, a zone steps only when three of its readings in four share a sign, steps are made in up and down pairs so only the mean is pinned, and a zone never read is never moved.
     - The logic-bench cases ``lms_clusters``, ``lms_clusters_known_widths``, ``lms_clusters_ramp`` and ``lms_clusters_ramp_known_widths`` on N = 25.75 (200,000 cycles and a 1 ms ramp, no entry moves), ``lms_near_integer`` and ``lms_below_integer`` where the table may learn, ``lms_tracks_ramp`` and ``lms_tracks_and_holds`` with an INL that drifts with temperature (listed misses at 0.39 and 0.35 fine LSB), the unit tests of ``rtl/subzone_table.sv`` in ``tests/test_logic.py``, and the ``spur`` row at every corner.
   * - W1
     - At a 15 ps stage a sweep reads 48.5 of 52 codes. Folded into zones before it was cut, a sweep that started above zone 3 read zones 0 and 51 as its ends, wrote the unswept zones as empty and read the gain 7.2% high.
     - Calibration fails
     - Each sweep is cut at the first-stage carry and read in the unwrapped code, the two codes at its start and the three at its end are left out, and the gain is the least-squares slope of the code against the loop-corrected time over whole sweeps, checked against the gain window's count over N.f (CAL_FAIL beyond 5%). Where the sweep does not cross every zone, the entries on the swept arc are scaled from the gain window and the other entries are kept.
     - The logic-bench cases ``fill_stage_13_6`` to ``fill_stage_15_0`` and ``fill_short_period`` across the 13.98 ps stage at which half the ring period passes the oscillator period, ``fill_stage_14_1_spread`` (its fill gain a listed miss), and ``fill_gain_disagrees`` for the CAL_FAIL.
   * - M3
     - Only the ring's pull-up was starved, so a rising stage read 10.6 ps and a falling one 9.5 ps at -40 °C, 10.5 and 10.8 ps at 105 °C, and node 0's NAND 8.7 ps. Some fine values never occurred (``tdc.fl_missing`` 4 and 8).
     - Binding row missed
     - Every stage has an NMOS foot as well as its PMOS head, both biased from VBT through a branch of their own (``tdc_ring_bias``), and node 0's NAND is sized like the inverters.
     - The rising, falling and node 0 stage delays that the ``tdc`` bench prints at -40 and 105 °C, and ``tdc_fl_missing`` on its 104-window sweep.
   * - M4
     - The flash kept part of the conversion before: 257.1 ps read 80 in a 1.6 ns train and 83 alone.
     - Wrong code
     - In part. While the converter resets, the rising buffer's diode DR is emptied and its output parked at VDD, and the falling buffer's diode DF is emptied, because DR otherwise decayed for nanoseconds and the next readout started from a level that depended on the conversion before. Every train starts from the idle converter with its bias settled. VBT still droops with the conversion rate, and some inner stack nodes in the timing path sit at levels that leakage sets (``doc/failures.rst``).
     - ``tdc.history_lsb`` (row ``tdc_history``, pending), four windows next to stage boundaries in the 1.6 ns sweep, a 4 ns train and alone.
   * - M5
     - Node 0 held at its digitizer's threshold was read two ways, and seeds 2 and 5 read backwards in node 0's stage at -40 °C.
     - Wrong code
     - Node 0 passes a regenerating latch like node 12's, and its selection, its successor's selection, the RSEL decode and PH0 take the regenerated level. Nodes 1 to 11 each close their digitizer into a latch (``tdc_keep``) under one enable once the samplers hold and the ring gate has shut, after node 7 held at its threshold was read two ways.
     - ``tdc_order`` on five seeds at -40 and 105 °C.
   * - M6
     - The composition from a free-running ring, DC flash levels and fixed sampler offsets predicted 3 to 12 of each seed's 20 real readings. Probes showed the DC flash levels out of order and the sampling instant moving with the held value.
     - Binding row unmeasured
     - The composition is built from a train of real conversions: the ring's waveform from the train's own long window, a sampling delay fitted to every node held in transition, each digitizer's own threshold, and flash levels fitted to the real FL. The model bench composes the nominal converter the same way.
     - ``tdc.composition_misses`` (row ``tdc_composition``) with its largest edge offset beside ``tdc.inl_coarse``, and ``model.composition_misses`` at tt, ss and ff.
   * - M7
     - A quarter-stage sweep skips a zone slightly narrower than the step at some phases.
     - Own gate
     - The nominal sweep runs 104 windows in eighth-stage steps across half a ring period, 1.6 ns apart.
     - ``tdc_fl_missing`` at -40 and 105 °C.
   * - W2
     - The model read a composition at ss and ff that no real conversion checked.
     - Every model row at ss and ff
     - The model bench composes the nominal converter from its own conversions at each corner and reads twenty real windows over the lock range against it, at 4.37 zones a step so that each falls at another phase of its zone.
     - ``model.composition_misses`` and ``model.empty_zones`` (rows ``model_composition_misses`` and ``model_empty_zones``) at tt, ss and ff.
   * - W3
     - A one-LSB tolerance could not bound an INL whose limit is one fine LSB.
     - Binding row unmeasured
     - A reading that differs from the composition is a miss unless the composition reads that code within one window step of the window, the largest such offset is printed, and half of each seed's twenty windows lie across the zones of its worst INL after the table.
     - ``tdc.composition_misses`` and ``tdc.edge_offset_ps``.
   * - W5
     - The gain window read 1,067 at ss 105 °C against the 1,024 that the sequencer accepts, and the doubled wire load adds more than 4%.
     - Calibration fails
     - With 40 nm switches and the foot the stage is 12.4 ps at ss 105 °C and 12.7 ps at ss -40 °C. The sequencer's range is unchanged.
     - ``tdc_gain_window`` at every corner, and ``signoff sim signoff/adpll.toml tdc_gain --corner ss --at wire=2`` at commit 3745d55 (1,147 at -40 °C and 1,171 at 105 °C).

Review of the regenerating converter
------------------------------------

The fourth revision was read against the specification, and each failing case was checked against the RTL and the behavioural plant.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The in-lock period window existed only in the model. The sequencer raised MODE just after a REF edge, while that edge's window was still open, and the converter's closing multiplexer switched to REF while REF was high. A deck of the converter at tt driven that way (MODE 60 ps after REF, FB 300 ps after it) read the window as 0, which the logic discards, so no period was ever measured on transistors. The plant meanwhile handed over a 4 ns period one edge after MODE rose.
     - Binding row at risk (``ramp_phase``)
     - TDC_EN and TDC_MODE are launched on the falling REF edge, and MODE falls only once its window has closed. The filter and both LMS loops are held on the cycles of the stale word and the period, and a word that is no period counts in PERIOD_MISSES. The plant gives the period on the third rising edge after MODE rises, as the converter does, and the loop bench runs a short loop started in lock through one period window.
     - ``tdc_period_edge`` at every corner and both temperature ends, ``loop_period_window`` at tt, the logic-bench cases ``period_tracks_stage``, ``period_word_zero`` and ``period_word_saturated``, and the model's ``ramp_phase`` and ``spur`` with the corrected plant.
   * - U3
     - The flag of an in-lock band step's refinement was cleared only when its count ended, so standby, a retune or START left it set. A step up at the top of the fine bank left -117 codes in the integral. A wake 60 °C away reloads the integral with the preset's fraction, the resumed count read the difference as the step's error and put it into the trim that every boundary shares, and the next in-lock step landed 113 fine codes off and raised LOL. Standby on the edge that issued a step left its band move due until after the wake, where it landed 146 codes off.
     - Loss of lock
     - Standby, a retune and START end a refinement under way. A step issued on the edge that takes standby or a retune is dropped, and a step whose offset the filter takes on that edge moves the band on it, so no band move is left due.
     - The logic-bench cases ``standby_in_step_refinement`` (standby 1 µs after an in-lock step) and ``standby_on_step_edge`` (standby on the edge that issues it), each waking 60 °C warmer, in which the next in-lock step must land within 2.5 fine codes of the plant's step with no LOL. The figures above are from these cases on the RTL of commit 19c5242 (``python3 benches/logic.py`` of commit aca4d2f, RTL around the behavioural plant).
   * - U4
     - After a retune to a channel where the table learns, the sequencer waited 1,024 cycles from the table's first whole sweep. On 22 + 2^-12 one sweep is longer than that and an entry moves at most 1/128 fine LSB a sweep, so a table held on 22.2 while the die warmed from 25 to 85 °C reached LOCK 0.43 fine LSB from the converter's INL.
     - Binding row degraded
     - A retune from a table that held still to a channel where it learns fills the table again on n + 2^-10 through the cold start's path: new gain windows, a frequency check for the fill channel, the settling time and the fill, then a frequency check at the fill's codes for the target and the close. The gain windows are taken again because the fill's gain is checked against them.
     - The logic-bench case ``retune_after_drift``, whose table in use after the retune must lie within 0.25 fine LSB of the plant's INL at 85 °C, and ``integer_retune`` and ``retune_near_integer_refill``, whose retunes to 22 + 2^-10 and 22 + 2^-8 must fill. The 0.43 fine LSB is from ``retune_after_drift`` on the RTL of commit 19c5242 (``python3 benches/logic.py`` of commit aca4d2f, RTL around the behavioural plant).
   * - U5
     - Wakes from -40 to 105 °C kept the cold start's fine step (7.3 MHz at ss).
     - Binding row missed
     - Each check measures the fine step and scales it to the channel.
     - ``model`` rows ``wake_bandwidth_high`` and ``wake_bandwidth_low``.
   * - T4
     - ``adpll_ctrl`` mapped by Yosys to generic gates (``synth -flatten``) gave 127,102 cells and 7,054 flip-flops at commit 19c5242, with 35 multiply-accumulate cells. The fill alone took 79,621 cells, because about ten of its products, up to 64 bits wide, finished in one cycle, although it is a foreground calibration with thousands of cycles to spare. At that size the stock flow would take most of CI's time, and the slow corner's 4 ns with a 5% derate is at risk.
     - Flow rows at risk, CI time
     - The fill's products and divisions, once a sweep and once a zone, share one radix-4 Booth multiplier (14 cycles a product) and one divider, its loop term needs only the fine code times the reciprocal of NORM, and its zone widths are kept to 2^-10 fine LSB. The table keeps, as each zone counts, whether its sum exceeds half its readings, so a sweep's end compares nothing. Band steps are corrected for the bank's bend on a small multiplier while the next division runs. The divisors and sums are as wide as their figures. The same synthesis gives 55,981 cells and 6,460 flip-flops at commit d8b3897, and the cold start locks about 1,500 cycles later (cycle 15,446 on N = 22.2). The fill's zone widths and visits and the table's error sums and readings, which never run together, now share one store of 52 words of 24 bits (``rtl/zone_store.sv``), held by the fill while it runs: 51,681 cells and 5,472 flip-flops at commit f084ce8, with every figure of the logic bench as before. The 30,000 cells aimed at for the flow are not reached. Per block in the same synthesis: the fill 13,778 (its least-squares sums and loop term on every reading about 4,300, its eight code slots about 2,200), the band search 8,516, the table 8,778 (its two step reads about 3,700), the zone store 5,489, the sequencer's own logic about 7,900, the filter 3,848 and the cancellation 2,056. Each remaining part runs every cycle or holds 52 zones, so the next saving changes the fill's or the table's algorithm, not its sharing (``doc/failures.rst``).
     - The cell count in the README (the command is given there), ``tests/test_logic.py`` for the multiplier and the narrow divider, the logic bench and the reset test at commits d8b3897 and f084ce8, the planted fault ``fill_phase_sign`` rewritten for the new fill, and the flow rows once the flow is built (pending).
