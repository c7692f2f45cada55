import math
import threading
from pathlib import Path

from adpll import measure, tdc
from adpll.ngspice import ROOT, BenchError, deck_from, figure, run_deck

OUTPUTS = (["sign", "ovf"] + [f"cnt{k}" for k in range(5)] + [f"ph{k}" for k in range(13)]
           + [f"fl{k}" for k in range(3)])
FIRST_REF_NS = 0.8       # the converter starts enabled and idle, its bias settled
TAIL_NS = 2.0            # after the last FB edge; at ss the outputs latch 1.16 ns after it
READOUT_NS = 1.1         # FB edge to the end of the converter's reset at tt, checked before a train is run
CAPTURE_PS = 500.0       # the ring's own window, past the lock range
HELD_AFTER_NS = 0.5      # held values are read this long after the FB edge, once the buffers have settled
READ_AFTER_NS = 0.1      # outputs are read this long after the next REF edge, before its capture
MAX_STEP_PS = 2.0
END_CORNER_NS = 0.001    # a stimulus corner this long before the end of a train
INCREMENT_WINDOWS = 16   # eighth stages across the counter's increment
RESET_PROBES = ("x1.rstb", "x1.ckr", "x1.ckf")


class Conversion:
    """One real conversion: its window in s, its code and word, and what the converter held."""

    def __init__(self, window, code, word, held, close):
        self.window, self.code, self.word, self.held, self.close = window, code, word, held, close


# CONVERTER FILES

def flat_converter(run, netlist_text, seed, vt_sigma, name):
    """A flattened copy of the converter with its own threshold offsets, written to the run folder."""
    flat, count = tdc.flatten(netlist_text, "tdc", seed, vt_sigma)
    (Path(run) / name).write_text(flat)
    return name, count


# BIAS AND INCREMENT

def converter_bias(run):
    """VBT at the bias block's operating point, in V."""
    values = run_deck(run, (ROOT / "benches" / "decks" / "tdc_bias.sp").read_text(), "tdc_bias")
    return figure(values, "vbt_v", "tdc_bias.sp")


def counter_increment(run, vbt, label, stage_ps=None):
    """Stage delay and the window at which the counter increments, in ps, from one 300 ps conversion.

    The increment is placed with stage_ps where given, else with the conversion's own stage delay.
    """
    values = run_deck(run, deck_from("tdc_window.sp", {"window_ps": 300, "vbt_start": f"{vbt:.4f}"}), label)
    stage = figure(values, "stage_ps", "tdc_window.sp")
    word = {key: int(figure(values, key, "tdc_window.sp")) for key in ("sign", "ovf", "cnt", "ph", "fl")}
    code, _ = tdc.decode(**word)
    return stage, 300 + (104 - code) * (stage if stage_ps is None else stage_ps) / 4


# IDLE STATE
# Every train starts from the idle converter with its bias settled. Started from the supply's ramp, a train read up to
# one LSB differently in its first 10 ns, while VBT recovered from the ramp's kick.

_idle_states = {}
_idle_lock = threading.Lock()


def idle_state(run, converter, vbt, vdd):
    """Node voltages of the enabled, idle converter after 20 ns, as {node: V}, run once a run folder and converter."""
    key = (str(Path(run).resolve()), converter, round(vbt, 6), vdd)
    with _idle_lock:
        if key not in _idle_states:
            _idle_states[key] = _idle_run(Path(run), converter, vbt, vdd)
        return _idle_states[key]


def _idle_run(run, converter, vbt, vdd):
    """The train deck with no REF or FB edge, run from the supply's ramp for 20 ns, keeping its last points.

    ngspice finds no DC operating point for the whole converter. VBT recovers from the ramp's kick with a time
    constant of about 4 ns. Nothing switches after the enable, but with a 10 or 20 ps largest step VREF stopped
    with "timestep too small" during the ramp, slow ramps too, so the step is 5 ps.
    """
    label = Path(converter).stem + "_idle"
    stimulus = [pulse_train("ENBI", [0.2], 30.0, 31.0), pulse_train("REFI", [], 1.0, 31.0),
                pulse_train("FBI", [], 1.0, 31.0)]
    (run / f"{label}_stimulus.sp").write_text("\n".join(stimulus) + "\n")
    deck = deck_from("tdc_train.sp", {"tend": "20n", "tmax": "5p"})
    start = f"{vbt:.4f}"
    outputs = " ".join(f"v({name})" for name in OUTPUTS)
    edits = [("tdc conversion train\n", "tdc idle operating point\n"),
             (".include stimulus.sp", f".include {label}_stimulus.sp"),
             ("VDD VDD 0 {vdd}\n", "VDD VDD 0 PWL(0 0 50p {vdd})\n"),
             ("XBIAS VDD 0 VDD VBP VBT bias\n",
              f"XBIAS VDD 0 VDD VBP VBT bias\n.ic v(vbt)={start} v(vbp)={start} v(xbias.vref)={start}\n"),
             (".tran 2p {tend} 0 {tmax} uic", ".tran 20p {tend} 19.9n {tmax} uic"),
             (f"wrdata outputs.txt {outputs}", f"set filetype=ascii\nwrite {label}.raw")]
    if converter != "spice/tdc.sp":
        edits.append((".include spice/tdc.sp", f".include {converter}"))
    run_deck(run, _replace_once(deck, "tdc_train.sp", edits), label)
    return last_point(run / f"{label}.raw")


def last_point(path):
    """Node voltages at the last point of an ASCII rawfile, without internal device nodes."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path} is not an ASCII rawfile") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise BenchError(f"{path}: unread variable line '{line}'")
        name = fields[1]
        if name.lower().startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append((name, fields[2]))
    body = [line for line in lines[values:] if line.strip()]
    if len(body) < count or len(body) % count:
        raise BenchError(f"{path} holds {len(body)} value lines, not whole points of {count}")
    last = [float(line.split()[-1]) for line in body[-count:]]
    return {name: value for (name, kind), value in zip(names, last)
            if kind == "voltage" and "#" not in name and math.isfinite(value)}


def initial_conditions(state, driven=("vdd", "enbi", "refi", "fbi", "mode")):
    """Lines of .ic statements that start every node but the driven ones at state."""
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items()) if name.lower() not in driven]
    return [".ic " + " ".join(items[n:n + 8]) for n in range(0, len(items), 8)]


# STIMULUS

def pulse_train(name, edges_ns, high_ns, end_ns, corner_ns=None):
    """Active-low PWL source with a 15 ps edge at each start and high_ns later.

    With corner_ns the source also has a corner at that time, where it stays high.
    """
    points = [(0.0, "vdd")]
    for start in edges_ns:
        points += [(start, "vdd"), (start + 0.015, "0"), (start + high_ns, "0"), (start + high_ns + 0.015, "vdd")]
    if corner_ns is not None:
        if not points[-1][0] < corner_ns < end_ns:
            raise BenchError(f"{name}: the corner at {corner_ns:.4f} ns is not between the last edge and the end")
        points.append((corner_ns, "vdd"))
    points.append((end_ns, "vdd"))
    body = " ".join(f"{time:.4f}n {{{level}}}" for time, level in points)
    return f"V{name} {name} 0 PWL({body})"


def _replace_once(deck, name, edits):
    for old, new in edits:
        if deck.count(old) != 1:
            raise BenchError(f"{name} holds {deck.count(old)} lines '{old}', not one")
        deck = deck.replace(old, new)
    return deck


# TRAINS

def train(run, label, converter, vbt, vdd, windows_ps, period_ns, held_nets=None, ring=None, start=None):
    """Real conversions of one transient, one every period_ns, as Conversions.

    With held_nets the held value of every node is read from those nets of the converter. With ring, the
    index of a conversion, the ring nodes are kept as well, and that conversion's are returned with time
    zero at its REF edge as [(times, volts)] of each node. The train starts from start, an idle state from
    idle_state(), or from this converter's own idle state. Mismatch seeds may share the nominal one, because
    the slow nodes (VBT and the bias block) are nominal devices.
    """
    run = Path(run)
    if not windows_ps:
        raise BenchError(f"{label}: no windows")
    refs = [FIRST_REF_NS + n * period_ns for n in range(len(windows_ps))]
    fbs = [ref + window / 1000 for ref, window in zip(refs, windows_ps)]
    end = math.floor((fbs[-1] + TAIL_NS) * 1000) / 1000
    if any(fb + READOUT_NS > ref for fb, ref in zip(fbs, refs[1:])):
        raise BenchError(f"{label}: a window does not read out before the next REF edge")
    high = min(period_ns / 2, 1.0)
    # REFI has a corner 1 ps before the end, so the last steps restart from 0.1 ps and the final one is about
    # 0.3 ps. Without it the 2 ps steps after the last edge can stop a few hundred ulps short of the end, where
    # ngspice does not end the run and a step of 1e-21 s never converges ("timestep too small").
    stimulus = [pulse_train("ENBI", [0.2], end, end + 1),
                pulse_train("REFI", refs, high, end + 1, corner_ns=end - END_CORNER_NS),
                pulse_train("FBI", fbs, high, end + 1)]
    stimulus += initial_conditions(start if start is not None else idle_state(run, converter, vbt, vdd))
    (run / f"{label}_stimulus.sp").write_text("\n".join(stimulus) + "\n")

    probes = ["x1.s", *RESET_PROBES]
    if held_nets:
        probes += [f"x1.{net.lower()}" for net in held_nets]
    if ring is not None:
        probes += [f"x1.n{k}" for k in range(tdc.STAGES)]
    saved = " ".join(f"v({name})" for name in probes)
    deck = deck_from("tdc_train.sp", {"tend": f"{end:.4f}n", "tmax": f"{MAX_STEP_PS:g}p"})
    edits = [(".include stimulus.sp", f".include {label}_stimulus.sp"),
             ("wrdata outputs.txt ", f"wrdata {label}.txt {saved} ")]
    if converter != "spice/tdc.sp":
        edits.append((".include spice/tdc.sp", f".include {converter}"))
    run_deck(run, _replace_once(deck, "tdc_train.sp", edits), label)

    waves = measure.read_wrdata(run / f"{label}.txt", probes + OUTPUTS)
    overlaps = reset_overlaps(waves, refs, windows_ps, vdd)
    if overlaps:
        window, late_ps = overlaps[0]
        raise BenchError(f"{label}: the window of {window:.2f} ps was clocked {late_ps:.0f} ps before the reset "
                         f"of the one before had ended, in {len(overlaps)} of {len(windows_ps)} conversions")
    conversions = read_conversions(waves, refs, windows_ps, end, vdd, held_nets)
    if ring is None:
        return conversions
    start = refs[ring] * 1e-9
    stop = (refs[ring + 1] if ring + 1 < len(refs) else end) * 1e-9
    nodes = []
    for k in range(tdc.STAGES):
        node_times, volts = waves[f"x1.n{k}"]
        kept = [(time - start, volt) for time, volt in zip(node_times, volts) if start - 0.2e-9 <= time <= stop]
        # ngspice can repeat a time point at a breakpoint, and the composition needs time to increase.
        unique = [kept[0]] + [point for before, point in zip(kept, kept[1:]) if point[0] > before[0]]
        nodes.append(([time for time, _ in unique], [volt for _, volt in unique]))
    return conversions, nodes


def reset_overlaps(waves, refs_ns, windows_ps, vdd):
    """Conversions whose first edge clocked the converter while it was still in reset, as [(window in ps, ps)].

    The reset of a conversion ends where RSTB rises after its later edge. Where that comes after the next
    conversion's first clock (CKR or CKF) has risen, the edge flop fires on the reset's release instead, and the
    window opens late, so the conversion reads short with nothing else to show it.
    """
    try:
        ends = measure.crossings(*waves["x1.rstb"], vdd / 2, rising=True)
        clocks = sorted(measure.crossings(*waves["x1.ckr"], vdd / 2, rising=True)
                        + measure.crossings(*waves["x1.ckf"], vdd / 2, rising=True))
    except KeyError as error:
        raise BenchError(f"the train holds no {error} to check the converter's reset") from error
    overlaps = []
    for n in range(1, len(refs_ns)):
        last = (refs_ns[n - 1] + max(windows_ps[n - 1], 0.0) / 1000) * 1e-9
        first = (refs_ns[n] + min(windows_ps[n], 0.0) / 1000) * 1e-9
        clock = next((time for time in clocks if time >= first), None)
        if clock is None:
            raise BenchError(f"the window of {windows_ps[n]:.2f} ps has no rising clock")
        end = next((time for time in ends if time > last), math.inf)
        if end > clock:
            overlaps.append((windows_ps[n], (end - clock) * 1e12))
    return overlaps


def read_conversions(waves, refs_ns, windows_ps, end_ns, vdd, held_nets=None):
    """Conversions of a train from its waveforms: the word after each capture, the held values and the close.

    A word is read just after the next REF edge, before that conversion's own capture, and the last one just
    before the end. Held values are read HELD_AFTER_NS after the FB edge, and the close is the delay from the
    FB edge to the sample clock's falling edge.
    """
    times, s = waves["x1.s"]
    conversions = []
    for n, (ref, window) in enumerate(zip(refs_ns, windows_ps)):
        fb = ref + window / 1000
        read = (refs_ns[n + 1] + READ_AFTER_NS) if n + 1 < len(refs_ns) else end_ns - 0.05
        levels = {name: measure.sample(*waves[name], read * 1e-9) for name in OUTPUTS}
        word = tdc.bits_from_levels(levels, vdd)
        code, _ = tdc.decode(**word)
        closes = [time for time in measure.crossings(times, s, vdd / 2, rising=False) if time > fb * 1e-9]
        if not closes or closes[0] > (fb + HELD_AFTER_NS) * 1e-9:
            raise BenchError(f"the samplers did not close after the window of {window:.2f} ps")
        held = None
        if held_nets:
            at = (fb + HELD_AFTER_NS) * 1e-9
            held = [measure.sample(*waves[f"x1.{net.lower()}"], at) for net in held_nets]
        conversions.append(Conversion(window * 1e-12, code, word, held, closes[0] - fb * 1e-9))
    return conversions


# DIGITIZER THRESHOLDS

def digitizer_thresholds(run, label, converter, vdd):
    """DC switching threshold of each node's digitizer in V, from its own devices in the flattened converter."""
    run = Path(run)
    flat = (run / converter).read_text()
    nets = tdc.held_nets(flat)
    lines = []
    for k in range(tdc.STAGES):
        for found in tdc.digitizer_devices(flat, k):
            supply = "VDD" if found.group(4) == "VDD" else "0"
            lines.append(f"{found.group(1)} DB{k} IN {supply} {supply} {found.group(6)} {found.group(7)}")
    saved = " ".join(f"v(db{k})" for k in range(tdc.STAGES))
    deck = _replace_once(deck_from("tdc_digitizer.sp", {}), "tdc_digitizer.sp",
                         [("* DIGITIZERS\n", "* DIGITIZERS\n" + "\n".join(lines) + "\n"),
                          (".dc VIN 0 0.7 ", f".dc VIN 0 {vdd:g} "),
                          ("wrdata digitizers.txt v(db0)", f"wrdata {label}.txt {saved}")])
    run_deck(run, deck, label)
    waves = measure.read_wrdata(run / f"{label}.txt", [f"db{k}" for k in range(tdc.STAGES)])
    return thresholds_from_sweep(waves, vdd), nets


def thresholds_from_sweep(waves, vdd):
    """Input at which each digitizer's output falls through half the supply, from a DC sweep of its input."""
    thresholds = []
    for k in range(tdc.STAGES):
        if f"db{k}" not in waves:
            raise BenchError(f"the digitizer sweep holds no DB{k}")
        volts, out = waves[f"db{k}"]
        found = measure.crossings(volts, out, vdd / 2, rising=False)
        if len(found) != 1:
            raise BenchError(f"the digitizer of node {k} crosses half the supply {len(found)} times")
        thresholds.append(found[0])
    return thresholds


# COMPOSITION

def calibration_windows(center_ps, stage_ps, count=10):
    """count windows a quarter stage apart, centred on center_ps."""
    return [center_ps + (n - (count - 1) / 2) * stage_ps / 4 for n in range(count)]


def compose(run, label, converter, vbt, vdd, windows_ps, period_ns=1.6, start=None):
    """Composition of a converter from one real train: windows_ps, then the ring's own long window.

    Returns (composition, conversions of windows_ps, ring nodes). The ring's waveforms come from the last
    window, the sampling delays from every node held in transition, and the flash levels from the selected
    node of every conversion with its real FL. The train starts from start as in train().
    """
    thresholds, nets = digitizer_thresholds(run, f"{label}_digitizers", converter, vdd)
    windows = list(windows_ps) + [CAPTURE_PS]
    conversions, nodes = train(run, label, converter, vbt, vdd, windows, period_ns, nets, ring=len(windows) - 1,
                               start=start)
    return composition_from(nodes, conversions, thresholds, vdd), conversions[:-1], nodes


def composition_from(nodes, conversions, thresholds, vdd):
    """Composition from ring waveforms, the held values and words of real conversions, and DC thresholds.

    Where a real conversion read a node on the other side of its DC threshold, the threshold moves into the
    gap that the readings leave.
    """
    close = sorted(conversion.close for conversion in conversions)[len(conversions) // 2]
    samples = [(conversion.window, k, value) for conversion in conversions for k, value in enumerate(conversion.held)]
    delays = tdc.fit_sampling(nodes, samples, close, vdd)
    selections = []
    for conversion in conversions:
        if conversion.word["ovf"] or conversion.word["sign"]:
            continue
        k, rising = tdc.selected_node(conversion.word["ph"])
        selections.append((rising, conversion.held[k], conversion.word["fl"]))
    bits = [(k, value, (conversion.word["ph"] >> k) & 1) for conversion in conversions
            if not conversion.word["ovf"] and not conversion.word["sign"] for k, value in enumerate(conversion.held)]
    thresholds = tdc.fit_thresholds(bits, thresholds)
    levels = tdc.fit_levels(selections, sum(thresholds) / len(thresholds), vdd)
    composition = tdc.HeldComposition(nodes, delays, thresholds, levels)
    composition.close = close
    return composition


def nominal_converter(run, name):
    """The flattened converter with nominal devices, written to the run folder under name."""
    netlist = (Path(run) / "cells.sp").read_text() + "\n" + (ROOT / "spice" / "tdc.sp").read_text()
    converter, _ = flat_converter(run, netlist, 0, 0.0, name)
    return converter


def increment_windows(increment_ps, stage_ps):
    """Windows in ps, an eighth stage apart, from a stage before the counter's increment."""
    return [increment_ps - stage_ps + k * stage_ps / 8 for k in range(INCREMENT_WINDOWS)]


def transfer_of(composition, start_ps=120.0, stop_ps=480.0):
    """(first code, code starts in s) of a composition over the lock range."""
    return tdc.code_starts(tdc.transfer(composition.code, start_ps * 1e-12, stop_ps * 1e-12))


def running_codes(first, starts, from_code=4):
    """(first code, code starts) of a transfer without the codes that the ring reads in its first stage.

    Node 0's NAND and the stages after it start from rest, so the codes of the first stage after zero are wider
    than any later visit of their zones. The zones repeat every half ring period, so these codes would widen
    zones 1 to 3 wherever the loop reads them. A lock range that starts at zero, as at ss with the wire load
    doubled, would otherwise bring them in.
    """
    skip = max(0, from_code - first)
    if len(starts) - 1 - skip < 52:
        raise tdc.ConverterError(f"the transfer from code {first + skip} covers less than half a ring period")
    return first + skip, starts[skip:]


def readings(run, label, converter, vbt, vdd, windows_ps, period_ns=1.6, start=None):
    """One train of real conversions as [(window in ps, code)]."""
    conversions = train(run, label, converter, vbt, vdd, windows_ps, period_ns, start=start)
    return [(conversion.window * 1e12, conversion.code) for conversion in conversions]


def check(composition, readings, step_ps):
    """W3 check of real (window in ps, code) readings: (misses, largest edge offset in ps)."""
    misses, offset, _ = check_details(composition, readings, step_ps)
    return misses, offset


def check_details(composition, readings, step_ps):
    """As check, with the missed readings as [(window in ps, real code, composed code)]."""
    misses, offset, missed = tdc.composition_misses(composition.code, [(window * 1e-12, code) for window, code in readings],
                                                    step_ps * 1e-12)
    return misses, offset * 1e12, [(window * 1e12, real, composed) for window, real, composed in missed]


def zones(composition, start_ps=120.0, stop_ps=480.0):
    """Zone starts and widths in ps (52 each) and the stage delay in ps of a composition over the lock range."""
    first, starts = transfer_of(composition, start_ps, stop_ps)
    edges, widths, stage = tdc.zone_summary(first, starts)
    if not all(math.isfinite(value) for value in edges + widths):
        raise tdc.ConverterError("a zone edge is not finite")
    return [edge * 1e12 for edge in edges], [width * 1e12 for width in widths], stage * 1e12


def empty_zones(composition, start_ps=120.0, stop_ps=480.0):
    """Zones (0 to 51) of which some visit over the lock range is never read."""
    first, starts = transfer_of(composition, start_ps, stop_ps)
    return sorted({zone for _, zone, width in tdc.zone_widths(first, starts) if width <= 0})


# PERIOD WINDOW IN LOCK

PERIOD_NS = 4.0
PERIOD_RISES = 5         # REF rises of the in-lock sequence, from the last window before MODE rises
FB_HIGH_NS = 0.18        # one oscillator period, as the divider's retiming flop gives it
SETUP_NS = 0.05          # the logic registers the pins this long before a REF rise
PERIOD_LOW = 1024        # one REF period in fine LSB, as the sequencer's gain window range takes it
PERIOD_HIGH = 2560


def period_sequence(run, label, converter, vbt, vdd, window_ps=300.0):
    """Real conversions of the in-lock period window, MODE changing on REF falls.

    FB comes window_ps after every REF rise. MODE rises on the REF fall after rise 0 and falls on the REF fall
    after rise 2, exactly with REF, so that the margins below are those of the earliest launch. Returns the
    codes that the logic registers at rises 1 to 4 and, for the rise and the fall of MODE, the time from the
    end of the converter's reset before it to the REF fall, in ps.
    """
    run = Path(run)
    refs = [FIRST_REF_NS + n * PERIOD_NS for n in range(PERIOD_RISES)]
    changes = [refs[0] + PERIOD_NS / 2, refs[2] + PERIOD_NS / 2]
    end = refs[-1] + 0.0007
    stimulus = [pulse_train("ENBI", [0.2], end, end + 1), pulse_train("REFI", refs, PERIOD_NS / 2, end + 1),
                pulse_train("FBI", [ref + window_ps / 1000 for ref in refs], FB_HIGH_NS, end + 1),
                pulse_train("MODEI", changes[:1], changes[1] - changes[0], end + 1)]
    stimulus += initial_conditions(idle_state(run, converter, vbt, vdd))
    (run / f"{label}_stimulus.sp").write_text("\n".join(stimulus) + "\n")

    # MODE is driven like REF and FB, through an inverter of kit devices from an active-low source.
    mode = ("NMODEP MODE MODEI VDD VDD pmos_lvt l=20n nfin=2\nNMODEN MODE MODEI 0 0 nmos_lvt l=20n nfin=2\n"
            "CMODE MODE 0 {0.15f*wire*cscale}\n")
    probes = ["x1.rstb", "mode"]
    saved = " ".join(f"v({name})" for name in probes)
    deck = deck_from("tdc_train.sp", {"tend": f"{end:.4f}n", "tmax": f"{MAX_STEP_PS:g}p"})
    edits = [(".include stimulus.sp", f".include {label}_stimulus.sp"), ("VMODE MODE 0 0\n", mode),
             ("wrdata outputs.txt ", f"wrdata {label}.txt {saved} ")]
    if converter != "spice/tdc.sp":
        edits.append((".include spice/tdc.sp", f".include {converter}"))
    run_deck(run, _replace_once(deck, "tdc_train.sp", edits), label)
    waves = measure.read_wrdata(run / f"{label}.txt", probes + OUTPUTS)
    return period_readings(waves, refs, changes, window_ps, vdd)


def period_readings(waves, refs_ns, changes_ns, window_ps, vdd):
    """Codes at rises 1 to len(refs_ns) - 1 and the reset margins in ps of a period sequence's waveforms."""
    codes = []
    for ref in refs_ns[1:]:
        levels = {name: measure.sample(*waves[name], (ref - SETUP_NS) * 1e-9) for name in OUTPUTS}
        codes.append(tdc.decode(**tdc.bits_from_levels(levels, vdd))[0])

    # MODE has no initial condition and settles from mid-supply in the first picoseconds, so only its
    # crossings after the first REF rise count.
    mode_times, mode = waves["mode"]
    crossings = [[time for time in measure.crossings(mode_times, mode, vdd / 2, rising) if time > refs_ns[0] * 1e-9]
                 for rising in (True, False)]
    if [len(times) for times in crossings] != [1, 1]:
        raise BenchError("MODE does not rise and fall once")
    ready = measure.crossings(*waves["x1.rstb"], vdd / 2)
    margins = []
    for closed, change in ((refs_ns[0] + window_ps / 1000, changes_ns[0]), (refs_ns[2], changes_ns[1])):
        after = [time for time in ready if time > closed * 1e-9]
        if not after:
            raise BenchError(f"the converter did not reset after the window that closed at {closed:.3f} ns")
        margins.append((change * 1e-9 - after[0]) * 1e12)
    return codes, margins


def period_edge(codes):
    """REF rise after MODE rises (1 for the first) at which the logic registers a period word, or 0 for none."""
    for rise, code in enumerate(codes, 1):
        if PERIOD_LOW <= code <= PERIOD_HIGH:
            return rise
    return 0
