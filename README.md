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
| power: analog blocks at 6.5 GHz | at most 30 mW | 6.13 mW | tt | 23.9 mW | `power` at tt, commit 3e769b8 |
| tdc_inl | at most 0.25 coarse step | 0.672 (missed) | tt, 105 °C, worst of five seeds | | `tdc` in the clean-clone CI run of commit 46efaf5, through a composition that does not yet read what the converter reads (below) |

| Corner, temperature | fmin (GHz) | fmax (GHz) | Overlap (%) | Composition error at the carries (%) | Bias settling (ns) |
|---|---|---|---|---|---|
| tt, -40 °C | 2.526 | 10.801 | 56.8 | 0.377 | 45.3 |
| tt, 105 °C | 2.246 | 9.301 | 61.0 | 0.565 | 48.6 |
| ss, -40 °C | 1.622 | 7.926 | 29.9 | 0.216 | 76.4 |
| ss, 105 °C | 1.521 | 7.165 | 41.2 | 0.534 | 74.9 |
| ff, -40 °C | 3.787 | 13.918 | 73.6 | 0.567 | 27.1 |
| ff, 105 °C | 3.253 | 11.654 | 74.6 | 0.747 | 30.8 |

The power splits into oscillator 5.76 mW, buffer 0.11 mW, divider 0.02 mW, converter 0.10 mW and bias 0.13 mW, with CLKOUT at 6.495 GHz (BAND 53, FINE 105) and a duty cycle of 52.1%. During a conversion VBP moves by 4.5 µV, about 26 kHz of the oscillator. The tuning curves at tt are plotted in `doc/tuning_tt.png` (`make plots`, from the `bands` bench).

The converter's own gates come from the `tdc_gain` bench (schematic, nominal devices, 0.15 fF of wire on every internal net) at every corner and both temperature ends, `signoff sim signoff/adpll.toml tdc_gain --corner tt,ss,ff` at commit 22b18a8:

| Corner, temperature | Stage delay (ps) | MODE-high count of one REF period (fine LSB) | OVF | 300 ps window, REF-first and FB-first (fine LSB) | FB-first error (fine LSB) |
|---|---|---|---|---|---|
| tt, -40 °C | 10.11 | 1569 | 0 | 103, -103 | 0 |
| tt, 105 °C | 10.67 | 1483 | 0 | 93, -93 | 0 |
| ss, -40 °C | 14.58 | 1086 | 0 | 68, -68 | 0 |
| ss, 105 °C | 14.54 | 1085 | 0 | 64, -65 | 1 |
| ff, -40 °C | 7.46 | 2131 | 0 | 146, -145 | 1 |
| ff, 105 °C | 8.12 | 1953 | 0 | 129, -129 | 0 |

The gain window holds OVF low at every corner, ff -40 °C included, and FB-first windows read within one fine LSB of REF-first ones everywhere. In the CI run of commit b6bce52 they read 6 and 7 LSB long at ss and ff 105 °C. Two faults lay behind that. The falling stages of the flash read fine 0 throughout, and the window opened about 3 ps later from QR than from QF (`doc/failures.rst`). The wire load alone (commit 1b0d6bb) slowed the stage at tt from 10.12 to 10.68 ps at -40 °C and from 10.68 to 11.24 ps at 105 °C, and it left the ss -40 °C count at 1022, under the 1024 that the sequencer accepts. The ring's trim capacitors were cut to 0.25 fF to give the former delays back. After node 12's selection change (commit c1db2d9) the ss and ff rows at 105 °C read the same again (`tdc_gain --corner ss,ff --at temp=105`). Since the samplers' clock was matched and the ladder replaced (commit 22b18a8), the 300 ps window reads 3 to 5 fine LSB lower than before, because the samplers hold the ring sooner after the window ends and the fine levels have moved. The runs took 220 to 250 CPU-seconds a corner and temperature.

The `tdc` bench runs real conversions at tt, -40 and 105 °C as three parallel ngspice processes. One 52-window transient on the nominal devices crosses half a ring period in quarter-stage steps for `tdc.fl_missing`, and one 20-window transient a seed, a reference period apart, crosses the counter's increment for `tdc.order_errors`. The figures below come from the clean-clone CI run of commit 3fa12f7 (schematic, wire load on every internal net, 758 FinFETs in the converter, the sampling clock and ladder of commit 22b18a8). Each temperature took about 6,900 CPU-seconds with the composition and the table refresh, and about 50 minutes of wall time beside the other benches.

| Temperature | Stage delay (ps) | fl_missing (limit 0) | order_errors, seeds 1 to 5 (limit 0) | Order errors of the sweep | CPU (s) |
|---|---|---|---|---|---|
| -40 °C | 10.14 | 4 | 0, 1, 0, 0, 1 | 0 | 6,948 |
| 105 °C | 10.73 | 8 | 0, 0, 0, 0, 0 | 0 | 6,910 |

With the samplers' switch halves closing together (the `tdc_sclk` cell) and the ladder's taps placed on held values, FL misses a value in 4 stages at -40 °C and 8 at 105 °C, where at commit c1db2d9 it missed one in 12 and 11. A rising stage now reads for 10.6 ps and a falling one for 9.5 ps at -40 °C, where they read for about 2.5 and 17.7 ps. The stages that still miss a value are falling ones and node 0's, which are shorter than four quarter-stage steps of the mean stage, because the ring's rising and falling delays differ and move apart with temperature (`doc/failures.rst`). At -40 °C seeds 2 and 5 each read one window lower than a shorter one, both in node 0's stage just after the counter's increment, where at commit c1db2d9 every seed read in order at both temperatures. The bench's CPU time grew by 11% at -40 °C with the 52 added devices, and a temperature still fits the bench's 60 minutes. `tdc_fl_missing` and `tdc_order` stay in `signoff/pending`.

The bench also composes each seed's transfer over the lock range (120 to 480 ps). One ring deck a seed (`benches/decks/tdc_ring.sp`) runs a window from the converter's gated start past 480 ps, and one flash deck (`tdc_flash.sp`) sweeps every node of the seed's flash path in both directions for its digitizer threshold and flash levels and holds ramps with the ring deck's own closing edge for the samplers' offsets. `adpll/tdc.py` turns these into the code of any window, the 52 zone edges and the INL against the best straight line. The logic's own cold start, fill and background refresh then run in Icarus on N = 22.2 against the plant with the composed zones, and the INL is read again with the learnt table. The figures below come from `signoff sim signoff/adpll.toml tdc --corner tt --at temp=105` at commit 0819b40, on the converter before the matched sampling clock and the new ladder of commit 22b18a8 (schematic, two processes, 6,551 CPU-seconds). The composition has not yet run on the converter of commit 22b18a8. The -40 °C point has not run through signoff with the composition. A scratch run of the composition and the refresh alone at -40 °C (code of commit daf0a5b, 693 CPU-seconds) read 0.29 to 0.73 coarse steps before the table and no fine 0, and the logic did not lock on any seed's zones within 40,000 cycles.

On the current converter, in the same CI run, the composition predicted 3 to 6 of each seed's 20 real readings exactly at -40 °C (worst 2 to 5 fine LSB) and 4 to 12 at 105 °C (worst 1 to 3). Its INL before the table was 0.39 to 0.73 coarse steps at -40 °C and 0.33 to 0.72 at 105 °C, and `zone_min_share` was 0 on every seed at both temperatures. The logic's cold start locked on the composed zones of seeds 3 and 4 at -40 °C (INL after the table 2.19 and 0.44 coarse steps) and of seed 4 at 105 °C (1.50), and not on the others within 40,000 cycles, so the bench printed no `inl_coarse`. The table below is from the converter before commit 22b18a8.

| Seed | Real readings predicted exactly (of 20) | Worst difference (fine LSB) | INL before the table (coarse steps) | INL after 60,000 cycles (limit 0.25) | Table change from 40,000 cycles (fine LSB) | zone_min_share (at least 0.125) |
|---|---|---|---|---|---|---|
| 1 | 9 | 4 | 0.42 | 0.43 | 0.375 | 0 |
| 2 | 9 | 2 | 0.29 | 0.46 | 1.375 | 0 |
| 3 | 8 | 2 | 0.38 | 0.57 | 1.25 | 0 |
| 4 | 10 | 2 | 0.36 | 1.47 | 2.5 | 0 |
| 5 | 5 | 2 | 0.33 | 0.28 | 0 | 0 |

The composed transfer never reads fine 0, as the real sweep does not, so some zones are empty. On those zones the fill before commit c2239e1 left most entries at zero and the sign-sign refresh did not settle. The rewritten fill takes an empty zone as a zone of zero width, and in the clean-clone CI run of commit 46efaf5 the logic locked on every seed's composed zones at both temperatures. The INL after the table was 0.31 to 0.58 coarse steps at -40 °C and 0.20 to 0.67 at 105 °C, against 0.33 to 0.73 before it, so `tdc_inl` is printed and missed. The composition also misses real readings by up to a stage near stage boundaries, and the samplers' offsets (-4.9 to -6.3 ps in both directions) do not explain that (`doc/failures.rst`). `tdc_inl`, `tdc_zone_share` and `tdc_fl_missing` stay in `signoff/pending`.

### Loop dynamics, jitter, spurs and drift (model)

| Row | Limit | tt | ss | ff | Margin (worst corner) |
|---|---|---|---|---|---|
| bandwidth | 3.5 to 7 MHz | 5.704 | 5.861 | 5.744 | 1.14 MHz (ss) |
| peaking | at most 2 dB | 0.732 | 0.721 | 0.729 | 1.27 dB (tt) |
| jitter (tt), estimate | at most 5 ps | 1.654 ps | | | 3.35 ps |
| spur | at most -30 dBc | -35.71 | -31.03 | -42.37 | 1.03 dB (ss) |
| relock | at most 3 µs | 2.68 | 2.18 | 1.78 | 0.32 µs (tt) |
| ramp_phase (tt) | at most 25 ps | 27.76 ps (missed) | | | |
| ramp_lol (tt) | 0 | 0 | | | |
| loop_gain | 0.9 to 1.1 | 1.012 | 1.033 | 1.017 | 0.067 (ss) |

Every figure is from the model, `signoff sim signoff/adpll.toml model --corner CORNER` at commit 90cace0, on the converter of commit 22b18a8 composed at each corner. The bench took 1,092, 544 and 577 CPU-seconds at tt, ss and ff.

The composed converter is coarse at tt and ss. At tt 12 of its 52 zones are never read and its INL before the table is 3.0 fine LSB, and at ss it reads two codes a stage (29 zones empty, 2.3 LSB), with half its ring period longer than the oscillator's period on the fill channel. The fill cuts each sweep at the first-stage carry and reads it in the unwrapped code, takes a code that never occurs inside a sweep as a zone of zero width, and takes the gain as the least-squares slope of the code against the loop-corrected time, checked against the gain window. On these zones the cold start asserts LOCK at every corner, and the rows that the clean-clone CI run of commit 41f1d82 had met are met again. The background table learns only on a channel within 2^-6 of an integer, from error signs summed over whole sweeps of the MASH's first stage, and a zone steps only where three of its readings in four share a sign. With a looser band the table followed the loop's own response to the ss converter's 7.5 ps zones and the spur there read -29.5 dBc. The spur at ss keeps only 1.0 dB, because no table removes the quantization of zones that wide (`doc/failures.rst`).

Bandwidth and peaking are read from |H(z)| of the sampled loop at two cycles of latency, with the loop gain that the logic's own cold start calibrated. The plant takes the divider delay measured at the corner (22.7 ps at tt). The jitter is an estimate from simulated sensitivities and device noise, not a measurement of random jitter. At tt the bias gives 1.21 ps (VBP's noise through the head into TOP), the fine-code quantization 0.86 ps, the converter's quantization on its composed zones 0.56 ps, the ring stages 0.42 ps, the head 0.11 ps, the table residue 0.11 ps, the foot 0.08 ps, the buffer 0.02 ps and the MASH residue after cancellation 0.016 ps. Each oscillator source has its own kicks and `.noise` run (`doc/model.rst`), and the oscillator reads -86.3 dBc/Hz at 1 MHz free running. The plot by source is `doc/phase_noise_tt.png` (`make plots`).

The ramp is missed after three attempts, at 27.76 ps. In lock the logic measures one REF period with the converter every 256 cycles and scales the phase target with it, so the lock point holds in time while the converter's stage grows by about 600 ppm a degree, and the learnt band steps are corrected for the fine bank's bend. The worst excursion is at the step from band 47 to 48, whose step shrinks with temperature faster than the step that sets the shared trim (`doc/failures.rst`).

### Logic (RTL)

| Row | Limit | Figure | Run |
|---|---|---|---|
| logic_bench: failed checks off the listed misses | 0 | 0 | `signoff sim signoff/adpll.toml logic` at commit 808606b, 1,111 CPU-seconds |
| logic_checks: checks in one run | at least 50 | 424 | same |
| logic_reset: output bits unknown after reset | 0 | 0 | `signoff sim signoff/adpll.toml reset` at commit c8becff, 916 checkpoints |

The logic bench closes the RTL around the behavioural plant in 41 cases, four at a time:
- cold start on N = 22.2, 17.5, 26 and 17, two with ring or converter noise, and band search at ss from a 40% error;
- CAL_FAIL with no band reaching the channel, with the gain window out of range, and with a fill whose gain differs from the gain window's by 8%;
- the fill on ±30% zone widths with a 10 °C step while closed, on one stage 30% slow, on converters with 1, 4 and 12 empty zones (the 12 where the composition at tt leaves them), four zones of 0.2 ps and empty zones at both ends of a sweep, and on stages from 13.6 to 15 ps, across the 13.98 ps at which half the ring period passes the oscillator period on the fill channel;
- a wake about 12 UI off after 60 °C, a wake four band steps away, FB phase swept at wake, and standby with every code kept;
- an integer channel for 10,000 cycles and a retune to 22 + 2^-10 with its refresh fill, retunes from 22.2 to 22 + 2^-8 (refresh by the background table) and to 22.5 (no refresh), a ramp through an in-lock band step, and a ramp through three of them with a fine bank that drifts on its own;
- the background table on N = 25.75, whose readings fall in eight clusters of zones, which must hold still for 200,000 cycles and through a 1 ms ramp, on equal zones and on ±30% widths; on 22 + 2^-10 and 23 - 2^-10, where it may learn; and on a converter whose one stage slows by 0.4% a degree through a 1 ms ramp to 105 °C, where it must follow the INL.

Each fill case must calibrate to LOCK with the fill's gain within 1% of the plant's and every entry that the fill writes within 0.25 fine LSB of the plant's INL. Seven checks stay listed as misses in `tests/cases/logic_misses.txt`, each with its reason: the table of a cold start with ten times the ring's jitter (0.38 fine LSB), the fill's least-squares gain on zones spread by 20% at a 14.1 ps stage (1.58%), where the INL's own slope enters it, and four checks of the drifting-stage cases together with one of 22 + 2^-10, because with the dead band at half a zone's readings the table follows the INL only to 0.39 fine LSB through the ramp and 0.35 after it (`doc/failures.rst`). A plain map of the logic to the slow Liberty corner without resizing gave a worst register path of about 5.7 ns against the 4 ns period before the fill and the table were rewritten, and the flow is not built yet.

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

The converter has changed since that run (commit 22b18a8, 758 FinFETs, 1,202 in the loop's blocks). In the clean-clone CI run of commit 3fa12f7 the 14-cycle run on it read count 0, sign 1, an open-loop error of -0.181 fine codes and no saturated reading, in 1,803 CPU-seconds. No settling run has been made on that converter yet.

The first of the last two halves held +2.12 fine LSB, so `loop_held_error` misses. The model, started the same way, gives +1.94 through the run's own swept transfer and +1.56 with an ideal converter. The first half still carries the slow pole's share of the step and of the preset's -0.18 codes, and the converter's staircase transfer (each stage's code jumps by 4 to 7 LSB and then creeps, `tdc_fl_missing`) adds the rest (`doc/failures.rst`). The settling run at commit 01061df, on the converter before its wire load and flash repairs, gave 3.19 ps and +1.75 and +0.06 fine LSB.

The agreement comes from the run's own sweep, which converts each window that the model visits, a quarter stage apart, in its own `tdc_window` deck (82 windows). The model, reading every window through that transfer and starting from the held loop's open-loop frequency, gives the loop's reading on 16 of the first 25 cycles, and most of the 22.1% comes from cycles 7 to 10, where it reads 2 to 4 LSB low. Conversion trains of `tdc_train.sp` would cost about half as much, but they do not read the same codes. Two trains at 2.4 ns a conversion took 2,435 CPU-seconds on the same windows and read 15 of the 82 differently, by up to 4 LSB, and at 1.6 ns six of ten checked windows differed, so the sweep keeps one deck a window (`doc/failures.rst`). `doc/lock_tt.png` shows the settling run. At ss and ff the bench runs no transistor loop and says so.

### Planted faults

Each fault is a patch that signoff applies to a copy, in `tests/faults/`. All three were caught in the clean-clone CI run of commit 46efaf5, as in the run of commit 41f1d82. `band_bit_weight` (band bit 3 given the capacitor of bit 4) failed `band_overlap` at all six corner and temperature points, down to -650% at ss -40 °C. `fill_phase_sign` (the fill's loop-phase term with the wrong sign) failed 18 checks of `logic_bench`. `fine_msb_double` (the fine bank's top bit at twice its width) moved the model's bandwidth to 2.27, 37.0 and 2.46 MHz at tt, ss and ff, outside 3.5 to 7 MHz at every corner. It is judged again because bandwidth is met at every corner without it.

### CPU time of each bench

| Bench | Runs in CI | CPU a run | Source |
|---|---|---|---|
| `loop` | tt for 14 cycles (ss and ff print a note) | 1,990 s for CI's 14-cycle run (CI run of 46efaf5); 8,693 s for the 45-cycle settling run at commit 9f5c3bc (4,305 s of it the 82 single windows of its converter sweep), and 2,435 s for the two 2.4 ns conversion trains that were tried in place of that sweep and rejected | CI run of 3fa12f7, settling and agreement runs above |
| `bands` | 3 corners × 2 temperatures | 155 to 223 s | CI run of 46efaf5 |
| `power` | tt | 727 s | same |
| `tdc_gain` | 3 corners × 2 temperatures | 249 to 270 s | same |
| `tdc` | tt × 2 temperatures | 7,358 and 7,332 s a temperature with the composition and the table refresh, about 60 minutes of wall time in CI | same |
| `model` | 3 corners | 1,255 s (tt), 634 s (ss), 717 s (ff), about 30 minutes of wall time at tt beside the converter bench | same |
| `logic` | one | 1,446 s on four processes | same |
| `reset` | one | under 1 s | same |

The clean-clone CI run of commit 46efaf5 took 4,833 s (81 minutes) on 8 cores with an empty HOME, and ended with `SIGNOFF OPEN`. The specification's rows took 3,371 s, most of it the converter bench, and the planted faults 1,186 s after them, most of that the model bench at tt with `fine_msb_double`. Its 17 failing items are exactly the 17 rows with a colon in `signoff/pending`. The run is inside the 95 minutes that CI may take and over the 75 it aims at.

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
| `doc/` | Design review, failures, registers, the model and plots |
