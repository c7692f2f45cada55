#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from adpll import measure, tuning  # noqa: E402
from adpll.ngspice import BenchError, cpu_seconds, prepare, run_deck, run_in_background  # noqa: E402

BUFFER = "HB1xp67_ASAP7_75t_L"   # kit buffer from logic to block
MAX_STEP_PS = 3.0                 # 51 steps a cycle at 6.5 GHz
EDGE_PS = 20.0
BIAS_ENABLE_NS = 20.0             # the disabled bias pulls its outputs to VDD from zero volts first
BIAS_STOP_NS = 220.0
BIAS_NODES = ["vbp", "vbt", "xbias.vref", "xbias.tail", "xbias.tailp", "xbias.tailt"]
SETTLE_TOLERANCE_V = 15e-6        # a tenth of a fine code at about 5.8 GHz/V on VBP
RING_START_NS = 0.5
FIRST_WINDOW_NS = 9.5             # VBP recovers from the kick of the ring's start within about 7 ns
WINDOW_SETTLE_NS = 1.5            # a band bit that turns off leaves its node floating, and the ring creeps for about 1.4 ns
SLOW_MEASURE_NS = 2.0             # two cycles at 1.0 GHz, for bands below 32
FAST_MEASURE_NS = 1.0             # four cycles at 4 GHz

# Band 0 at fine 0, the top fine code, and each band bit alone, then the real runs that check the
# composition at the major carries and at the top end. Bands 16 and 32 at fine 0 are bit runs already.
BIT_CODES = [(0, 0), (0, tuning.FINE_TOP)] + [(1 << bit, 0) for bit in range(tuning.BAND_BITS)]
CARRY_CODES = [(15, 255), (31, 255), (47, 255), (48, 0)]
TOP_CODE = (63, 255)
CHECK_CODES = CARRY_CODES + [TOP_CODE]

CODE_PINS = [f"BAND{bit}" for bit in range(6)] + [f"FINE{bit}" for bit in range(8)]


def bit_of(code, pin):
    band, fine = code
    value = band if pin.startswith("BAND") else fine
    return value >> int(pin[4:]) & 1


def pwl(levels, times_ns, vdd):
    """PWL text for a logic level that changes at the given times, with EDGE_PS edges."""
    points = [f"0 {levels[0] * vdd:.4g}"]
    for level, before, time in zip(levels[1:], levels, times_ns[1:]):
        if level != before:
            points.append(f"{time:.4f}n {before * vdd:.4g} {time + EDGE_PS / 1e3:.4f}n {level * vdd:.4g}")
    return "PWL(" + " ".join(points) + ")"


def oscillator_deck(vdd, codes, starts_ns, bias_enable, ring_enable, stop_ns, probes, max_step_ps=MAX_STEP_PS,
                    initial=None, divider=True):
    """Bias, oscillator and buffer loaded as in the loop, every control through a kit buffer."""
    drives = {"BIAS_EN": bias_enable, "DCO_EN": ring_enable}
    for pin in CODE_PINS:
        drives[pin] = pwl([bit_of(code, pin) for code in codes], starts_ns, vdd)
    lines = [
        "* bands: oscillator from its code pins",
        ".include header.sp",
        ".include cells.sp",
        ".include spice/dco.sp",
        "",
        "* SUPPLY",
        "* The kit buffers, bias and buffer have no operating point together at some corners, and a supply",
        "* ramp stops the run at -40 C while the buffer's output stage is barely on. Every run starts from",
        "* zero volts with the supply already up, and with the bias nodes set where given.",
        "VDD vdd 0 {vdd}",
        "",
        "* CONTROLS THROUGH KIT BUFFERS",
    ]
    for pin, source in drives.items():
        lines += [f"V_{pin} {pin}_in 0 {source}", f"XB_{pin} 0 vdd {pin}_in {pin} {BUFFER}"]
    lines += [
        "",
        "* BLOCKS",
        "XBIAS vdd 0 BIAS_EN vbp vbt bias",
        "XDCO vdd 0 vbp DCO_EN " + " ".join(CODE_PINS) + " outp outn dco",
        "XCLKBUF vdd 0 DCO_EN outp outn clkout divclk clkbuf",
        "",
        "* LOADS",
        "CLOAD clkout 0 {20f*cscale}",
    ]
    if divider:
        lines += [
            "* the divider's input: its first 2/3 cell, dividing by two, and the FB retiming flop",
            "XC0 divclk 0 vdd ck1 mo0 vdd 0 div23",
            "XS divclk mo0 fb fbn vdd 0 mmd_sync",
        ]
    lines += [
        "* gates of the converter's 13 ring heads and its comparator and timer sources",
        "NVBT vdd vbt vdd vdd pmos_lvt l=20n nfin=216 m=1",
        "",
        "* WIRE LOAD OF THE LEVEL ABOVE",
    ]
    nets = ["vbp", "vbt", "outp", "outn", "clkout", "divclk"] + (["ck1", "mo0", "fb", "fbn"] if divider else [])
    nets += [pin for pin in drives] + [f"{pin}_in" for pin in drives]
    lines += [f"CW{index} {net} 0 {{0.15f*wire*cscale}}" for index, net in enumerate(nets)]
    lines += [
        "",
        ".options method=trap",
        ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in sorted((initial or {}).items())) if initial else "",
        f".tran 1p {stop_ns:.4f}n 0 {max_step_ps}p uic",
        ".control",
        "run",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(run, names, stop_ns):
    """Waveforms of a run, which must have reached its stop time."""
    waves = measure.read_wrdata(run / "waves.txt", names)
    last = waves[names[0]][0][-1]
    if last < stop_ns * 1e-9 * (1 - 1e-6):
        raise BenchError(f"the run stopped at {last * 1e9:.3f} ns of {stop_ns:.1f} ns")
    return waves


# BIAS START

def bias_settling(run, vdd):
    """Time from the bias enable to the last excursion of VBP or VBT outside the tolerance."""
    enable = pwl([0, 1], [0, BIAS_ENABLE_NS], vdd)
    # The ring stays off, so the steps can be long. The divider is left out because its dynamic nodes,
    # idle from zero volts, stop this run at -40 C with the bias disabled.
    deck = oscillator_deck(vdd, [(0, 0)], [0], enable, "0", BIAS_STOP_NS, ["BIAS_EN"] + BIAS_NODES, 100,
                           divider=False)
    run_deck(run, deck, "bias_start")
    waves = read_waves(run, ["bias_en"] + BIAS_NODES, BIAS_STOP_NS)
    enabled = measure.crossings(*waves["bias_en"], vdd / 2)
    if len(enabled) != 1:
        raise BenchError(f"bias enable crossed VDD/2 {len(enabled)} times")
    worst = 0.0
    for name in ("vbp", "vbt"):
        times, values = waves[name]
        final = values[-1]
        tail = [value for time, value in zip(times, values) if time > times[-1] - 20e-9]
        if max(abs(value - final) for value in tail) > SETTLE_TOLERANCE_V:
            raise BenchError(f"{name} still moves in the last 20 ns of the bias run")
        outside = [time for time, value in zip(times, values) if abs(value - final) > SETTLE_TOLERANCE_V]
        worst = max(worst, (outside[-1] if outside else times[0]) - enabled[0])
        print(f"{name}_v = {final:.5f}")
    return worst, {name: waves[name][1][-1] for name in BIAS_NODES}


# CODE SEQUENCE

def code_frequencies(run, vdd, codes, bias_state):
    """Frequency at each code, every code in its own window of one transient."""
    lengths = [WINDOW_SETTLE_NS + (SLOW_MEASURE_NS if band < 32 else FAST_MEASURE_NS) for band, _ in codes]
    starts = [0.0, FIRST_WINDOW_NS]
    for length in lengths[:-1]:
        starts.append(starts[-1] + length)
    stop = starts[-1] + lengths[-1]
    ring = pwl([0, 1], [0, RING_START_NS], vdd)
    deck = oscillator_deck(vdd, [codes[0]] + list(codes), starts, str(vdd), ring, stop, ["clkout"],
                           initial=bias_state)
    run_deck(run, deck, "bands")
    edges = measure.crossings(*read_waves(run, ["clkout"], stop)["clkout"], vdd / 2)
    frequencies = {}
    for code, start, length in zip(codes, starts[1:], lengths):
        window = ((start + WINDOW_SETTLE_NS) * 1e-9, (start + length) * 1e-9)
        frequencies[code] = tuning.window_frequency(edges, *window, least_cycles=1)
    return frequencies


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(run)
    settle, bias_state = bias_settling(run, vdd)
    print(f"bias_settle_ns = {settle * 1e9:.2f}")

    measured = code_frequencies(run, vdd, BIT_CODES + CHECK_CODES, bias_state)
    for (band, fine), frequency in measured.items():
        print(f"f_b{band}_f{fine}_ghz = {frequency / 1e9:.5f}")

    base = measured[(0, 0)]
    bits = [measured[(1 << bit, 0)] for bit in range(tuning.BAND_BITS)]
    bands = tuning.compose(base, bits, measured[(0, tuning.FINE_TOP)])
    real = {code: measured[code] for code in CHECK_CODES}
    error, (band, fine) = tuning.composition_error(bands, {code: measured[code] for code in CARRY_CODES})
    top_error, _ = tuning.composition_error(bands, {TOP_CODE: measured[TOP_CODE]})
    composed_overlap, composed_band = tuning.least_overlap(bands)
    checked_overlap, checked_band = tuning.least_overlap(tuning.with_real(bands, real))
    overlap, overlap_band = min((composed_overlap, composed_band), (checked_overlap, checked_band))
    with open(run / "bands.txt", "w") as table:
        table.write("# band low_hz high_hz (composed)\n")
        for index, (low, high) in enumerate(bands):
            table.write(f"{index} {low:.6e} {high:.6e}\n")
        table.write("# real band fine hz\n")
        for (code_band, code_fine), frequency in sorted(measured.items()):
            table.write(f"real {code_band} {code_fine} {frequency:.6e}\n")

    print(f"fmin_ghz = {base / 1e9:.4f}")
    print(f"fmax_ghz = {measured[(63, tuning.FINE_TOP)] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_band = {overlap_band}")
    print(f"composed_overlap_pct = {composed_overlap:.2f}")
    print(f"composition_error_pct = {100 * error:.3f}")
    print(f"composition_error_band = {band}")
    print(f"composition_error_fine = {fine}")
    print(f"top_composition_error_pct = {100 * top_error:.3f}")
    low, high = bands[32]
    print(f"band_step_pct = {100 * (bands[33][0] / low - 1):.3f}")
    print(f"fine_step_mhz = {(high - low) / tuning.FINE_TOP / 1e6:.4f}")

    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    run_in_background()
    try:
        main()
    except (BenchError, measure.MeasureError, tuning.TuningError, KeyError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)
