# Fractional-N ring ADPLL on ASAP7

This is a fractional-N all-digital PLL that serves as the general clock generator of a system on chip. It covers 4.25 to 6.5 GHz from a 250 MHz reference, on ASAP7 low-threshold FinFETs at 0.7 V. A three-stage differential ring is tuned by a 6-bit band bank and an 8-bit fine bank. A gated 13-stage ring converter with a three-comparator flash measures the phase of the divided clock, and a sub-zone correction table removes the converter's nonlinearity and tracks temperature in background. The divider is four 2/3 cells driven by a MASH 1-1 modulator.

```
 REF 250 MHz ─┬──────────────────────────────────────┐
              │                                      ▼
              │   ┌─────────┐ SIGN CNT PH FL ┌─────────────────────────────┐ BAND[5:0] ┌─────────┐  ┌────────┐
              └──►│   tdc   ├───────────────►│ adpll_ctrl (SystemVerilog)  ├──────────►│   dco   ├─►│ clkbuf ├─► CLKOUT
          FB ────►│ 13-stage│                │ decode, table, QE cancel,   │ FINE[7:0] │ 3-stage │  └───┬────┘
              ▲   │ gated   │                │ MASH 1-1, PI filter         │           │  ring   │      │ DIVCLK
              │   └─────────┘                └──────────────┬──────────────┘           └────▲────┘      │
              │          P[3:0] (launched on REF fall)      │            ┌──────┐           │ VBP       │
              └──────────── mmd (4 × div23, loaded by FB) ◄─┴────────────│ bias ├───────────┘           │
                              ▲                                          └──────┘                       │
                              └─────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below names the run that made it and says where it comes from. "Transistors" means every analog block at transistor level in ngspice, with the logic in the loop through d_cosim. "Schematic" means one block at transistor level in its own deck. Nothing here is from an extracted layout, because nothing analog is drawn.

### Closed loop

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| lock_typical: rms phase error over the last 32 REF cycles, N = 22.2, tt | at most 10 ps | 9.66 ps | transistors | loop bench at tt in `make test`, commit 0970162 |
| lock_count: divider counts against commanded moduli, first 10 cycles, tt | 0 | 0 | transistors | same run |
| lock_sign: correction sign after the 30 ps preset error, tt | 1 | 1 | transistors | same run |

The same bench at ss (0.665 V, 105 °C) gave 5.16 ps, 0 count errors and a correction sign of 1 in that run. At ff (-40 °C) it stops in its probe with "timestep too small", so `lock_corners`, `lock_count` and `lock_sign` stay in `signoff/pending`.

The tt run gives these figures, which no row judges:

| Figure | Value |
|---|---|
| Preset band and fine code (measured on the oscillator's own deck) | BAND 44, FINE 124 from the oscillator's deck, FINE 129 after the probe (0.21 MHz open-loop error left) |
| Fine step at the preset band | 0.919 MHz |
| Converter stage delay (coarse step) | 10.40 ps |
| Phase error of the first reading against the lock offset | 29.9 ps (aimed at 30 ps) |
| Transistors in the loop netlist | 1061 |
| CPU time of the whole bench (block decks, probe and 200 ns loop) | 61 CPU-minutes |

The margin on `lock_typical` is 0.34 ps. About one converter reading in seven jumps by half a ring period and kicks the fine code for a cycle, and the closed loop settles about 6 fine codes below the preset that its probe measured (doc/failures.rst). The lock transient of that run is plotted in `doc/lock_tt.png`, made by `benches/plot_lock.py` (`make plots`) from the run's folder.

### Blocks at tt

These come from the block decks in `benches/decks/` at tt, run once each while the blocks were designed. They are not rows of the specification.

| Block | Figure | Value | Deck |
|---|---|---|---|
| tdc | Stage delay (coarse step) | 10.4 ps | `tdc_window.sp` |
| tdc | Output valid after the window closes | 0.70 ns | `tdc_window.sp`, 300 ps |
| mmd | Modulus check over P = 0 to 15 at 5.55 GHz | 0 errors | `mmd_count.sp` |
| mmd | CLKIN to FB delay | 23 ps | `mmd_count.sp` |

The oscillator's tuning figures from its first deck were taken before the bias had settled and are withdrawn (doc/failures.rst). The loop bench measures the band, fine step and fine code it needs on the settled bias, above. The converter's fine comparators do not yet split a stage (doc/failures.rst). Both are listed in `signoff/pending` through the rows that they hold back.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

```
make sim     # the closed loop at tt, printing its figures
make test    # the whole check: netlists, RTL, unit tests and signoff run
```

Both commands build what they need from source. The loop bench takes about an hour of CPU at each corner, and `make test` runs the three corners in parallel. The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off tool that judges every row against the specification's limits in `signoff/adpll.limits.toml`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/adpll.toml` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells (transistors and capacitors) and the ASAP7 device symbols |
| `spice/` | Hand-written subcircuits above the leaves: `dco`, `mmd`, `tdc` |
| `rtl/` | The logic in SystemVerilog, and its d_cosim wrapper in `rtl/cosim/` |
| `benches/` | The loop bench, reusable block decks and bench-only behavioural models |
| `adpll/` | Measurement code and preset conversion, with tests in `tests/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review, failures and registers |
