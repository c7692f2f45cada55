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

These come from the model, run as ``signoff sim signoff/adpll.toml model --corner CORNER`` at commit 048211a, where the fill counts only the zones it crosses whole, the wake's band correction reaches seven steps and aims at mid-bank, the in-lock band steps share a trim, the learnt steps are corrected for the fine bank's bend, and the phase target follows the converter's stage in lock. The relock run's cold start at the corner's temperature sets the gains.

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
     - 5.87
     - 5.75
   * - ``peaking_db``
     - 0.73
     - 0.72
     - 0.73
   * - ``relock_us`` (away, back)
     - 2.55 (2.55, 2.00)
     - 2.29 (2.29, 2.04)
     - 1.89 (1.52, 1.89)
   * - ``spur_dbc`` (channel, offset)
     - -36.9 (22 + 2^-12, 4.27 MHz)
     - -39.8 (22 + 2^-10, 11.7 MHz)
     - -37.3 (22 + 2^-12, 0.656 MHz)
   * - Table residue (ps), converter gain error (%)
     - 0.16, 0.03
     - 0.21, 0.25
     - 0.12, -0.01
   * - ``jitter_ps``
     - 0.98
     -
     -
   * - ``ramp_phase_ps``, ``ramp_lol``
     - 27.3, 0 (four band steps)
     -
     -
   * - CPU time of the bench (s)
     - 593
     - 330
     - 403

The ramp at tt is missed (``doc/failures.rst``). The lock point now holds in time, because the target follows a REF-period window of the converter taken every 256 cycles in lock, and the bend correction brought the first in-lock step from 46 ps to about 20 ps. The worst excursion, 27.3 ps, comes at the step from band 47 to 48, which is still about 2 codes long when it is crossed. Relock depends on how far the phase has to be pulled in, which is set by where the sequence leaves the phase at the close. At tt the jitter divides as follows: fine code 0.86 ps, oscillator 0.42 ps, converter 0.19 ps, table 0.04 ps and MASH residue 0.001 ps (converter gain error 0.03%). The free-running oscillator reads -96.9 dBc/Hz at 1 MHz. The plot by source is ``doc/phase_noise_tt.png`` (``make plots`` from the tt run folder).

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
