Loop model
==========

The loop model is sampled once a reference cycle. It runs the RTL of ``adpll_ctrl`` in Icarus through cocotb against a behavioural plant (``adpll/model/plant.py``), and the plant takes its oscillator curve, converter zones, divider delay and temperature behaviour from block simulations that the model bench (``benches/model.py``) makes at the same corner in the same run. Nothing is carried between corners or between benches.

The plant places every FB edge in time, and the bench top (``adpll/model/harness_top.sv``) raises the logic's FB pin at those times, so the RTL counts the edges itself. An edge that the harness learns of only after its time is raised at once. The count can't tell the two apart, because no REF edge lies between them. An FB edge within 5 ps of a REF edge reaches the count on either side of it at random.

The plant's converter follows the transistor converter's timing in its MODE-high windows. TDC_MODE and TDC_EN change on falling REF edges, so the harness reads them 1 ns after a rising edge as the converter sees them at that edge. A rising edge with TDC_MODE high opens a window and the next one closes it. The word registered on the closing edge is still the one before, and the period is registered on the edge after it, the third rising edge after TDC_MODE rose. This is what the converter's own period sequence gives in the ``tdc_gain`` bench (schematic, ``signoff sim signoff/adpll.toml tdc_gain`` at tt and ss, commit 63a67bf), where the pins held 98, 98, 1659 and 97 at the four rising edges after TDC_MODE rose at tt -40 °C, 86, 86, 1569 and 86 at tt 105 °C, 66, 66, 1230 and 65 at ss -40 °C, and 60, 60, 1259 and 60 at ss 105 °C. A case can replace every period word with a 0 or a saturated word (``period_word``), as a converter whose window closed at once or never closed would give.

Fits at each corner
-------------------

We fit the blocks from sparse points, with one transient for each set of points:

- The oscillator (``dco_sweep.sp``) steps its codes inside one transient and reads the frequency of each segment. Four coarse bands place the channel band, then every band within ±8 of it and eight fine codes on it are measured at the corner's temperature, and a few bands and fine codes at the other two of -40, 25 and 105 °C.
- The ring's period is the band's period plus the fine bank's increment, with a temperature factor for each and a quadratic in temperature through the three points. Each band step near the channel is kept as measured, so the binary carries of the band bank stay in the model.
- The converter's zones are composed for the nominal converter (no mismatch) from its own real conversions with ``adpll/tdc_runs.py``, as the converter bench composes each seed. One 1.6 ns train (2.6 ns at ss) reads sixteen windows in eighth stages across the counter's increment and one 500 ps window that gives every ring node's waveform. Every train fails where a conversion's first edge clocks the converter before the reset of the one before has ended (RSTB), because the window would then open on the reset's release and read short. Each node's sampling delay is fitted to the held values of the nodes in transition, each digitizer switches at its own DC threshold, and the flash levels are fitted to the real FL of the selected node. The composed code of any window then follows. Its steps from 120 to 480 ps are found to 2 fs, and each zone's width is its mean over the times the range crosses it. The codes of the ring's first stage after zero (codes 1 to 3) are left out where the range reaches them, because the ring starts from rest and reads them wider than any later visit of their zones. A second train reads twenty windows over the lock range, 4.37 zones apart, and ``model.composition_misses`` counts those that read another code than the composition where it reads that code nowhere within an eighth of a stage. ``model.empty_zones`` counts the zones that some visit never reads. The plant's stage is the composed half period over 13, and its zones keep their widths from the start of zone 0, so the converter's own offset is not carried (it only moves the lock point).
- The converter's temperature coefficient comes from the stage delay of ``tdc_window.sp`` at the corner's temperature and at the farthest of the three. The plant scales every zone with it.
- The divider delay comes from ``mmd_delay.sp``, where the divider counts 22 (P = 6) from a 5.5 GHz clock through two inverters, with FB loaded as in the loop. It is the delay from the CLKIN rising edge that ends a count to the FB rising edge, on every FB edge after the first, which the start from zero volts leaves arbitrary (``adpll/model/divider.py``). In the model it moves the lock point and the first FB edge after a wake.

The fit is checked against the fine bank's ends at the other two temperatures, which take no part in it (``osc_fit_error_mhz``).

Figures
-------

Every figure of the model bench comes from the model, with the fitted inputs above. None comes from transistors in the loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - ``bandwidth_mhz``, ``peaking_db``
     - ``|H(z)|`` of the sampled loop with two cycles of latency, at the loop gain that the logic calibrated in the relock run with the first FB edge at 2,250 ps (NORM after its last wake, times the true converter gain and the fitted fine step near the loop's code)
   * - ``relock_us``
     - Cold start at the corner's temperature on 5.5 GHz, standby across a 60 °C change, wake, then standby back to the corner's temperature and wake again, with the first FB edge after each wake at 0 to 3,750 ps after its REF edge in 250 ps steps (16 runs). Time from the wake to LOCK, worst of the 32 wakes
   * - ``wake_bandwidth_high_mhz``, ``wake_bandwidth_low_mhz``, ``wake_peaking_db``
     - Cold start at -40 °C and wakes at 20, 80 and 105 °C, and cold start at 105 °C and wakes at 45, -15 and -40 °C, first FB edge at 2,250 ps. ``|H(z)|`` at the loop gain after the last wake, with the converter's stage and the fitted fine step at the last wake's temperature. The higher and the lower bandwidth of the two runs, and the higher peaking
   * - ``spur_dbc``
     - Cold start with its foreground fill on each near-integer channel (22 + 2^-12, 2^-10, 2^-8 and 2^-6), then 16,384 cycles of the oscillator's phase against the ideal clock. The strongest tone, summed over its Hann main lobe, worst of the four channels. The plant is noiseless, so limit cycles are not dithered away
   * - ``ramp_phase_ps``, ``ramp_lol`` (tt)
     - Cold start at -40 °C on 5.5 GHz, then 105 °C reached in 1 ms. The largest phase excursion from the locked phase before the ramp, and the LOL events
   * - ``jitter_ps`` (tt)
     - Estimate on N = 22.2 from 10 kHz to 100 MHz, root sum of the sources below

Results
-------

At commit 0e4ec8a the frequency check of every wake measures the fine step again (``signoff sim signoff/adpll.toml model --corner CORNER``, model):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (25 °C)
     - ss (105 °C)
     - ff (-40 °C)
   * - ``bandwidth_mhz``, ``peaking_db``, loop gain
     - 5.665, 0.735, 1.006
     - 5.596, 0.740, 0.997
     - 5.579, 0.741, 0.995
   * - ``relock_us`` (away, back) and the worst phases (ps)
     - 2.560 (2.356, 2.560), 750 and 0
     - 2.584 (2.008, 2.584), 1,750 and 2,250
     - 2.620 (2.472, 2.620), 3,250 and 3,000
   * - Wakes from -40 °C: band, fine code, loop gain, bandwidth (MHz)
     - 49, 164, 1.010, 5.695
     - 58, 166, 1.007, 5.667
     - 35, 159, 1.002, 5.635
   * - Wakes from 105 °C: band, fine code, loop gain, bandwidth (MHz)
     - 45, 94, 0.996, 5.588
     - 56, 160, 1.026, 5.813
     - 26, 157, 1.000, 5.617
   * - CPU time of the bench (s), beside other benches
     - 1,539
     - 1,390
     - 1,178

On the logic of commit 78e42cf, whose NORM kept the cold start's fine step, the same bench read the higher wake bandwidth as 7.031, 7.297 and 7.238 MHz (loop gain 1.18 to 1.21) and relock over the wake phases as 2.856, 2.824 and 2.784 µs.

The tables below are from earlier commits.

These come from the model, run as ``signoff sim signoff/adpll.toml model --corner CORNER``, at commit 90cace0, on the converter of commit 22b18a8. The plant reads through the nominal converter's composed zones and takes the divider delay measured at the corner. The relock run's cold start at the corner's temperature sets the gains.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (25 °C)
     - ss (105 °C)
     - ff (-40 °C)
   * - Channel band and fine code at 5.5 GHz, after the wakes
     - 47, 145
     - 58, 166
     - 26, 157
   * - Band step near 5.5 GHz (%)
     - 2.89
     - 4.29
     - 1.60
   * - Converter stage from ``tdc_window.sp`` (ps), and its drift (ppm a degree)
     - 10.39, 597
     - 15.03, 385
     - 7.35, 814
   * - Composed stage (ps), widest zone (ps), zones never read
     - 10.41, 8.98, 12
     - 14.38, 15.00, 29
     - 7.33, 3.26, 0
   * - Composed INL against the best line, without a table (LSB)
     - 3.04
     - 2.29
     - 0.72
   * - Divider delay (ps)
     - 22.70
     - 32.57
     - 16.26
   * - Loop gain after calibration
     - 1.012
     - 1.033
     - 1.017
   * - ``bandwidth_mhz``
     - 5.70
     - 5.86
     - 5.74
   * - ``peaking_db``
     - 0.73
     - 0.72
     - 0.73
   * - ``relock_us`` (away, back)
     - 2.68 (1.96, 2.68)
     - 2.18 (2.18, 1.93)
     - 1.78 (1.78, 1.53)
   * - ``spur_dbc`` (channel, offset)
     - -35.7 (22 + 2^-12, 2.14 MHz)
     - -31.0 (22 + 2^-8, 0.98 MHz)
     - -42.4 (22 + 2^-12, 0.49 MHz)
   * - Table residue against the zones' INL (ps), converter gain error (%)
     - 0.42, -0.38
     - 0.99, 0.14
     - 0.14, -0.05
   * - ``jitter_ps``
     - 1.65
     -
     -
   * - ``ramp_phase_ps``, ``ramp_lol``
     - 27.8, 0 (four band steps)
     -
     -
   * - CPU time of the bench (s)
     - 1,092
     - 544
     - 577

The composed converter is coarse at two corners. At tt every stage has one zone of about 8.5 ps and one that is never read, so 12 zones are empty and the INL is 3.0 LSB before the table. At ss it reads two codes a stage of about 7.5 ps each, so 29 zones are empty, and half its ring period (187 ps) is longer than the oscillator's period on the fill channel (182 ps), so the fill writes an arc of 48 zones and keeps the others. The fill takes a code that never occurs inside a sweep as a zone of zero width, so these converters calibrate, and the cold start asserts LOCK at every corner. The spur at ss is the smallest margin, 1.0 dB, because a zone of 7.5 ps leaves a quantization error that no table removes. The background table there learns only where three readings of a zone in four share a sign, which keeps it from following the loop's own response to that staircase (``doc/failures.rst``). The ramp is missed, at 27.8 ps, after three attempts.

At tt the jitter divides as follows, all from the tt run above:

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter in the loop (ps)
     - Free running at 1 MHz (dBc/Hz)
   * - Bias (VBP through the head)
     - 1.21
     - -86.8
   * - Fine code quantization
     - 0.86
     -
   * - Ring stages
     - 0.42
     - -96.8
   * - Converter quantization (composed zones)
     - 0.56
     -
   * - Table residue
     - 0.11
     -
   * - Head
     - 0.11
     - -107.7
   * - Foot
     - 0.08
     - -110.4
   * - Buffer (CLKOUT and DIVCLK)
     - 0.02
     -
   * - MASH residue (converter gain error -0.38%)
     - 0.016
     -
   * - Total (root sum)
     - 1.65
     - -86.3

The bias sets the oscillator's noise. Its VBP carries about 9.6 nV/√Hz of white noise, and the head mirrors the bias branch about 125 times, so its 44 mS turn that into about 0.4 nA/√Hz into TOP, ten times the head's own noise. A larger filter on VBP or a smaller mirror ratio would lower it. The plot by source is ``doc/phase_noise_tt.png`` (``make plots`` from the tt run folder).

With the period window on the converter's timing, the rows read as follows (model, ``signoff sim signoff/adpll.toml model --corner CORNER`` at commit be5089c). Every row keeps its verdict against the figures of commit c4cfd88. The spur moved from -40.19 to -40.41 dBc at tt and from -37.92 to -38.11 dBc at ss, relock at ss from 2.272 to 2.092 µs, and the ramp from 30.64 to 27.81 ps, still over the specification's 25 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``bandwidth_mhz``, ``peaking_db``
     - 5.706, 0.732
     - 5.864, 0.721
     - 5.742, 0.729
   * - ``jitter_ps``
     - 1.5659
     -
     -
   * - ``spur_dbc``
     - -40.41
     - -38.11
     - -41.14
   * - ``relock_us`` (away, back)
     - 2.148 (2.048, 2.148)
     - 2.092 (2.092, 2.060)
     - 2.192 (2.192, 1.532)
   * - ``ramp_phase_ps``, ``ramp_lol``
     - 27.81 (missed), 0
     -
     -
   * - ``loop_gain``
     - 1.0118
     - 1.033
     - 1.0168
   * - ``empty_zones``, ``composition_misses``
     - 0, 0
     - 0, 2 (missed)
     - 0, 1 (missed)
   * - CPU time of the bench (s), wall time (min)
     - 973, 6.0
     - 829, 6.2
     - 770, 5.6

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from simulated sensitivities and device noise. Each source of the oscillator has its own sensitivity and its own ``.noise`` run. The sensitivities come from charge kicks, each a walk across the cycle in one transient, and the noise from ``.noise`` on the source's own devices, held at the transient's node voltages at twelve points of the cycle. A source that enters the ring through another node takes its transfer to that node.

.. list-table::
   :header-rows: 1

   * - Source
     - Sensitivity
     - Noise
   * - Ring stages
     - 20 kicks of 5 fC into OUTP (``dco_kicks.sp``). The six nodes of the ring are taken as equal, shifted in phase
     - ``dco_noise.sp``, the last stage with its banks, current into its outputs
   * - Head and foot
     - 40 kicks of 5 fC into TOP and BOT in turn (``dco_probe_kicks.sp``)
     - ``dco_supply_noise.sp``, the head and the foot alone, each between held nodes, current into TOP and BOT
   * - Bias
     - The head's transconductance from VBP (the same ``.noise`` run) times the mean sensitivity of TOP
     - ``bias_noise.sp``, the bias cell with its 1 pF on VBP, the head's gate and the converter heads on VBT, voltage on VBP, fitted up to 100 MHz
   * - Buffer
     - 98 kicks of 0.1 fC, taking turns over XP, XN, Y1, Y2, Z1, CLKOUT and DIVCLK, each read as the shift of the next CLKOUT and DIVCLK rising edges against the ring
     - ``clkbuf_noise.sp``, the buffer with those seven nodes held, current into each

The decks reach TOP, BOT and the buffer's inner nodes through copies of ``dco`` and ``clkbuf`` with those nodes brought out as ports, which the bench writes from ``spice/dco.sp`` and the corner's netlist (``adpll/model/netlist.py``). The head and the foot are cut from the same file, so no device is typed twice.

The bias has no power near the ring's harmonics, because its filter takes it out, so only the mean of TOP's sensitivity counts for it. The buffer keeps no memory of a kick. Its white noise gives each edge a time error of its own, and its slow noise moves every edge alike. The CLKOUT part is added at the output, outside the loop. The DIVCLK part is read by the divider once a reference cycle, so its white part folds into 125 MHz, and it reaches the output through the closed loop. The two parts are taken as independent, which overstates the in-band share of the stage they have in common. The kicks of 0.1 fC read each edge to about 40 fs, so nodes that move no edge still show a small sensitivity and the buffer's figure is an upper estimate. A larger kick is not linear on these nodes of a few fF, and 5 fC read up to seventy times the sensitivity in a scratch run at tt.

The other sources are:

- Converter quantization, from the composed zone widths, at the detector.
- Oscillator quantization, the fine code's rounding held for a cycle.
- MASH residue after cancellation, with the converter gain error that the logic's calibration left.
- Table residue, the rms of the difference between the table that the fill left and the composed zones' own INL.

Run time
--------

The bench runs its parts on three worker processes (``WORKERS`` in ``benches/model.py``), each part in its own folder of the run and every ngspice run on one thread. A part starts once the parts it needs have finished, in the order of the table below, so the composition's train starts as soon as the stage delay, the counter's increment and the idle state are known, and the checking train runs beside it. The scenarios wait for every fit, and each has its own cocotb and Icarus folder under ``harness/``. The printed figures are the same as when every part ran in turn on one process.

.. list-table::
   :header-rows: 1

   * - Part
     - Needs
     - Wall time at tt, ss (s)
   * - ``converter timing``: ``tdc_window.sp`` at the corner's temperature, then the counter's increment
     -
     - 137, 135
   * - ``idle converter``: the train deck with no window for 20 ns
     -
     - 93, 97
   * - ``composition``: the train of sixteen windows and the ring's window
     - converter timing, idle converter
     - 468, 600
   * - ``composition check``: the train of twenty windows over the lock range
     - converter timing, idle converter
     - 531, 636
   * - ``oscillator``: the four ``dco_sweep.sp`` transients
     -
     - 233, 210
   * - ``far stage``: ``tdc_window.sp`` at the farthest temperature
     -
     - 77, 65
   * - ``divider``: ``mmd_delay.sp``
     -
     - 107, 136
   * - ``ramp`` (tt)
     - the fits above
     - 176
   * - ``relock``, and ``spur`` on each of the four channels
     - the fits above
     - 19 and 24 to 33, 12 and 20 to 24
   * - ``ring noise``, ``supply noise``, ``buffer noise`` (tt)
     - oscillator, and ring noise for the other two
     - 97, 136, 228

These times come from ``signoff sim signoff/adpll.toml model --corner tt`` and ``--corner ss`` at commit df55d3d, on a machine with a load of about nine on its eight cores. The bench took 13.7 minutes (2,348 CPU-seconds) at tt and 13.4 minutes (1,922) at ss. On the same machine the bench of commit 4713dd6, which ran its parts in turn beside one thread for the fits and the check, took 22.1 minutes and 1,922 CPU-seconds at tt. At tt the three workers are busy to the end, so the wall time is about a third of the CPU time. At ss the composition and its check set it, because they are the longest part and they start together.

Planted fault
-------------

``tests/faults/fine_msb_double.patch`` sizes the fine bank's top bit at twice its weight, a slip in ``xschem/dco_fine.sch``. The band search then reads the fine step across the top bit, 2.84 MHz a code at tt where one code moves the ring by about 1.5 MHz, so the normalised loop gain falls to 0.52 and the bandwidth to 2.68 MHz, and the ``bandwidth`` row fails. Where the loop settles across the top bit's carry instead, the gain there is several times nominal and the row fails high. This was run at tt on a patched copy of commit 0c215a8 plus the resized patch, with the cold start and wakes only. The patch still applies at commit 42aa11a. The composed zones, the measured divider delay and the new noise sources take no part in the band search's reading of the fine step, so the fault still moves the bandwidth out.
