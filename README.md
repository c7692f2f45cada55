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

Figures come from the runs named beside them. "Transistors" means every analog block at transistor level in ngspice with the logic in the loop through d_cosim.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| lock_typical: rms phase error, last 32 reference cycles, N = 22.2, tt | at most 10 ps | pending | transistors | `make sim` |

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

```
make sim     # the closed loop at tt, printing its figures
make test    # the whole check: netlists, RTL, unit tests and signoff run
```

Both commands build what they need from source. The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off tool that judges every row against the specification's limits in `signoff/adpll.limits.toml`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/adpll.toml` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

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
