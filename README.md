# Fractional-N ring ADPLL on ASAP7

This is a fractional-N all-digital PLL that serves as the general clock generator of a system on chip. It covers 4.25 to 6.5 GHz from a 250 MHz reference, on ASAP7 low-threshold FinFETs at 0.7 V. A three-stage differential ring is tuned by a 6-bit band bank and an 8-bit fine bank. A gated 13-stage ring converter with a three-comparator flash measures the phase of the divided clock, and a sub-zone correction table removes the converter's nonlinearity and tracks temperature in background. The divider is four 2/3 cells driven by a MASH 1-1 modulator. The bias has two branches from one reference, VBP for the oscillator's head and VBT for the converter's ring, so that conversion bursts do not pull the oscillator.

```
 REF 250 MHz ─┬──────────────────────────────────────┐
              │                                      ▼
              │   ┌─────────┐ SIGN CNT PH FL ┌─────────────────────────────┐ BAND[5:0] ┌─────────┐  ┌────────┐
              └──►│   tdc   ├───────────────►│ adpll_ctrl (SystemVerilog)  ├──────────►│   dco   ├─►│ clkbuf ├─► CLKOUT
          FB ────►│ 13-stage│      FBCNT     │ decode, table, fill, QE     │ FINE[7:0] │ 3-stage │  └───┬────┘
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
| tdc_inl | at most 0.25 coarse step | 0.252 (missed) | tt, 105 °C, worst of five seeds | | `tdc` in the clean-clone CI run of commit 8317058, through a composition from the converter's own conversions (below) |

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
| bandwidth | 3.5 to 7 MHz | 5.694 | 5.864 | 5.742 | 1.14 MHz (ss) |
| peaking | at most 2 dB | 0.733 | 0.721 | 0.729 | 1.27 dB (tt) |
| jitter (tt), estimate | at most 5 ps | 1.569 ps | | | 3.43 ps |
| spur | at most -30 dBc | -40.47 | -37.57 | -42.84 | 7.57 dB (ss) |
| relock | at most 3 µs | 2.660 | 2.092 | 1.552 | 0.34 µs (tt) |
| ramp_phase (tt) | at most 25 ps | 31.66 ps (missed) | | | |
| ramp_lol (tt) | 0 | 0 | | | |
| loop_gain | 0.9 to 1.1 | 1.010 | 1.033 | 1.017 | 0.067 (ss) |
| model_empty_zones (own row) | 0 | 0 | 0 | 0 | |
| model_composition_misses (own row) | 0 | 0 (0.62 ps) | 2 (1.29 ps, missed) | 1 (0.88 ps, missed) | |

Every figure is from the model, in the clean-clone CI run of commit 8317058, on the converter with every digitizer regenerating, composed at each corner. The bench took 1,084, 928 and 786 CPU-seconds at tt, ss and ff on one process. It now runs its parts on three worker processes, and `signoff sim` at tt and ss took 13.7 and 13.4 minutes of wall time on a busy machine with every figure the same, where the bench before took 22.1 minutes at tt (`doc/model.rst`).

The model composes the nominal converter at its corner from the converter's own conversions: a train of sixteen windows in eighth stages across the counter's increment and a 500 ps window that records the ring give the sampling delays, the digitizer thresholds and the flash levels (`doc/model.rst`). A second train of twenty windows over the lock range, 4.37 zones apart, reads every window as the composition does, or within an eighth of a stage of it (the largest such offset is in brackets above), at tt. At ss it reads its first two windows one LSB under the composition, and at ff one window just over an eighth of a stage from the composed edge (`doc/failures.rst`). Every zone is read at every corner. In the CI run of commit 6ea5035, on the converter of commit 3745d55, the widest zone was 4.3 ps at tt (stage 9.55 ps) and 6.6 ps at ss (stage 12.35 ps), the INL before the table 0.73, 0.95 and 0.48 fine LSB at tt, ss and ff, and the spur at ss improved from -31.0 to -37.0 dBc on those zones. The fill cuts each sweep at the first-stage carry and reads it in the unwrapped code, takes a code that never occurs inside a sweep as a zone of zero width, and takes the gain as the least-squares slope of the code against the loop-corrected time, checked against the gain window. The background table learns only on a channel within 2^-6 of an integer, from error signs summed over whole sweeps of the MASH's first stage, and a zone steps only where three of its readings in four share a sign.

Bandwidth and peaking are read from |H(z)| of the sampled loop at two cycles of latency, with the loop gain that the logic's own cold start calibrated. The plant takes the divider delay measured at the corner (22.7 ps at tt). The jitter is an estimate from simulated sensitivities and device noise, not a measurement of random jitter. At tt the bias gives 1.21 ps (VBP's noise through the head into TOP), the fine-code quantization 0.86 ps, the ring stages 0.42 ps, the converter's quantization on its composed zones 0.20 ps, the head 0.11 ps, the foot 0.08 ps, the table residue 0.04 ps, the buffer 0.02 ps and the MASH residue after cancellation 0.004 ps. Each oscillator source has its own kicks and `.noise` run (`doc/model.rst`), and the oscillator reads -86.3 dBc/Hz at 1 MHz free running. The plot by source is `doc/phase_noise_tt.png` (`make plots`).

The ramp is missed after three attempts, at 31.66 ps on this converter (27.31 ps on the converter of commit 3745d55). In lock the logic measures one REF period with the converter every 256 cycles and scales the phase target with it, so the lock point holds in time while the converter's stage grows by about 600 ppm a degree, and the learnt band steps are corrected for the fine bank's bend. The worst excursion is at the step from band 47 to 48, whose step shrinks with temperature faster than the step that sets the shared trim (`doc/failures.rst`).

### Logic (RTL)

| Row | Limit | Figure | Run |
|---|---|---|---|
| logic_bench: failed checks off the listed misses | 0 | 0 | `signoff sim signoff/adpll.toml logic` at commit d8b3897, 755 CPU-seconds |
| logic_checks: checks in one run | at least 50 | 424 | same |
| logic_reset: output bits unknown after reset | 0 | 0 | `signoff sim signoff/adpll.toml reset` at commit d8b3897, 1,832 checkpoints |

The logic bench closes the RTL around the behavioural plant in 41 cases, four at a time:
- cold start on N = 22.2, 17.5, 26 and 17, two with ring or converter noise, and band search at ss from a 40% error;
- CAL_FAIL with no band reaching the channel, with the gain window out of range, and with a fill whose gain differs from the gain window's by 8%;
- the fill on ±30% zone widths with a 10 °C step while closed, on one stage 30% slow, on converters with 1, 4 and 12 empty zones (the 12 where the composition at tt leaves them), four zones of 0.2 ps and empty zones at both ends of a sweep, and on stages from 13.6 to 15 ps, across the 13.98 ps at which half the ring period passes the oscillator period on the fill channel;
- a wake about 12 UI off after 60 °C, a wake four band steps away, FB phase swept at wake, and standby with every code kept;
- an integer channel for 10,000 cycles and a retune to 22 + 2^-10 with its refresh fill, retunes from 22.2 to 22 + 2^-8 (refresh by the background table) and to 22.5 (no refresh), a ramp through an in-lock band step, and a ramp through three of them with a fine bank that drifts on its own;
- the background table on N = 25.75, whose readings fall in eight clusters of zones, which must hold still for 200,000 cycles and through a 1 ms ramp, on equal zones and on ±30% widths; on 22 + 2^-10 and 23 - 2^-10, where it may learn; and on a converter whose one stage slows by 0.4% a degree through a 1 ms ramp to 105 °C, where it must follow the INL.

Each fill case must calibrate to LOCK with the fill's gain within 1% of the plant's and every entry that the fill writes within 0.25 fine LSB of the plant's INL. Checks that fail stay listed as misses in `tests/cases/logic_misses.txt`, each with its reason: the table of a cold start with ten times the ring's jitter (0.38 fine LSB), the fill's least-squares gain on zones spread by 20% at a 14.1 ps stage (1.68%), where the INL's own slope enters it, and four checks of the drifting-stage cases, because with the dead band at half a zone's readings the table follows the INL only to 0.42 fine LSB through the ramp and 0.35 after it (`doc/failures.rst`). In the run at commit d8b3897 these six failed. The listed `lms_near_integer.table_moves`, which failed at commit 808606b, passed there (14 entries moved, 0.14 fine LSB from the INL), because the cold start now ends about 1,500 cycles later and the fill's table came out 0.14 fine LSB from the INL instead of 0.19. The listed `cold_noisy.fill_gain` passed in both runs (0.67% and 0.81%).

Yosys's generic synthesis of the logic (`yosys -p "read_slang rtl/*.sv --top adpll_ctrl; synth -flatten -top adpll_ctrl; stat"`) gives 55,981 cells and 6,460 flip-flops at commit d8b3897, against 127,102 cells and 7,054 flip-flops at commit 19c5242, most of the saving in the fill, whose products and divisions now share one multiplier and one divider. That is still above the 30,000 cells planned for the flow (`doc/design_review.rst`, T4). A plain map of the logic to the slow Liberty corner without resizing gave a worst register path of about 5.7 ns against the 4 ns period before the fill and the table were rewritten, and the flow is not built yet.

### Closed loop on transistors

The loop bench at tt runs every block as transistors with the logic in the loop: it holds the loop in reset with the converter converting, presets the fine code and the integrator's fraction from the oscillator's own deck run with the loop's largest step, and releases it with a 30 ps phase error as the converter reads it. The settling run lasts 45 cycles after release. Its figures come from `signoff sim signoff/adpll.toml loop --corner tt -D loop_cycles=45` at commit 9f5c3bc, the first settling run on the repaired converter (706 FinFETs in the converter, 1,162 in the loop's blocks):

| Row | Limit | Figure | Source |
|---|---|---|---|
| lock_typical: rms phase error, last 32 cycles | at most 10 ps | 2.44 ps (margin 7.6 ps) | transistors |
| lock_count: divider counts against commanded moduli, first 10 cycles | 0 | 0 | transistors |
| lock_sign: correction sign after the preset error | 1 | 1 | transistors |
| loop_open_loop_error (own): held loop against the oscillator's deck | within ±1 fine code | -0.18 | transistors |
| loop_saturated (own): saturated readings after release | 0 | 0 | transistors |
| loop_held_error (own): mean error of the last two 16-cycle halves | within ±2 fine LSB | +2.12 (missed) and +0.31 | transistors |
| agreement: model against the loop, first 25 cycles | at most 20% | 22.1% (missed), model on the converter's transfer swept by single windows | model and transistors |

The run took 8,693 CPU-seconds, 4,305 of them the sweep of 82 single conversions that the bench then ran for the agreement, with 1,162 FinFETs in its blocks and 100 in kit cells. That is too long to share CI's 75 minutes, so CI runs the same bench for 14 cycles after release (`loop_cycles` in `signoff/adpll.toml`), which gives the count, the sign, the hold and the saturated readings, and `make sim` runs all 45. `lock_typical`, `loop_held_error` and `agreement` need 25 or 32 cycles, so they stay in `signoff/pending`. The loop read +36.4 ps on its first window, where the plan put FB 63.4 ps after the 300 ps target, because the converter reads the 300 ps window 32.4 ps short at tt.

The converter has changed since that run (838 FinFETs, 1,282 in the loop's blocks). In the clean-clone CI run of commit 8317058 the 14-cycle run on it read count 0, sign 1, an open-loop error of -0.182 fine codes and no saturated reading, in 894 CPU-seconds. No settling run has been made on that converter yet.

The first of the last two halves held +2.12 fine LSB, so `loop_held_error` misses. The model, started the same way, gives +1.94 through the run's own swept transfer and +1.56 with an ideal converter. The first half still carries the slow pole's share of the step and of the preset's -0.18 codes, and the converter's staircase transfer (each stage's code jumps by 4 to 7 LSB and then creeps, `tdc_fl_missing`) adds the rest (`doc/failures.rst`). The settling run at commit 01061df, on the converter before its wire load and flash repairs, gave 3.19 ps and +1.75 and +0.06 fine LSB.

The agreement comes from the run's own sweep, which converts each window that the model visits, a quarter stage apart, in its own `tdc_window` deck (82 windows). The model, reading every window through that transfer and starting from the held loop's open-loop frequency, gives the loop's reading on 16 of the first 25 cycles, and most of the 22.1% comes from cycles 7 to 10, where it reads 2 to 4 LSB low. Conversion trains of `tdc_train.sp` would cost about half as much, but they do not read the same codes. Two trains at 2.4 ns a conversion took 2,435 CPU-seconds on the same windows and read 15 of the 82 differently, by up to 4 LSB, and at 1.6 ns six of ten checked windows differed, so the sweep keeps one deck a window (`doc/failures.rst`). `doc/lock_tt.png` shows the settling run. At ss and ff the bench runs no transistor loop and says so.

### Planted faults

Each fault is a patch that signoff applies to a copy, in `tests/faults/`. All three were caught in the clean-clone CI run of commit 8317058, as in the runs of commits 6ea5035, 46efaf5 and 41f1d82. `band_bit_weight` (band bit 3 given the capacitor of bit 4) failed `band_overlap` at all six corner and temperature points, down to -650% at ss -40 °C. `fill_phase_sign` (the fill's loop-phase term with the wrong sign) failed 18 checks of `logic_bench`. `fine_msb_double` (the fine bank's top bit at twice its width) moved the model's bandwidth to 2.27, 37.06 and 2.44 MHz at tt, ss and ff, outside 3.5 to 7 MHz at every corner (at ss with 11.7 dB of peaking). It is judged again because bandwidth is met at every corner without it.

### CPU time of each bench

| Bench | Runs in CI | CPU a run | Source |
|---|---|---|---|
| `loop` | tt for 14 cycles (ss and ff print a note) | 894 s for CI's 14-cycle run; 8,693 s for the 45-cycle settling run at commit 9f5c3bc (4,305 s of it the 82 single windows of its converter sweep), and 2,435 s for the two 2.4 ns conversion trains that were tried in place of that sweep and rejected | CI run of 8317058, settling and agreement runs above |
| `bands` | 3 corners × 2 temperatures | 81 to 95 s | CI run of 8317058 |
| `power` | tt | 272 s | same |
| `tdc_gain` | 3 corners × 2 temperatures | 113 to 132 s | same |
| `tdc` | tt × 2 temperatures | 2,936 and 2,957 s a temperature with the compositions and the table refresh, against 60 minutes a temperature planned | same |
| `model` | 3 corners | 1,084 s (tt), 928 s (ss), 786 s (ff) on one process, each with its converter composition and its twenty checked windows; on three worker processes 2,348 s (tt) and 1,922 s (ss) in 13.7 and 13.4 minutes of wall time on a machine with a load of about nine | same; `signoff sim` at commit df55d3d |
| `logic` | one | 690 s on four processes | same |
| `reset` | one | under 1 s | same |

The clean-clone CI run of commit 8317058 took 3,311 s (55 minutes) on 8 cores with an empty HOME. The specification's rows took 1,836 s, set by the converter bench, and the planted faults 1,272 s after them, set by the model bench at tt with `fine_msb_double`. It ended with `SIGNOFF FAIL`, and its 18 failing rows and the open goal are exactly the rows with a colon in `signoff/pending`, once `model_composition_misses` is added there (it was met in the run of commit 6ea5035, and this run read 2 at ss and 1 at ff). `tdc_order`, met in this run, is out of the list. The run is inside the 95 minutes that CI may take and the 75 it aims at. The same machine ran the CI of commit 6ea5035 in 72 minutes with every bench slower, so the CPU figures of the two runs differ by more than their changes. The clean-clone CI run of commit d04b93b, with that pending list, took 3,741 s (62 minutes, rows 2,210 s and faults 1,325 s), read the same figures and ended `SIGNOFF OPEN`, every one of its 18 failing rows and its open goal listed in `signoff/pending`.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

```
make sim     # the closed loop at tt, printing its figures
make test    # the whole check: netlists, RTL, unit tests and signoff run
make plots   # lock transient, phase noise by source and tuning curves at tt
make tdc-sweep   # real conversions over every stage and seed, outside CI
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
