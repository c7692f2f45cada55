Loop model
==========

The loop model is sampled once a reference cycle. It runs the RTL of ``adpll_ctrl`` in Icarus through cocotb against a behavioural plant (``adpll/model/plant.py``), and the plant takes its oscillator curve, converter stage delay and temperature behaviour from block simulations that the model bench (``benches/model.py``) makes at the same corner in the same run. Nothing is carried between corners or between benches.

Fits at each corner
-------------------

We fit the blocks from sparse points, with one transient for each set of points:

- The oscillator (``dco_sweep.sp``) steps its codes inside one transient and reads the frequency of each segment. Four coarse bands place the channel band, then every band within ±8 of it and eight fine codes on it are measured at the corner's temperature, and a few bands and fine codes at the other two of -40, 25 and 105 °C.
- The ring's period is the band's period plus the fine bank's increment, with a temperature factor for each and a quadratic in temperature through the three points. Each band step near the channel is kept as measured, so the binary carries of the band bank stay in the model.
- The converter's stage delay comes from ``tdc_window.sp`` at the corner's temperature and at the farthest of the three, which gives its temperature coefficient. The 52 zones are a quarter stage each.
- The divider delay is a fixed 23 ps. In the model it only moves the lock point.

The fit is checked against the fine bank's ends at the other two temperatures, which take no part in it (``osc_fit_error_mhz``).

Figures
-------

Every figure of the model bench comes from the model, with the fitted inputs above. None comes from transistors in the loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - ``bandwidth_mhz``, ``peaking_db``
     - |H(z)| of the sampled loop with two cycles of latency, at the loop gain that the logic's own cold start calibrated (NORM after the run, times the true converter gain and the fitted fine step near the loop's code)
   * - ``relock_us``
     - Cold start at the corner's temperature on 5.5 GHz, standby across a 60 °C change, wake, then standby back to the corner's temperature and wake again. Time from the wake to LOCK, worst of the two
   * - ``spur_dbc``
     - Cold start with its foreground fill on each near-integer channel (22 + 2^-12, 2^-10, 2^-8 and 2^-6), then 16,384 cycles of the oscillator's phase against the ideal clock. The strongest tone, summed over its Hann main lobe, worst of the four channels. The plant is noiseless, so limit cycles are not dithered away
   * - ``ramp_phase_ps``, ``ramp_lol`` (tt)
     - Cold start at -40 °C on 5.5 GHz, then 105 °C reached in 1 ms. The largest phase excursion from the locked phase before the ramp, and the LOL events
   * - ``jitter_ps`` (tt)
     - Estimate on N = 22.2 from 10 kHz to 100 MHz, root sum of the sources below

Results
-------

These come from the model, run as ``signoff sim signoff/adpll.toml model --corner CORNER`` at commit 6b52be4, where the fill counts only the zones it crosses whole, the wake's band correction reaches seven steps and aims at mid-bank, and the in-lock band steps share a trim. The relock run's cold start at the corner's temperature sets the gains.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (25 °C)
     - ss (105 °C)
     - ff (-40 °C)
   * - Channel band and fine code at 5.5 GHz, after the wakes
     - 47, 145
     - 58, 165
     - 26, 157
   * - Band step near 5.5 GHz (%)
     - 2.89
     - 4.29
     - 1.60
   * - Converter stage (ps), and its drift (ppm a degree)
     - 10.39, 603
     - 15.03, 386
     - 7.35, 818
   * - Loop gain after calibration
     - 1.011
     - 1.033
     - 1.017
   * - ``bandwidth_mhz``
     - 5.70
     - 5.86
     - 5.75
   * - ``peaking_db``
     - 0.73
     - 0.72
     - 0.73
   * - ``relock_us`` (away, back)
     - 2.91 (2.91, 2.19)
     - 2.22 (2.22, 2.12)
     - 2.20 (2.20, 2.15)
   * - Phase error when the loop closes after the wake (UI, away and back)
     - 11.3, 7.9
     - 5.1, 12.0
     - 6.4, 5.7
   * - ``spur_dbc`` (channel, offset)
     - -37.0 (22 + 2^-12, 4.27 MHz)
     - -39.6 (22 + 2^-10, 11.7 MHz)
     - -36.7 (22 + 2^-12, 0.671 MHz)
   * - Table residue (ps), converter gain error (%)
     - 0.15, 0.04
     - 0.20, -0.10
     - 0.11, 0.10
   * - ``jitter_ps``
     - 0.98
     -
     -
   * - ``ramp_phase_ps``, ``ramp_lol``
     - 53.6, 0 (four band steps)
     -
     -
   * - CPU time of the bench (s)
     - 605
     - 367
     - 364

The ramp at tt is missed (``doc/failures.rst``). Its first in-lock band step leaves 46 ps and the later three 18 to 28 ps, and the lock point drifts by about 27 ps over the ramp, because PHASE_TARGET is held in fine LSB while the converter's stage grows with temperature. Relock depends on how far the phase has to be pulled in, which is set by where the sequence leaves the phase at the close. The tt figure has 0.09 µs to spare. At tt the jitter divides as follows: fine code 0.86 ps, oscillator 0.42 ps, converter 0.19 ps, table 0.04 ps and MASH residue 0.002 ps (converter gain error 0.04%). The free-running oscillator reads -96.9 dBc/Hz at 1 MHz. The plot by source is ``doc/phase_noise_tt.png`` (``make plots`` from the tt run folder).

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from simulated sensitivities and device noise:

- Oscillator. Twenty charge kicks of 5 fC into OUTP, one every four periods, walk across the cycle in one transient and give the impulse sensitivity. ``.noise`` on the last stage with its banks, opened at twelve bias points of the cycle, gives the white and flicker noise current at the output. The six nodes of the ring are taken as equal, shifted in phase. The head, the foot, the bias and the buffer are not among the sources.
- Converter quantization, from the zone widths, at the detector.
- Oscillator quantization, the fine code's rounding held for a cycle.
- MASH residue after cancellation, with the converter gain error that the logic's calibration left.
- Table residue, the rms of the table that the fill left on a converter with equal zones.

Planted fault
-------------

``tests/faults/fine_msb_double.patch`` sizes the fine bank's top bit at twice its weight, a slip in ``xschem/dco_fine.sch``. The band search then reads the fine step across the top bit, 2.84 MHz a code at tt where one code moves the ring by about 1.5 MHz, so the normalised loop gain falls to 0.52 and the bandwidth to 2.68 MHz, and the ``bandwidth`` row fails. Where the loop settles across the top bit's carry instead, the gain there is several times nominal and the row fails high. This was run at tt on a patched copy of commit 0c215a8 plus the resized patch, with the cold start and wakes only.
