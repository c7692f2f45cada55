Crossings
=========

The project's corners pair slow transistors with the hot end, the low supply and the large capacitors
(ss, 0.665 V, 105 °C, cscale 1.1), and fast transistors with the cold end, the high supply and the small
capacitors (ff, 0.735 V, -40 °C, cscale 0.9). The specification's ranges also allow these to be crossed.
We run each analog block's shortest bench once at four such points, outside CI, with ``make crossings``.
Every figure below comes from the schematic, each block at transistor level in its own bench, from
``make crossings`` at commit 9e43ceb.

Points
------

===========  =======  ==========  ================  ======  ==================================================
Point        Process  Supply (V)  Temperature (°C)  cscale  Settings of ``signoff sim``
===========  =======  ==========  ================  ======  ==================================================
ss_cold      ss       0.665       -40               1.1     ``--corner ss --at temp=-40``
ff_hot_low   ff       0.665       105               0.9     ``--corner ff --at temp=105 --at vdd=0.665``
ss_cscale    ss       0.665       105               0.9     ``--corner ss --at temp=105 --at cscale=0.9``
ff_cscale    ff       0.735       -40               1.1     ``--corner ff --at temp=-40 --at cscale=1.1``
===========  =======  ==========  ================  ======  ==================================================

The two cscale points set the capacitors against the transistors and keep the corner's own supply and
temperature. Each runs at that one temperature.

Note that the rows of ``bands`` and ``tdc_gain`` are judged at both temperature ends of every corner, so
ss at -40 °C is a point that CI already runs for those two benches. There they gave exactly the figures that
the README lists for ss -40 °C. The point is new for the power bench and the divider.

Benches
-------

================================  ===========================  ===============================================================
Block                             Bench                        What it reads
================================  ===========================  ===============================================================
Oscillator, band and fine banks   ``bands``                    band 0 at both fine ends, each band bit alone, the carries and
                                                               the top code in one transient, through the buffer
Bias                              ``bands``, its bias run      VBP and VBT, and their settling from the enable
Clock buffer                      ``power``                    codes set for 6.5 GHz, CLKOUT's duty cycle into 20 fF with the
                                                               divider and converter running
Divider                           ``mmd_count.sp`` at 6.5 GHz  every P from 0 to 15 loaded after a large jump, each FB period
                                                               counted against 16 + P
Converter                         ``tdc_gain``                 gain window, REF-first and FB-first 300 ps windows, and the
                                                               in-lock period sequence
================================  ===========================  ===============================================================

The converter's own ``tdc`` bench took 2,936 to 3,540 CPU-seconds a temperature at tt in CI, so
``tdc_gain`` stands in for it. The divider has no bench in the configuration. Its deck is run by
``benches/crossings.py --divider`` on the header and cells that signoff wrote for the power run of the same
point, with ``fclk`` set to 6.5 GHz in place of the deck's 5.55 GHz. No row judges it, so the deck's own
count is read: no count error and all 16 moduli seen.

Every bench run here takes the supply from ``SIGNOFF_VDD`` and the temperature, supply and cscale from the
header that signoff writes (``.temp``, ``.param vdd``, ``.param cscale``). None of their decks sets a
temperature of its own, so each setting above reaches them. The run folders' headers carry each point's
values, and the figures follow them: at ff 105 °C the top band reads 10.31 GHz at 0.665 V against
11.65 GHz at 0.735 V in the README's table. Benches not run here differ:

- ``model`` takes the corner's temperature as its reference, but also runs the oscillator and the
  converter's stage at two fixed temperatures of its own out of -40, 25 and 105 °C, each with a ``.temp``
  placed after the header, and its ramp spans -40 to 105 °C. So ``--at temp`` sets only part of what it
  simulates.
- The noise and kick decks (``dco_sweep``, ``dco_kicks``, ``dco_probe_kicks``, ``dco_noise``,
  ``dco_supply_noise``, ``bias_noise``, ``clkbuf_noise``) set ``.temp {temp_c}`` after the header, with
  25 °C by default, so run alone they ignore ``--at temp``.
- ``tdc`` and ``loop`` read ``SIGNOFF_TEMP`` and follow it.

Results
-------

Every block works at every point, and every row that its bench prints is met. Nothing goes to
``signoff/pending`` from these runs.

Oscillator and bias (``bands``):

==============================================  ============  ===========  ===========  ===========  ===========
Figure                                          Limit         ss_cold      ff_hot_low   ss_cscale    ff_cscale
==============================================  ============  ===========  ===========  ===========  ===========
lowest frequency, band 0 fine 0 (GHz)           at most 4.25  1.6216       2.8168       1.7952       3.2397
highest frequency, band 63 fine 255 (GHz)       at least 6.5  7.9255       10.306       7.5438       13.347
least overlap of adjacent bands (%)             at least 10   29.90        70.77        52.15        66.81
band of the least overlap                                     47           47           47           31
composition error at the carries (%)            at most 1     0.216        0.549        0.540        0.376
band step at band 32 (%)                                      2.090        1.777        1.990        1.876
fine step at band 32 (MHz)                                    0.3518       1.0828       0.4982       1.2253
bias settling from the enable (ns)              at most 100   76.36        35.39        62.07        32.98
VBP (V)                                                       0.2504       0.2052       0.2089       0.2658
==============================================  ============  ===========  ===========  ===========  ===========

Buffer and blocks at 6.5 GHz (``power``):

==============================================  ============  ===========  ===========  ===========  ===========
Figure                                          Limit         ss_cold      ff_hot_low   ss_cscale    ff_cscale
==============================================  ============  ===========  ===========  ===========  ===========
band, fine                                                    60, 112      49, 175      60, 192      42, 104
CLKOUT (GHz)                                                  6.4920       6.5005       6.4886       6.4999
CLKOUT duty cycle (%)                           45 to 55      52.3         52.0         52.5         51.9
FB (MHz)                                                      249.62       250.01       249.53       249.99
analog power (mW)                               at most 30    3.849        6.552        3.956        10.242
buffer power (mW)                                             0.100        0.102        0.090        0.137
FB after REF in the measured cycle (ps)                       484          -1009        -881         -1073
VBP during a conversion against after it (µV)                 25.3         2.1          35.9         0.7
==============================================  ============  ===========  ===========  ===========  ===========

Divider (``mmd_count.sp`` at 6.5 GHz):

==============================================  ============  ===========  ===========  ===========  ===========
Figure                                          Limit         ss_cold      ff_hot_low   ss_cscale    ff_cscale
==============================================  ============  ===========  ===========  ===========  ===========
count errors                                    0             0            0            0            0
moduli seen                                     16            16           16           16           16
FB periods counted                                            20           19           19           20
CLKIN to FB (ps)                                              27.51        19.91        28.56        17.43
supply (µA)                                                   22.28        26.79        22.75        29.10
==============================================  ============  ===========  ===========  ===========  ===========

Converter (``tdc_gain``):

==============================================  ============  ===========  ===========  ===========  ===========
Figure                                          Limit         ss_cold      ff_hot_low   ss_cscale    ff_cscale
==============================================  ============  ===========  ===========  ===========  ===========
stage delay (ps)                                              12.662       9.601        11.979       7.870
gain window, MODE high (fine LSB)               1024 to 2560  1235         1638         1302         2005
OVF                                             0             0            0            0            0
300 ps window, REF first (fine LSB)                           66           95           64           124
300 ps window, FB first (fine LSB)                            -66          -95          -64          -124
FB-first error (fine LSB)                       at most 1     0            0            0            0
codes at rises 1 to 4                                         66, 66,      95, 95,      64, 64,      124, 124,
                                                              1230, 65     1636, 94     1300, 64     2000, 123
period edge                                     3             3            3            3            3
reset end before MODE rises (ps)                              -114.1       879.0        394.3        886.3
reset end before MODE falls (ps)                              148.3        1164.3       673.2        1168.7
==============================================  ============  ===========  ===========  ===========  ===========

Slow and cold is the tightest point for most blocks. It has the narrowest overlap, the slowest bias
settling (76 of 100 ns) and the fewest gain-window counts (21% over the 1,024 that the sequencer accepts).
It is also the one point where TDC_MODE rises 114 ps before the converter's reset ends, as the README
records for ss -40 °C, and the period still reaches the pins on the third rising edge.

At ff 105 °C the low supply takes the bottom band from 3.253 to 2.817 GHz and the top band from 11.654 to
10.306 GHz against the README's figures at 0.735 V, which is further from both band limits. Against the corners, the
small capacitors at ss raise the top band at 105 °C from 7.165 to 7.544 GHz, and the large ones at ff lower
the gain window at -40 °C from 2054 to 2005 and the bottom band from 3.787 to 3.240 GHz. Each moves away
from its limit.

The power bench places REF for the typical corner, so FB lands where the divider's start puts it. At three
points FB comes 0.9 to 1.1 ns before REF, and the converter reads a long FB-first window in the measured
cycle. Power and duty cycle are judged all the same, but the converter's share and the VBP figure belong to
different windows at each point. VBP moves by 25 and 36 µV during a conversion at the two ss points, against
4.2 µV at tt. No row judges this, and we have not separated the window's share from the corner's.

CPU time
--------

Each figure is the CPU time of one command with its children, in seconds, with two commands running at a
time on a machine shared with other work. The whole target took 3,375 CPU-seconds and 29 minutes.

==========  =======  ==========  =========  =========
Run         ss_cold  ff_hot_low  ss_cscale  ff_cscale
==========  =======  ==========  =========  =========
bands       85       91          103        116
power       260      263         340        328
divider     160      161         166        155
tdc_gain    298      317         263        269
==========  =======  ==========  =========  =========

Commands
--------

``make crossings`` runs ``python3 benches/crossings.py``, which runs the four points two at a time and each
point's benches in turn, writing ``build/crossings/results.txt``. Each command runs under ``nice -n 10``.
For ss_cold they are::

   signoff sim signoff/adpll.toml bands --corner ss --at temp=-40 -j 1 --out build/crossings/ss_cold/bands
   signoff sim signoff/adpll.toml power --corner ss --at temp=-40 -j 1 --out build/crossings/ss_cold/power
   python3 benches/crossings.py --divider build/crossings/ss_cold/divider build/crossings/ss_cold/power/spec/power/ss_temp_-40.0
   signoff sim signoff/adpll.toml tdc_gain --corner ss --at temp=-40 -j 1 --out build/crossings/ss_cold/tdc_gain

The other points use the same commands with their own settings from the table of points and their own
folder under ``build/crossings/``. The divider reads the power run's folder for that point
(``ff_temp_105.0_vdd_0.665``, ``ss_cscale_0.9_temp_105.0`` and ``ff_cscale_1.1_temp_-40.0``).

Not run
-------

- The converter's ``tdc`` bench (mismatch seeds, INL after the table, history and composition), which
  ``tdc_gain`` stands in for.
- The ``model`` and ``loop`` benches, which are no block's bench.
- The cscale points at the corner's other temperature end, and any point with the wire load changed.
