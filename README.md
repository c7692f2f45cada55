# Fractional-N ring ADPLL on ASAP7

This is a fractional-N all-digital PLL that serves as the general clock generator of a system on chip. It covers 4.25 to 6.5 GHz from a 250 MHz reference, on ASAP7 low-threshold FinFETs at 0.7 V. A three-stage differential ring is tuned by a 6-bit band bank and an 8-bit fine bank. A gated 13-stage ring converter with a three-comparator flash measures the phase of the divided clock, and a sub-zone correction table removes the converter's nonlinearity and tracks temperature in background. The divider is four 2/3 cells driven by a MASH 1-1 modulator. The bias has two branches from one reference, VBP for the oscillator's head and VBT for the converter's ring, so that conversion bursts do not pull the oscillator.

```
 REF 250 MHz ─┬──────────────────────────────────────┐
              │                                      ▼
              │   ┌─────────┐ SIGN CNT PH FL ┌─────────────────────────────┐ BAND[5:0] ┌─────────┐  ┌────────┐
              └──►│   tdc   ├───────────────►│ adpll_ctrl (SystemVerilog)  ├──────────►│   dco   ├─►│ clkbuf ├─► CLKOUT
          FB ────►│ 13-stage│   FB (count)   │ decode, table, fill, QE     │ FINE[7:0] │ 3-stage │  └───┬────┘
              ▲   │ gated   │                │ cancel, MASH, PI, search,   │           │  ring   │      │ DIVCLK
              │   └────▲────┘                │ lock, sequencer, registers  │           └────▲────┘      │
              │        │ VBT                 └──────────────┬──────────────┘                │ VBP       │
              │        │      P[3:0] (launched on REF fall) │            ┌──────┐           │           │
              └────────┼── mmd (4 × div23, loaded by FB) ◄──┴────────────│ bias ├───────────┘           │
                       │      ▲                                          └──┬───┘                       │
                       └──────┼─────────────────────────────────────────────┘                           │
                              └─────────────────────────────────────────────────────────────────────────┘
```

The logic computes each code two reference cycles after the window that it reads: the converter word is registered on the REF edge after its conversion and filtered in the next cycle. With CTRL bit 7 (AUTO) set, its reset value, the sequencer runs the cold start (converter gain, band search, fine and band steps, foreground fill on a near-integer channel, preset for the target), standby with every code kept, wake and retune. The registers, modes and sequences are in `doc/registers.rst`, and the model in `doc/model.rst`.

## Results

Every figure below names the run that made it and says where it comes from. "Schematic" means one block at transistor level in its own bench. "Model" means the sampled loop model, which runs the RTL in Icarus through cocotb against a behavioural plant fitted to block simulations made in the same bench at the same corner. "Transistors" means every analog block at transistor level in ngspice with the logic in the loop through d_cosim. Nothing comes from an extracted layout, because nothing analog is drawn. Runs named `signoff sim` were made with `signoff sim signoff/adpll.toml BENCH --corner CORNER` while the blocks were designed, and the CI run of this tree judges every row again.

### Bands, power and converter (schematic)

| Row | Limit | Worst figure | Where | Margin | Run |
|---|---|---|---|---|---|
| band_low: lowest frequency | at most 4.25 GHz | 3.787 GHz | ff, -40 °C | 0.46 GHz | `bands`, every corner at -40 and 105 °C, commit bca9f4a |
| band_high: highest frequency | at least 6.5 GHz | 7.165 GHz | ss, 105 °C | 0.67 GHz | same |
| band_overlap: adjacent bands | at least 10% | 29.9% | ss, -40 °C | 19.9 points | same |
| power: analog blocks at 6.5 GHz | at most 30 mW | 6.27 mW | tt | 23.7 mW | `power` in the clean-clone CI run of commit 8317058 |
| tdc_inl | at most 0.25 coarse step | 0.2526 (missed) | tt, 105 °C, worst of five seeds | | `tdc` in the clean-clone CI run of commit 1dc81af, through a composition from the converter's own conversions (below) |
| crossings: the rows of `bands`, `power` and `tdc_gain`, and the divider's 16 moduli at 6.5 GHz | each row's limit, no count error | every row met, no count error | ss -40 °C, ff 105 °C at 0.665 V, cscale 0.9 at ss and 1.1 at ff | | `make crossings` at commit 9e43ceb (`doc/crossings.rst`) |
| wire2x: every row with every wire load doubled | each row's limit | missed: the converter bench at tt, -40 °C (tdc_order 18, tdc_history 9, tdc_composition 163, tdc_inl not measured), loop_period_window (own row) 2.2 fine LSB at tt, and loop_held_error and ramp_phase, as at wire 1; relock 2.752 µs at ss, met | every corner | | `signoff sim` with `--at wire=2`: bands, tdc_gain, power, model and the loop at tt at commit 52f8540, the loop at ss and ff at commit 803a8ca, the converter bench at -40 °C at commit e0bb4fb; schematic, model, and transistors in the loop (`doc/margins.rst`, `make wire2x`) |

| Corner, temperature | fmin (GHz) | fmax (GHz) | Overlap (%) | Composition error at the carries (%) | Bias settling (ns) |
|---|---|---|---|---|---|
| tt, -40 °C | 2.526 | 10.801 | 56.8 | 0.377 | 45.3 |
| tt, 105 °C | 2.246 | 9.301 | 61.0 | 0.565 | 48.6 |
| ss, -40 °C | 1.622 | 7.926 | 29.9 | 0.216 | 76.4 |
| ss, 105 °C | 1.521 | 7.165 | 41.2 | 0.534 | 74.9 |
| ff, -40 °C | 3.787 | 13.918 | 73.6 | 0.567 | 27.1 |
| ff, 105 °C | 3.253 | 11.654 | 74.6 | 0.747 | 30.8 |

The power splits into oscillator 5.76 mW, buffer 0.11 mW, divider 0.02 mW, converter 0.24 mW and bias 0.13 mW, with CLKOUT at 6.495 GHz (BAND 53, FINE 105) and a duty cycle of 52.1%. The converter's share was 0.10 mW at commit 3e769b8, before the ring's repair and the digitizer latches. The converter's train deck at tt, -40 °C (converter, bias block and input inverters on one supply, a 300 ps window every 4 ns) draws 351 µA idle and 401 µA on average, and 399.7 µA without the digitizer latches and 401.3 µA without the buffers' clearing, so these devices add under 0.4% and most of the current is static. The rise has not been broken down by device yet (scratch runs of that deck at commit b022fc7). During a conversion VBP moves by 4.2 µV, about 24 kHz of the oscillator. The tuning curves at tt are plotted in `doc/tuning_tt.png` (`make plots`, from the `bands` bench).

The converter's own gates come from the `tdc_gain` bench (schematic, nominal devices, 0.15 fF of wire on every internal net) at every corner and both temperature ends, in the clean-clone CI run of commit 8317058, and at ss with the wire load doubled (`signoff sim signoff/adpll.toml tdc_gain --corner ss --at wire=2` at commit 3745d55, on the same ring):

| Corner, temperature | Stage delay (ps) | MODE-high count of one REF period (fine LSB) | OVF | 300 ps window, REF-first and FB-first (fine LSB) | FB-first error (fine LSB) |
|---|---|---|---|---|---|
| tt, -40 °C | 9.44 | 1666 | 0 | 98, -98 | 0 |
| tt, 105 °C | 9.99 | 1569 | 0 | 86, -86 | 0 |
| ss, -40 °C | 12.66 | 1235 | 0 | 66, -66 | 0 |
| ss, 105 °C | 12.36 | 1260 | 0 | 60, -59 | 1 |
| ff, -40 °C | 7.69 | 2054 | 0 | 129, -129 | 0 |
| ff, 105 °C | 8.50 | 1854 | 0 | 110, -110 | 0 |
| ss, -40 °C, wire 2 | 13.55 | 1147 | 0 | 54, -54 | 0 |
| ss, 105 °C, wire 2 | 13.20 | 1171 | 0 | 47, -47 | 0 |

Every ring stage is starved at its head and at its foot, both from a branch of their own on VBT (`tdc_ring_bias`), with 40 nm switches, and node 0's NAND is sized like the inverters. The slow end is ss -40 °C, where VBT's current is 0.58 of its value at tt. The gain window must still read at least 1,126 there with the wire load doubled (10% over the 1,024 that the sequencer accepts), which holds the stage at tt to 9.4 to 10.0 ps, under the plan's 10 to 12 ps. The window holds OVF low at every corner, and FB-first windows read within one LSB of REF-first ones. The runs took 113 to 132 CPU-seconds a corner. Nodes 0 and 12 pass regenerating latches, and nodes 1 to 11 close their digitizers into latches under one enable once the samplers hold and the ring gate has shut, so a node held at its threshold is read one way by the counter, PH, the selection and RSEL. While the converter resets, the flash buffers' diodes are emptied and the rising buffer's output is parked at VDD. The converter has 838 FinFETs, 53 more than before (44 in the latches, 6 in their enable and 3 in the buffers' clearing).

The same bench drives the converter with the sequence of the in-lock period window: FB 300 ps after every REF rise, TDC_MODE rising on the REF fall after one window and falling on the REF fall two rises later, through an inverter like REF and FB. It prints the codes at the pins just before each of the four rising edges after TDC_MODE rose, the edge that carries the period (`tdc_period_edge`, which must be 3, as the model's plant delivers it), and the time from the end of the converter's reset to each change of TDC_MODE. The figures come from `signoff sim signoff/adpll.toml tdc_gain` at tt and ss at commit 63a67bf and at ff at commit 119490b (schematic):

| Corner, temperature | Codes at rises 1 to 4 | Period edge | Reset end before MODE rises, falls (ps) |
|---|---|---|---|
| tt, -40 °C | 98, 98, 1659, 97 | 3 | 610, 885 |
| tt, 105 °C | 86, 86, 1569, 86 | 3 | 679, 963 |
| ss, -40 °C | 66, 66, 1230, 65 | 3 | -114, 148 |
| ss, 105 °C | 60, 60, 1259, 60 | 3 | 169, 447 |
| ff, -40 °C | 129, 129, 2048, 128 | 3 | 1001, 1284 |
| ff, 105 °C | 110, 110, 1852, 110 | 3 | 997, 1284 |

At ss -40 °C the readout and reset of a 300 ps window end 114 ps after the REF fall, so TDC_MODE rises while the edge flops are still held in reset. REF and FB are both low then, so neither of the converter's clocks moves, and the period still arrives on the third edge. The period read after an ordinary window is up to 7 LSB (0.4%) under the gain window's reading from the idle converter at -40 °C. The tracking takes its reference from its own first period, so only the ratio of later periods to it counts. The period sequence and its idle run add about 110 CPU-seconds a temperature to the bench.

The `tdc` bench runs real conversions at tt, -40 and 105 °C as three parallel ngspice processes, every train converting once every 1.6 ns at the 2 ps largest step. Every train starts from the idle converter with its bias settled, which the train deck with no window runs for 20 ns once a temperature. On the nominal devices one train of 104 windows crosses half a ring period in eighth-stage steps (`tdc.fl_missing`), and its closing 500 ps window gives the stage delays by direction. Four of its windows next to stage boundaries are read again in a 4 ns train and alone (`tdc.history_lsb`). Each of five mismatch seeds runs ten windows across the counter's increment, which also compose the seed's transfer, and after the logic's own fill and background refresh ten windows across the zones of its worst INL. The figures below come from the clean-clone CI run of commit 8317058 (schematic, 838 FinFETs):

| Row | Limit | -40 °C | 105 °C |
|---|---|---|---|
| stage delay, rising, falling and node 0 (ps) | within 2% | 9.51, 9.53, 9.53 | 10.01, 10.07, 10.16 |
| tdc_fl_missing | 0 | 0 | 0 |
| tdc_order, seeds 1 to 5 | 0 | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 |
| tdc_history (own row) | 0 | 1 (missed) | 0 |
| tdc_composition (own row), largest edge offset | 0 | 2 (missed), 1.91 ps | 0, 0.92 ps |
| tdc_zone_share (own row) | at least 0.125 | 0 (missed, seed 3) | 0 (missed, seeds 1 to 3) |
| tdc_inl, worst of five seeds after the table | at most 0.25 coarse step | 0.249 (seed 4) | 0.252 (missed, seed 1) |
| least INL that a table of one entry a zone can leave, worst seed | | 0.200 (seed 1) | 0.189 (seed 1) |
| CPU (s) | 7,200 for both | 2,936 | 2,957 |

No seed reads a step back at either end, on its twenty windows in CI or on its 104-window sweep (`doc/tdc_sweep.rst`, `make tdc-sweep` at commit b022fc7). Nodes 1 to 11 now regenerate as nodes 0 and 12 do, after node 7 held at its digitizer's threshold was read as a rising node by RSEL and the flash while the selection held it falling.

The composition reads every seed reading and every reading of the nominal sweep as the converter does. Its held value is now solved by bisection, because the iteration swung between two values near the top of a falling edge and placed every falling node's FL2 step late. The two misses at -40 °C are the 4 ns train's readings of the history windows, 314.23 and 333.20 ps, one LSB under the sweep and single windows. The trains now start with the bias settled, and the buffers are cleared while the converter resets, after which the 1.6 ns train and single windows agree on every history window. VBT still droops with the conversion rate, and some inner stack nodes in the timing path sit where leakage sets them (`doc/failures.rst`). The INL after the table is 0.15 to 0.25 coarse steps at -40 °C and 0.14 to 0.25 at 105 °C. It is set by stages whose selected node falls being wider than those whose node rises, because the sampler holds a rising node 1.3 to 1.7 ps later than a falling one. Every node rises in one half of the ring period and falls in the other, so one table entry a zone can't take it out, and `tdc.seed_inl_floor_coarse` prints the least INL that such a table can leave. With mismatch, some seeds never read some fine values (seed 3 in 12 stages of its sweep), so `tdc_zone_share` reads 0. The two temperatures took 98 CPU-minutes, within the 120 planned, and 116 in the clean-clone CI run of commit d04b93b on a busier machine (3,448 and 3,510 s), with every figure the same.

### Loop dynamics, jitter, spurs and drift (model)

| Row | Limit | tt | ss | ff | Margin (worst corner) |
|---|---|---|---|---|---|
| bandwidth | 3.5 to 7 MHz | 5.665 | 5.596 | 5.579 | 1.34 MHz (tt) |
| peaking | at most 2 dB | 0.735 | 0.740 | 0.741 | 1.26 dB (ff) |
| wake_bandwidth_high (own row), after wakes from one temperature end to the other | 3.5 to 7 MHz | 5.695 | 5.813 | 5.635 | 1.19 MHz (ss) |
| wake_bandwidth_low (own row), the same wakes | 3.5 to 7 MHz | 5.588 | 5.667 | 5.617 | 2.09 MHz (tt) |
| wake_peaking (own row), the same wakes | at most 2 dB | 0.741 | 0.735 | 0.738 | 1.26 dB (tt) |
| jitter (tt), estimate | at most 5 ps | 1.569 ps | | | 3.43 ps |
| spur | at most -30 dBc | -40.54 | -38.76 | -39.26 | 8.76 dB (ss) |
| relock, worst of 16 wake phases and both directions | at most 3 µs | 2.560 | 2.584 | 2.620 | 0.38 µs (ff) |
| ramp_phase (tt) | at most 25 ps | 28.77 ps (missed) | | | |
| ramp_lol (tt) | 0 | 0 | | | |
| loop_gain | 0.9 to 1.1 | 1.006 | 0.997 | 0.995 | 0.094 (tt) |
| model_empty_zones (own row) | 0 | 0 | 0 | 0 | |
| model_composition_misses (own row) | 0 | 0 (0.62 ps) | 2 (1.24 ps, missed) | 1 (0.88 ps, missed) | |

Bandwidth, peaking, the wake rows, jitter, relock and loop gain are from the model, `signoff sim signoff/adpll.toml model --corner CORNER` at commit 0e4ec8a, and the other figures from the clean-clone CI run of commit 74b8586, which the cold start's unchanged logic reproduces to the digit (spur, ramp and the converter rows in the same runs). Every figure is on the converter with every digitizer regenerating, composed at each corner.

Relock is measured at each corner's own temperature (tt 25, ss 105, ff -40 °C): a cold start there, standby across a 60 °C change and a wake, then standby back and a wake, with the first FB edge after each wake placed at 0 to 3,750 ps after its REF edge in 250 ps steps. The row takes the worst of those 32 wakes. The worst phase differs by corner and direction (750 and 0 ps at tt, 1,750 and 2,250 ps at ss, 3,250 and 3,000 ps at ff, away and back), and at the 2,250 ps of earlier runs relock reads 2.248, 2.584 and 2.276 µs. Scratch sweeps of the same kind with cold starts at -40, 25 and 105 °C at every corner, a wake 60 °C away and one back (288 wakes, model fits of commit 78e42cf, logic of commit 0e4ec8a) read 1.14 to 2.67 µs, where the logic before it read up to 3.04 µs (tt, cold start at 25 °C). The wake rows take a cold start at -40 °C followed by wakes at 20, 80 and 105 °C, and one at 105 °C followed by wakes at 45, -15 and -40 °C, and read the loop gain after the last wake, 0.996 to 1.026 at the three corners. Each wake measures the fine step again in its frequency check (`doc/registers.rst`), where NORM used to keep the cold start's step and the higher bandwidth read 7.031, 7.297 and 7.238 MHz on the logic of commit 78e42cf. The model's trains at ss now run 2.6 ns apart, where the converter's reset had outlasted 2.2 ns with the wire load doubled, which moved the worst spur at ss from -37.14 to -38.76 dBc (a different channel) against the CI run of commit 1dc81af, and every other row by under 0.01 of its unit. The fill's products now share one multiplier, so the cold start ends about 1,500 cycles later and its table and gain round differently, which moved relock at tt from 2.148 to 2.680 µs and the ramp from 27.81 to 28.77 ps against the clean-clone CI run of commit b218ba7. The bench took 1,133, 930 and 818 CPU-seconds at tt, ss and ff on three worker processes, and about 6 minutes of wall time a corner with the machine to itself (`signoff sim` at commit c4cfd88, `doc/model.rst`). With the period window on the converter's timing every row keeps its verdict at every corner (`signoff sim` at commit be5089c). The FB count in the logic draws the plant's aperture from the plant's own random stream, which moved the noisy scenarios' figures slightly against the CI run of commit 8317058 (relock 2.660 to 2.148 µs at tt, ramp 31.66 to 30.64 ps).

The model composes the nominal converter at its corner from the converter's own conversions: a train of sixteen windows in eighth stages across the counter's increment and a 500 ps window that records the ring give the sampling delays, the digitizer thresholds and the flash levels (`doc/model.rst`). A second train of twenty windows over the lock range, 4.37 zones apart, reads every window as the composition does, or within an eighth of a stage of it (the largest such offset is in brackets above), at tt. At ss it reads its first two windows one LSB under the composition, and at ff one window just over an eighth of a stage from the composed edge (`doc/failures.rst`). Every zone is read at every corner. In the CI run of commit 6ea5035, on the converter of commit 3745d55, the widest zone was 4.3 ps at tt (stage 9.55 ps) and 6.6 ps at ss (stage 12.35 ps), the INL before the table 0.73, 0.95 and 0.48 fine LSB at tt, ss and ff, and the spur at ss improved from -31.0 to -37.0 dBc on those zones. The fill cuts each sweep at the first-stage carry and reads it in the unwrapped code, takes a code that never occurs inside a sweep as a zone of zero width, and takes the gain as the least-squares slope of the code against the loop-corrected time, checked against the gain window. The background table learns only on a channel within 2^-6 of an integer, from error signs summed over whole sweeps of the MASH's first stage, and a zone steps only where three of its readings in four share a sign.

Bandwidth and peaking are read from |H(z)| of the sampled loop at two cycles of latency, with the loop gain that the logic itself calibrated, after the cold start and the two wakes of the relock run at 2,250 ps. The plant takes the divider delay measured at the corner (22.4 ps at tt). The jitter is an estimate from simulated sensitivities and device noise, not a measurement of random jitter. At tt the bias gives 1.21 ps (VBP's noise through the head into TOP), the fine-code quantization 0.86 ps, the ring stages 0.42 ps, the converter's quantization on its composed zones 0.20 ps, the head 0.11 ps, the foot 0.08 ps, the table residue 0.04 ps, the buffer 0.02 ps and the MASH residue after cancellation 0.004 ps. Each oscillator source has its own kicks and `.noise` run (`doc/model.rst`), and the oscillator reads -86.3 dBc/Hz at 1 MHz free running. The plot by source is `doc/phase_noise_tt.png` (`make plots`).

The ramp is missed after three attempts, at 28.77 ps in the clean-clone CI run of commit 1dc81af, 30.64 ps on this converter in the clean-clone CI run of commit 19c5242, 27.81 ps with the period window on the converter's timing (`signoff sim` at commit be5089c, `doc/model.rst`), and 27.31 ps on the converter of commit 3745d55. In lock the logic measures one REF period with the converter every 256 cycles and scales the phase target with it, so the lock point holds in time while the converter's stage grows by about 600 ppm a degree, and the learnt band steps are corrected for the fine bank's bend. The worst excursion is at the step from band 47 to 48, whose step shrinks with temperature faster than the step that sets the shared trim (`doc/failures.rst`).

### Logic (RTL)

| Row | Limit | Figure | Run |
|---|---|---|---|
| logic_bench: failed checks off the listed misses | 0 | 0 | `python3 benches/logic.py` at commit f084ce8, 938 CPU-seconds |
| logic_checks: checks in one run | at least 50 | 500 | same |
| logic_reset: output bits unknown after reset | 0 | 0 | `signoff sim signoff/adpll.toml reset` at commit f084ce8, 1,832 checkpoints |

The logic bench closes the RTL around the behavioural plant in 50 cases, four at a time:
- cold start on N = 22.2, 17.5, 26 and 17, two with ring or converter noise, band search at ss from a 40% error, and a START written during band search and during the fill;
- CAL_FAIL with no band reaching the channel, with the gain window out of range, and with a fill whose gain differs from the gain window's by 8%;
- the fill on ±30% zone widths with a 10 °C step while closed, on one stage 30% slow, on converters with 1, 4 and 12 empty zones (the 12 where the composition at tt leaves them), four zones of 0.2 ps and empty zones at both ends of a sweep, and on stages from 13.6 to 15 ps, across the 13.98 ps at which half the ring period passes the oscillator period on the fill channel;
- wakes after 60 °C, one of them closing about 11.6 UI off (85 to 25 °C), a wake four band steps away, FB phase swept at wake, standby with every code kept, and standby 1 µs after an in-lock band step and on the edge that issues it, each waking 60 °C away, after which the next in-lock step must land within 2.5 fine codes of the plant's step;
- an integer channel for 10,000 cycles and a retune to 22 + 2^-10, retunes from 22.2 to 22 + 2^-8 and, after the die warms from 25 to 85 °C with one stage drifting, to 22 + 2^-12, each of which fills the table again before LOCK, a retune to 22.5 (no fill), a ramp through an in-lock band step, and a ramp through three of them with a fine bank that drifts on its own;
- the background table on N = 25.75, whose readings fall in eight clusters of zones, which must hold still for 200,000 cycles and through a 1 ms ramp, on equal zones and on ±30% widths; on 22 + 2^-10 and 23 - 2^-10, where it may learn; and on a converter whose one stage slows by 0.4% a degree through a 1 ms ramp to 105 °C, where it must follow the INL.
- the period window in lock, started locked through the presets: the converter's stage drifting by 6% from 25 to 85 °C, where every period word must be read on the edge it arrives, the filter held around it and the target followed to within a quarter fine LSB, and a period word of 0 and a saturated one on every window, each of which must count in PERIOD_MISSES and leave LOCK and the target alone.

Each fill case must calibrate to LOCK with the fill's gain within 1% of the plant's and every entry that the fill writes within 0.25 fine LSB of the plant's INL. Eight checks stay listed as misses in `tests/cases/logic_misses.txt`, each with its reason: the table of a cold start with ten times the ring's jitter (0.38 fine LSB), the fill's least-squares gain on zones spread by 20% at a 14.1 ps stage (1.68%), where the INL's own slope enters it, four checks of the drifting-stage cases, because with the dead band at half a zone's readings the table follows the INL only to 0.40 fine LSB through the ramp and 0.37 after it (`doc/failures.rst`), and the closing error of `wake_10ui` and `wake_phase_sweep`, which must reach 9 UI. The frequency check now closes the loop a fixed time after its last count, which ends on an FB edge inside the converter's range, so those cases close 4.24 and 8.40 UI off (`signoff sim signoff/adpll.toml logic` at commit 0e4ec8a, whose 500 checks failed only these two). On 22 + 2^-10 with one stage 30% slow the table moves 16 entries by 1/128 fine LSB (0.14 fine LSB from the INL), because the cold start ends about 1,500 cycles later since the fill's products share one multiplier. A plain map of the logic to the slow Liberty corner without resizing gave a worst register path of about 5.7 ns against the 4 ns period before the fill and the table were rewritten, and the flow is not built yet.

Yosys's generic synthesis of the logic (`yosys -p "read_slang rtl/*.sv --top adpll_ctrl; synth -flatten -top adpll_ctrl; stat"`) gives 53,185 cells and 5,583 flip-flops at commit 0e4ec8a, where the frequency check's second count and fine step added 1,109 cells to the band search, 51,681 cells and 5,472 flip-flops at commit f084ce8, and 127,102 cells and 7,054 flip-flops at commit 19c5242. The fill's products and divisions share one multiplier and one divider, and the fill and the table share one zone store. That is above the 30,000 cells aimed at for the flow (`doc/design_review.rst`, T4), and the flow is not built yet.


### Closed loop on transistors

The loop bench at tt runs every block as transistors with the logic in the loop: it holds the loop in reset with the converter converting, presets the fine code and the integrator's fraction from the oscillator's own deck run with the loop's largest step (3.5 ps), and releases it with a 30 ps phase error as the converter reads it. The settling run lasts 45 cycles after release and runs in CI. Its blocks have 1,154 FinFETs (converter 838, divider 181, oscillator 102, buffer 21, bias 12) and the kit cells 100 more. The figures below come from the clean-clone CI run of commit 19c5242, and that of commit 74b8586 read the same:

| Row | Limit | Figure | Margin | Source |
|---|---|---|---|---|
| lock_typical: rms phase error, last 32 cycles | at most 10 ps | 3.324 ps | 6.68 ps | transistors |
| lock_count: divider counts against commanded moduli, first 10 cycles | 0 | 0 | | transistors |
| lock_sign: correction sign after the preset error | 1 | 1 | | transistors |
| agreement: model against the loop, first 25 cycles | at most 20% | 11.66% | 8.34 points | model and transistors |
| loop_open_loop_error (own): held loop against the oscillator's deck | within ±1 fine code | -0.182 | 0.82 codes | transistors |
| loop_saturated (own): saturated readings after release | 0 | 0 | | transistors |
| loop_held_error (own): mean error of the last two 16-cycle halves | within ±2 fine LSB | +2.188 (missed) and -0.375 | -0.19 and 1.63 LSB | transistors |

The transient took 1,796 CPU-seconds and the whole bench 2,409, with the presets and the converter's composition (484 CPU-seconds) in a process of its own beside the transient. The loop read +29.1 ps on its first window. The first of the last two halves still holds +2.19 fine LSB, so `loop_held_error` stays in `signoff/pending` after its three attempts. It carries the slow pole's share of the step and of the preset's -0.18 codes, and the converter's staircase transfer adds the rest (`doc/failures.rst`).

The model's side of the agreement reads every window through the converter's composition from its own conversions, sixteen windows a REF period apart across the counter's increment, as the loop converts. That composition replaced a sweep of 82 single conversions, which cost 4,305 CPU-seconds at commit 9f5c3bc and gave 22.1%. Outside CI the same settling run with a largest step of 1.999 ps (`signoff sim signoff/adpll.toml loop --corner tt -D loop_step_ps=1.999` at commit 19c5242) gave 2.694 ps, held errors of +3.062 and +1.000 fine LSB, no count error, sign 1, an open-loop error of -0.547 fine codes, no saturated reading and 7.02% agreement, in 2,529 CPU-seconds of transient and 3,169 in all. At exactly 2 ps the oscillator deck of the presets stops at its last time point with "timestep too small" (`doc/failures.rst`). The oscillator runs about 3.1 fine codes faster at the smaller step (the preset's exact fine code is 170.40 against 173.55), the presets follow it, and the first half's held error grows by 0.87 fine LSB. `doc/lock_tt.png` shows the settling run (`make plots` after `make sim`).

In lock the logic measures one REF period with the converter every 256 cycles (the period window, `doc/registers.rst`). TDC_MODE rises on a falling REF edge, the next two rising edges open and close the window, and the period reaches the logic on the third rising edge after TDC_MODE rose, with the filter held on the two cycles before it reads an ordinary window again. A second run of the loop bench starts locked through the presets (CTRL 0x80 with LOCK 1), with FB on its target and the sequencer three cycles from its period window, and runs 14 cycles in a process of its own beside the settling run, so it adds no wall time. In `signoff sim signoff/adpll.toml loop --corner tt -D loop_part=period` at commit be5089c (transistors, 674 CPU-seconds for its transient) the period word 1,625 reached the logic on the third rising edge after TDC_MODE rose. The phase error read by the logic was -1, -1, 0, 0 and +1 fine LSB on the five windows before the period window (mean -0.2) and 0, 0, 0 and -1 on the four after it (mean -0.25), so it stayed 0.8 fine LSB from its mean before (`loop_period_window`, within ±2).

At ss and ff the whole loop would take over 30 CPU-minutes to settle, so the bench makes two runs there, each in a process of its own beside the converter's composition. Both take their presets at the corner exactly as at tt, from the oscillator's own deck, the converter's 300 ps window and the same start state.

- The settling run replaces the oscillator, its buffer and the divider by ngspice sources fitted at the corner, while the converter stays as transistors and the logic runs in d_cosim. The oscillator is a phase accumulator on the code nets, with the frequency and fine step of its own deck at the preset code and the band step measured between the two nearest bands at fine 128. The divider gates FB on the delayed phase with the modulus 16 + P that the logic commands, delayed as the divider's own deck at the corner. Before the run each is checked against its deck, the oscillator to within one fine step and FB to within 1 ps at the held and the next modulus. The run then holds, plans and releases the loop with the 30 ps preset error and lasts 45 cycles, as at tt.
- The run on transistors alone starts in lock through the presets (CTRL 0x80 with LOCK 1, the period window 256 cycles away) with the same 30 ps error and lasts 13 cycles, so that ten readings reach the logic. The count and the sign come from its first ten FB periods and readings, with the settling run's own functions.

At ff the oscillator's deck stops at the 3.5 ps step through the FF card's gate current, and the run in lock stopped at 2.5 ps on the simulator's breakpoint handling, so at ff every run of the bench takes a 1.5 ps step. The behavioural settling run, tried at 3.5 and 2.5 ps, stopped too (`doc/failures.rst`).

| Figure | ss, 0.665 V, 105 °C | ff, 0.735 V, -40 °C |
|---|---|---|
| lock_corners: rms phase error, last 32 cycles (behavioural oscillator and divider) | 3.241 ps (met) | 2.282 ps (met) |
| Mean error of the last two 16-cycle halves | +2.125 and +0.125 fine LSB | +1.938 and -0.562 fine LSB |
| agreement: model against the settling run, first 25 cycles | 9.63% (met) | 20.68% (missed) |
| Saturated readings after release | 0 | 0 |
| lock_count: FB periods off their commanded modulus, 10 periods (transistors) | 0 (met) | 0 (met) |
| lock_sign: correction sign after the preset error (transistors) | 1 (met) | 1 (met) |
| Largest time step | 3.5 ps | 1.5 ps |
| Preset band and fine code (exact fine code) | 58 and 192 (191.94) | 27 and 120 (119.57) |
| Fine step | 1.664 MHz | 1.292 MHz |
| Converter stage and its offset on a 300 ps window | 12.966 ps and -111.99 ps | 7.529 ps and -51.55 ps |
| Behavioural settling transient and its whole process (CPU) | 1,145 s and 1,191 s | 2,541 s and 2,596 s |
| Ten cycles in lock (CPU of the transient) | 586 s | 1,233 s |

The settling figures come from `signoff sim signoff/adpll.toml loop --corner ss -D loop_part=behavioural` and the same at ff, at commit 803a8ca, and the clean-clone CI run of commit 74b8586 gave the same settling figures, count and sign at both corners. Those runs took 1,761 and 3,320 CPU-seconds in all with the presets and the composition. At ff the model reads the first window 20.70 ps where the loop's converter read 22.59 ps, and it stays about one fine LSB (1.88 ps) under the loop over most of the 25 cycles, so `agreement` stays in `signoff/pending` for ff. In the loop REF rises in 2.8 ps (20 to 80%) through its kit buffer and FB in 10.1 ps, as the divider's own deck gives it, while the composition's deck drives both in 4.9 ps, which likely shifts the window that the converter sees by about one LSB. In the runs in lock the first reading differs from the planned 30 ps by +12.1 ps at ss and -9.3 ps at ff, which points the same way.

### Planted faults

Each fault is a patch that signoff applies to a copy, in `tests/faults/`. All three were caught in the clean-clone CI run of commit 19c5242, as in the runs of commits 8317058, 6ea5035, 46efaf5 and 41f1d82. `band_bit_weight` (band bit 3 given the capacitor of bit 4) failed `band_overlap` at all six corner and temperature points, down to -650% at ss -40 °C. `fill_phase_sign` (the fill's loop-phase term with the wrong sign) failed 18 checks of `logic_bench`. `fine_msb_double` (the fine bank's top bit at twice its width) moved the model's bandwidth to 2.27, 37.00 and 2.44 MHz at tt, ss and ff in those runs. Since every wake measures the fine step again, the bandwidth after the relock run's wakes reads 1.506, 5.542 and 4.811 MHz with the fault, so it fails at tt only, with `loop_gain` at tt and ff (0.274 and 0.884) and the wake rows at ss and ff (1.81 and 1.64 MHz), where a check's slope across the top bit's carry sets NORM; at tt the cold start at -40 °C of the wake rows did not lock (`signoff sim` of the model bench at each corner on a patched copy of commit 0e4ec8a with the bench of the next commit). It is judged again because bandwidth is met at every corner without it.

### CPU time of each bench

| Bench | Runs in CI | CPU a run (s) | Wall time in CI |
|---|---|---|---|
| `loop` | tt, the 45-cycle settling run and the 14-cycle period run beside it; ss and ff, the settling run with the behavioural oscillator and divider beside ten transistor cycles started in lock | 3,604 at tt, of which the settling transient 2,126, the period run 789 and the converter's composition 547; 2,980 at ss (behavioural transient 1,538, cycles in lock 657) and 4,777 at ff (2,530 and 1,384) | 40, 31 and 50 minutes |
| `tdc` | tt × 2 temperatures | 3,504 and 3,626 with the compositions and the table refresh, on three processes each | 53 and 55 minutes |
| `model` | 3 corners | 1,308 (tt), 1,169 (ss), 960 (ff), on three worker processes each, before the relock phases and wake rows; 1,539, 1,390 and 1,178 with them (`signoff sim` at commit 0e4ec8a beside other benches, each harness run about 10 CPU-seconds) | 22 to 26 minutes |
| `logic` | one | 1,058 on four processes | 15 minutes |
| `power` | tt | 326 | 19 minutes |
| `tdc_gain` | 3 corners × 2 temperatures, with the period sequence | 308 to 348 at ss and ff; both runs at tt timed out at 15 minutes | up to 20 minutes at ss and ff |
| `bands` | 3 corners × 2 temperatures | 91 to 112 | 2 to 3 minutes |
| `reset` | one | under 1 | under 1 second |

Every figure above is from the clean-clone CI run of commit 74b8586, which took 5,228 s (87 minutes) on 8 cores with an empty HOME and ended `SIGNOFF FAIL`: both `tdc_gain` runs at tt passed their 15-minute time-out, so its four rows read no figure. The rows took 76 minutes and the planted faults 810 s after them. signoff starts the benches in the order of the specification's rows, eight at a time, so the loop at ff started 22 minutes into the rows and ran 50 minutes, and the machine ran about 16 processes while the model, converter and loop benches overlapped. The time-outs of the gain-window, model, power and logic benches are now 45 minutes, and no whole CI run has been made with them yet. Alone, `signoff sim signoff/adpll.toml tdc_gain --corner tt` at commit 5963aba met all four rows at tt (gain window 1,666 and 1,569 fine LSB at -40 and 105 °C, OVF 0, period edge 3, FB-first error 0) in 261 and 257 CPU-seconds and about 5 minutes of wall time. The loop's one-thread transients run at normal priority and every other bench lower (`adpll/ngspice.py`). The clean-clone run of commit 1dc81af, before the behavioural settling runs at ss and ff, took 58 minutes and ended `SIGNOFF OPEN`.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

```
make sim     # the closed loop at tt, printing its figures
make test    # the whole check: netlists, RTL, unit tests and signoff run
make plots   # lock transient, phase noise by source and tuning curves at tt
make tdc-sweep   # real conversions over every stage and seed, outside CI
make crossings   # each block's shortest bench at the crossed corners, outside CI
make wire2x      # every bench at doubled wire load against the last make test, outside CI
```

Both README commands build what they need from source and install NumPy, SciPy, cocotb, matplotlib and pytest from PyPI where they are missing. The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off tool that judges every row against the specification's limits in `signoff/adpll.limits.toml`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/adpll.toml` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells (transistors and capacitors) and the ASAP7 device symbols |
| `spice/` | Hand-written subcircuits above the leaves: `dco`, `mmd`, `tdc` |
| `rtl/` | The logic in SystemVerilog, and its d_cosim wrapper in `rtl/cosim/` |
| `benches/` | Command benches, block decks in `benches/decks/` and bench-only behavioural Verilog |
| `adpll/` | Measurement code, the loop model (`adpll/model/`) and preset conversion, with tests in `tests/` |
| `tests/` | Unit tests, logic-bench cases in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review, failures, registers, the model, the converter sweep record (`make tdc-sweep`) and plots |
