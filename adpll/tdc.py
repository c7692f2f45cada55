import bisect
import math
import random
import re

ODD_NODES = 0b0_1010_1010_1010
STAGES = 13
FULL_SCALE = 4095


class ConverterError(ValueError):
    pass


# DECODE
# Mirrors rtl/tdc_decode.sv; tests/test_tdc.py checks it against the RTL in Icarus.

def decode(sign, ovf, cnt, ph, fl):
    """Signed window code in fine LSB and sub-zone index of one conversion."""
    for name, value, bits in (("sign", sign, 1), ("ovf", ovf, 1), ("cnt", cnt, 5), ("ph", ph, 13), ("fl", fl, 3)):
        if not isinstance(value, int) or not 0 <= value < 2**bits:
            raise ConverterError(f"{name} = {value!r} is not a {bits}-bit value")
    at_rest = ph ^ ODD_NODES
    zeros = sum(1 for node in range(STAGES) if not (at_rest >> node) & 1)
    second_half = (at_rest & 1) and not (at_rest >> 12) & 1
    wrap = not (at_rest & 1) and not (at_rest >> 12) & 1 and zeros != STAGES
    if wrap:
        position = 25
    elif second_half:
        position = 26 - zeros
    else:
        position = zeros
    ones = bin(fl).count("1")
    if wrap:
        fine = 3
    else:
        fine = ones if position % 2 else 3 - ones
    magnitude = FULL_SCALE if ovf else (4 * (26 * cnt + position) + fine) & 0xFFF
    node = position - 13 if position >= 13 else position
    return (-magnitude if sign else magnitude), 4 * node + fine


def bits_from_levels(levels, vdd):
    """Output word from the sampled voltage of each output, split at half the supply."""
    def bit(name):
        if name not in levels or not math.isfinite(levels[name]):
            raise ConverterError(f"no level for {name}")
        return int(levels[name] > vdd / 2)
    word = {"sign": bit("sign"), "ovf": bit("ovf")}
    word["cnt"] = sum(bit(f"cnt{k}") << k for k in range(5))
    word["ph"] = sum(bit(f"ph{k}") << k for k in range(13))
    word["fl"] = sum(bit(f"fl{k}") << k for k in range(3))
    return word


# SWEEP CHECKS

def order_errors(readings):
    """Readings that fall below an earlier reading of a shorter window, as (window, code) pairs."""
    ordered = sorted(readings)
    errors, highest = 0, None
    for _, code in ordered:
        if highest is not None and code < highest:
            errors += 1
        highest = code if highest is None else max(highest, code)
    return errors


def missing_fine(readings):
    """Stages (position 0 to 25) crossed by a sweep in which some fine value never occurs."""
    seen = {}
    for _, code in readings:
        magnitude = abs(code)
        seen.setdefault(magnitude // 4 % 26, set()).add(magnitude % 4)
    if not seen:
        raise ConverterError("no readings")
    codes = sorted(abs(code) for _, code in readings)
    inner = {code // 4 % 26 for code in codes if codes[0] // 4 < code // 4 < codes[-1] // 4}
    return sorted(position for position in inner if seen[position] != {0, 1, 2, 3})


# MISMATCH
# Every transistor of the converter becomes its own instance with its own threshold offset.

DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nmos_lvt|pmos_lvt)\s+(.*)$", re.I)


def read_subcircuits(text):
    cells, name, body, header = {}, None, [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and name is not None:
            if header:
                cells[name][0].extend(line[1:].split())
            elif body:
                body[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        header = words[0].lower() == ".subckt"
        if header:
            name, body = words[1], []
            cells[name] = (words[2:], body)
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            body.append(line)
    return cells


def flatten(text, top, seed, vt_sigma):
    """Flat copy of subcircuit top with delvtrand drawn from vt_sigma*sqrt(2/nfin) on every transistor."""
    cells = read_subcircuits(text)
    if top not in cells:
        raise ConverterError(f"no subcircuit {top}")
    draw = random.Random(seed)
    lines, count = [], 0

    def expand(cell, prefix, nets, multiplier):
        nonlocal count
        ports, body = cells[cell]
        local = dict(zip(ports, nets))

        def net(name):
            if name in local:
                return local[name]
            return name if name in ("0",) else f"{prefix}{name}"
        for line in body:
            words = line.split()
            kind = words[0][0].upper()
            if kind == "N":
                found = DEVICE.match(line)
                if not found:
                    raise ConverterError(f"unread device line: {line}")
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(7)))
                nfin = int(params.get("nfin", "1"))
                m = float(params.get("m", "1")) * multiplier
                params["m"] = f"{m:g}"
                offset = draw.gauss(0.0, vt_sigma * math.sqrt(2.0 / (nfin * m)))
                params["delvtrand"] = f"{offset:.6g}"
                terminals = [net(found.group(i)) for i in range(2, 6)]
                lines.append(f"N{prefix}{found.group(1)} {' '.join(terminals)} {found.group(6)} "
                             + " ".join(f"{k}={v}" for k, v in params.items()))
                count += 1
            elif kind == "C":
                lines.append(f"C{prefix}{words[0]} {net(words[1])} {net(words[2])} {' '.join(words[3:])}")
            elif kind == "X":
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
                positional = [w for w in words[1:] if "=" not in w]
                sub = positional[-1]
                if sub not in cells:
                    raise ConverterError(f"no subcircuit {sub} for {words[0]}")
                expand(sub, f"{prefix}{words[0]}_", [net(w) for w in positional[:-1]],
                       multiplier * float(params.get("m", "1")))
            else:
                raise ConverterError(f"unread line in {cell}: {line}")
    ports = cells[top][0]
    expand(top, "", ports, 1.0)
    return f".subckt {top} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n", count


# TRANSFER AND ZONES

def transfer(code_of, start, stop, step=0.1e-12, resolution=2e-15):
    """Steps of a transfer over [start, stop] in s as [(window, code)], each code holding until the next step.

    Codes are found on a grid of step and each change is bisected down to resolution. A zone narrower than
    the grid can be missed, and then reads as a skipped code.
    """
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start and step > 0):
        raise ConverterError("bad window range")
    steps = []

    def split(low, low_code, high, high_code):
        if low_code == high_code:
            return
        if high - low <= resolution:
            steps.append((high, high_code))
            return
        middle = (low + high) / 2
        middle_code = code_of(middle)
        split(low, low_code, middle, middle_code)
        split(middle, middle_code, high, high_code)

    count = int(math.ceil((stop - start) / step))
    windows = [start + (stop - start) * n / count for n in range(count + 1)]
    codes = [code_of(window) for window in windows]
    for n in range(count):
        split(windows[n], codes[n], windows[n + 1], codes[n + 1])
    return [(start, codes[0])] + steps


def code_starts(steps):
    """First window at which each whole code is reached, for the codes wholly inside the steps.

    Returns (first code, starts) with starts[n] the start of code first + n and one more entry for the
    end of the last code. A code that is skipped starts where the next one does.
    """
    if len(steps) < 2:
        raise ConverterError("the transfer holds no step")
    highest, starts = steps[0][1], {}
    for window, code in steps[1:]:
        for reached in range(highest + 1, code + 1):
            starts[reached] = window
        highest = max(highest, code)
    first, last = steps[0][1] + 1, highest
    if last - first < 52:
        raise ConverterError(f"the transfer covers {last - first} whole codes, less than half a ring period")
    return first, [starts[code] for code in range(first, last)] + [starts[last]]


def zone_widths(first, starts):
    """Width in s of every whole code, as [(code, zone, width)]."""
    return [(first + n, (first + n) % 52, starts[n + 1] - starts[n]) for n in range(len(starts) - 1)]


def stage_delay(first, starts):
    """Mean coarse step in s over the whole codes."""
    return 4 * (starts[-1] - starts[0]) / (len(starts) - 1)


def mean_zone_widths(first, starts):
    """Mean width in s of each of the 52 zones over its visits."""
    sums, counts = [0.0] * 52, [0] * 52
    for code, zone, width in zone_widths(first, starts):
        sums[zone] += width
        counts[zone] += 1
    if min(counts) == 0:
        raise ConverterError("some zone is never visited")
    return [total / count for total, count in zip(sums, counts)]


def mean_zone_edges(first, starts):
    """Starts of the 52 zones over half a ring period, from each zone's mean width, in s."""
    edges, start = [], 0.0
    for width in mean_zone_widths(first, starts):
        edges.append(start)
        start += width
    return edges


def inl(first, starts, table=None):
    """Worst distance of the corrected readings from their best straight line, in fine LSB.

    Each whole code reads code - table[code % 52] at the centre of its window span, and codes that are
    never read are left out. The line is the least-squares fit over the readings.
    """
    table = table if table is not None else [0.0] * 52
    if len(table) != 52 or not all(math.isfinite(value) for value in table):
        raise ConverterError("the table needs 52 finite entries")
    points = [((starts[n] + starts[n + 1]) / 2, first + n - table[(first + n) % 52])
              for n in range(len(starts) - 1) if starts[n + 1] > starts[n]]
    if len(points) < 3:
        raise ConverterError("too few readings for a line")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in points)


def _cross(times, volts, level, rising):
    found = []
    for i in range(1, len(times)):
        before, after = volts[i - 1] - level, volts[i] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[i - 1] + before * (times[i] - times[i - 1]) / (before - after))
    return found


# HELD COMPOSITION
# The transfer read through what the converter holds after its own close. Each node is held at its ring
# waveform a fixed delay after the FB edge (one delay for rising nodes, one for falling), each digitizer
# switches at its own DC threshold, and FL bit j is set where the selected node's held value lies above
# that direction's level j. The delays and levels are fitted to real conversions.

def digitizer_devices(flat, k):
    """Device lines, as matches, of the inverter that drives DBk from its supplies."""
    return [found for found in map(DEVICE.match, flat.splitlines())
            if found and found.group(2) == f"DB{k}" and found.group(4) in ("VDD", "VSS")
            and found.group(4) == found.group(5)]


def held_nets(flat):
    """Hold node of each sampler of a flattened converter: the gate of the inverter that drives DBk."""
    nets = []
    for k in range(STAGES):
        gates = {found.group(3) for found in digitizer_devices(flat, k)}
        if len(gates) != 1:
            raise ConverterError(f"DB{k} is driven from {len(gates)} gate nets, not one")
        nets.append(gates.pop())
    return nets


def selected_node(ph):
    """Node whose input has switched while it has not, and whether it is rising, from the held pattern."""
    if not isinstance(ph, int) or not 0 <= ph < 2**STAGES:
        raise ConverterError(f"ph = {ph!r} is not a {STAGES}-bit value")
    high = [(ph >> k) & 1 for k in range(STAGES)]
    for k in range(STAGES):
        if high[k - 1] == high[k]:
            return k, not high[k]
    raise ConverterError(f"ph = {ph:013b} holds no node in transition")


def _crossing(times, volts, level, start, stop):
    """Time of the first crossing of level inside [start, stop], in either direction."""
    low = max(1, bisect.bisect_left(times, start))
    for i in range(low, len(times)):
        if times[i - 1] > stop:
            break
        before, after = volts[i - 1] - level, volts[i] - level
        if before == 0:
            return times[i - 1]
        if before * after < 0:
            return times[i - 1] + before * (times[i] - times[i - 1]) / (before - after)
    return None


def fit_sampling(nodes, samples, close, vdd, span=40e-12):
    """Delay from the FB edge at which each direction's held value was taken, as a function of that value.

    samples are (window, node, held) in s and V, nodes the ring waveforms with time zero at REF, and close
    the delay from the FB edge to the sample clock's edge. Each held value between 10% and 90% of the supply
    is solved on its node's waveform within span of the close. Returns {rising: (c0, c1, c2, low, high)}, a
    quadratic in the held value that holds between low and high and is flat beyond them.
    """
    found = {True: [], False: []}
    for window, k, held in samples:
        if not 0.1 * vdd < held < 0.9 * vdd:
            continue
        times, volts = nodes[k]
        at = _crossing(times, volts, held, window + close - span, window + close + span / 2)
        if at is None:
            continue
        rising = _value(times, volts, at + 1e-13) > _value(times, volts, at - 1e-13)
        found[rising].append((held, at - window))
    delays = {}
    for rising, points in found.items():
        if not points:
            raise ConverterError(f"no held {'rising' if rising else 'falling'} node to fit the sampling delay")
        delays[rising] = _quadratic(points)
    return delays


def _quadratic(points):
    """Least-squares quadratic through (x, y) points, fewer terms where the points are few or close."""
    xs = [x for x, _ in points]
    low, high = min(xs), max(xs)
    order = 2 if len(points) >= 5 and high - low > 0.05 else 1 if len(points) >= 3 and high - low > 0.02 else 0
    size = order + 1
    matrix = [[sum(x ** (i + j) for x, _ in points) for j in range(size)] for i in range(size)]
    vector = [sum(y * x ** i for x, y in points) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                share = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= share * vector[column]
    coefficients = [vector[i] / matrix[i][i] for i in range(size)] + [0.0] * (2 - order)
    return (*coefficients, low, high)


def sampling_delay(fit, held):
    c0, c1, c2, low, high = fit
    x = min(max(held, low), high)
    return c0 + c1 * x + c2 * x * x


def held_value(times, volts, window, fit, tolerance=1e-6):
    """Value v that a node holds when sampled at window + sampling_delay(fit, v), in V.

    The value is bisected between the lowest and highest value that the node passes over the delay's range.
    Plain iteration of v = V(window + delay(v)) is not used. Near the top of a falling edge the fitted delay
    grows by about 20 ps/V where the node falls by 50 mV/ps or more, and the iteration then swings between two
    values about 70 mV apart instead of settling.
    """
    c0, c1, c2, low, high = fit
    candidates = [low, high] + ([-c1 / (2 * c2)] if c2 and low < -c1 / (2 * c2) < high else [])
    delays = [sampling_delay(fit, value) for value in candidates]
    earliest, latest = window + min(delays), window + max(delays)
    inside = volts[bisect.bisect_right(times, earliest):bisect.bisect_left(times, latest)]
    passed = [_value(times, volts, earliest), _value(times, volts, latest), *inside]
    below, above = min(passed), max(passed)
    while above - below > tolerance:
        middle = (below + above) / 2
        if _value(times, volts, window + sampling_delay(fit, middle)) > middle:
            below = middle
        else:
            above = middle
    return (below + above) / 2


def fit_levels(selections, threshold, vdd):
    """Flash levels of each direction, as {rising: [level of FL bit 0, 1, 2]}, from (rising, held, fl) of
    real conversions.

    Each level is the cut between readings with the bit clear and set that leaves the fewest readings on the
    wrong side, placed between the nearest pair. Bits whose cuts fall in the same gap are spread evenly across
    it in bit order, because the flash's levels are distinct. A bit that is set in every reading, or in none,
    is placed in the gap between the outermost reading and the end of the selected node's swing, which runs
    from ground to the digitizer threshold for a rising node and from there to the supply for a falling one.
    A narrow zone that the readings stepped over then stays in the transfer instead of vanishing.
    """
    levels = {}
    for rising in (True, False):
        points = [(held, fl) for direction, held, fl in selections if direction == rising]
        if len(points) < 2:
            raise ConverterError(f"{len(points)} {'rising' if rising else 'falling'} selections, too few to place levels")
        points.sort()
        swing = (0.0, threshold) if rising else (threshold, vdd)
        cuts = []
        for j in range(3):
            marks = [(held, (fl >> j) & 1) for held, fl in points]
            best = (sum(mark == 0 for _, mark in marks), 0)
            for n in range(1, len(marks) + 1):
                wrong = sum(mark == 1 for _, mark in marks[:n]) + sum(mark == 0 for _, mark in marks[n:])
                if wrong < best[0]:
                    best = (wrong, n)
            cuts.append(best[1])
        bits = []
        for j, n in enumerate(cuts):
            low = points[n - 1][0] if n > 0 else min(swing[0], points[0][0])
            high = points[n][0] if n < len(points) else max(swing[1], points[-1][0])
            sharing = [i for i, other in enumerate(cuts) if other == n]
            bits.append(low + (sharing.index(j) + 1) / (len(sharing) + 1) * (high - low))
        levels[rising] = bits
    return levels


def fit_thresholds(samples, thresholds):
    """Digitizer thresholds checked against real conversions, from (node, held, PH bit) samples.

    A DC threshold that lies between the highest held value read low and the lowest read high is kept. One
    outside that gap, as a regenerating latch can leave, moves to the middle of the gap.
    """
    fitted = list(thresholds)
    for k in range(STAGES):
        below = [held for node, held, bit in samples if node == k and not bit]
        above = [held for node, held, bit in samples if node == k and bit]
        if not below or not above:
            continue
        low, high = max(below), min(above)
        if low < high and not low < thresholds[k] < high:
            fitted[k] = (low + high) / 2
    return fitted


def _value(times, volts, at):
    if not times[0] <= at <= times[-1]:
        raise ConverterError(f"no ring value at {at * 1e12:.1f} ps")
    i = bisect.bisect_right(times, at)
    if i >= len(times):
        return volts[-1]
    return volts[i - 1] + (volts[i] - volts[i - 1]) * (at - times[i - 1]) / (times[i] - times[i - 1])


class HeldComposition:
    """Converter transfer from ring waveforms (time zero at REF), the sampling delay after the FB edge of
    each direction, each node's digitizer threshold and each direction's three flash levels."""

    def __init__(self, nodes, delays, thresholds, levels):
        if len(nodes) != STAGES or len(thresholds) != STAGES:
            raise ConverterError(f"{len(nodes)} ring nodes and {len(thresholds)} thresholds, not {STAGES}")
        self.nodes = []
        for k, (times, volts) in enumerate(nodes):
            times, volts = [float(t) for t in times], [float(v) for v in volts]
            if len(times) < 2 or len(times) != len(volts):
                raise ConverterError(f"node {k} has no waveform")
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise ConverterError(f"node {k}: time does not increase")
            if not all(math.isfinite(value) for value in times + volts):
                raise ConverterError(f"node {k}: value not finite")
            self.nodes.append((times, volts))
        for rising in (True, False):
            if rising not in delays or len(delays[rising]) != 5 or not all(map(math.isfinite, delays[rising])):
                raise ConverterError("a sampling delay is missing or not finite")
            if rising not in levels or len(levels[rising]) != 3 or any(math.isnan(level) for level in levels[rising]):
                raise ConverterError("three flash levels are needed in each direction")
        if not all(math.isfinite(value) for value in thresholds):
            raise ConverterError("a digitizer threshold is not finite")
        self.delays, self.thresholds = {rising: tuple(fit) for rising, fit in delays.items()}, list(thresholds)
        self.levels = {rising: list(values) for rising, values in levels.items()}
        self.crossings = []
        for k, (times, volts) in enumerate(self.nodes):
            found = []
            for i in range(1, len(times)):
                if times[i] <= 0:
                    continue
                before, after = volts[i - 1] - self.thresholds[k], volts[i] - self.thresholds[k]
                if (before < 0 <= after) or (before >= 0 > after):
                    found.append((times[i - 1] + before * (times[i] - times[i - 1]) / (before - after), after > before))
            self.crossings.append(found)

    def held(self, window):
        """Held value of every node for a window in s, each taken at its own direction's delay."""
        values = []
        for times, volts in self.nodes:
            at = window + sampling_delay(self.delays[True], 0.0)
            rising = _value(times, volts, at + 1e-13) >= _value(times, volts, at - 1e-13)
            values.append(held_value(times, volts, window, self.delays[rising]))
        return values

    def word(self, window):
        held = self.held(window)
        ph = sum(int(value > self.thresholds[k]) << k for k, value in enumerate(held))
        k, rising = selected_node(ph)
        fl = sum(int(held[k] > level) << j for j, level in enumerate(self.levels[rising]))
        passed = 0
        for node, found in enumerate(self.crossings):
            for time, direction in found:
                if time <= window + sampling_delay(self.delays[direction], self.thresholds[node]):
                    passed += 1
        base, _ = decode(0, 0, 0, ph, fl)
        cnt = max(0, round((4 * passed - base) / 104))
        if cnt >= 32:
            raise ConverterError("the composed count passes the counter")
        return {"sign": 0, "ovf": 0, "cnt": cnt, "ph": ph, "fl": fl}

    def code(self, window):
        return decode(**self.word(window))[0]


# CHECKS AGAINST REAL CONVERSIONS

def composition_misses(code_of, readings, step):
    """Real readings (window, code) in s that the composition does not explain, and the largest edge offset.

    A reading that differs from the composition is forgiven where the composition reads that same code
    somewhere within one window step of the window, and the distance to the nearest such window is its edge
    offset. Returns (misses, largest offset in s, [(window, real, composed)] of the misses).
    """
    if not readings:
        raise ConverterError("no real readings to check")
    if not (math.isfinite(step) and step > 0):
        raise ConverterError("the window step must be positive")
    misses, offset, missed = 0, 0.0, []
    for window, real in readings:
        composed = code_of(window)
        if composed == real:
            continue
        steps = transfer(code_of, window - step, window + step, step=step / 50, resolution=step / 2000)
        bounds = [start for start, _ in steps[1:]] + [window + step]
        nearest = math.inf
        for (start, code), stop in zip(steps, bounds):
            if code == real:
                nearest = min(nearest, 0.0 if start <= window <= stop else min(abs(window - start), abs(window - stop)))
        if math.isinf(nearest):
            misses += 1
            missed.append((window, real, composed))
        else:
            offset = max(offset, nearest)
    return misses, offset, missed


def inl_residuals(first, starts, table=None):
    """(window centre, code, distance from the best line in fine LSB) of every whole code that is read."""
    table = table if table is not None else [0.0] * 52
    if len(table) != 52 or not all(math.isfinite(value) for value in table):
        raise ConverterError("the table needs 52 finite entries")
    points = [((starts[n] + starts[n + 1]) / 2, first + n, first + n - table[(first + n) % 52])
              for n in range(len(starts) - 1) if starts[n + 1] > starts[n]]
    if len(points) < 3:
        raise ConverterError("too few readings for a line")
    count = len(points)
    mean_x = sum(x for x, _, _ in points) / count
    mean_y = sum(y for _, _, y in points) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, _, y in points)
             / sum((x - mean_x) ** 2 for x, _, _ in points))
    return [(x, code, y - mean_y - slope * (x - mean_x)) for x, code, y in points]


def table_floor(first, starts):
    """About the least INL in fine LSB that a table of one entry a zone can leave.

    This is half the largest spread of one zone's residuals over its visits. The ring has an odd number
    of stages, so every node is selected rising in one half of the ring period and falling in the other,
    and both visits read through the same zone. An error that follows the node's direction is therefore
    out of the table's reach.
    """
    visits = {}
    for _, code, residual in inl_residuals(first, starts):
        visits.setdefault(code % 52, []).append(residual)
    spreads = [max(values) - min(values) for values in visits.values() if len(values) > 1]
    if not spreads:
        raise ConverterError("no zone is read twice, so the table's reach is not known")
    return max(spreads) / 2


def zone_summary(first, starts):
    """Starts and widths of the 52 zones in s, from each zone's mean width, and the mean stage delay."""
    widths = mean_zone_widths(first, starts)
    return mean_zone_edges(first, starts), widths, stage_delay(first, starts)


def stage_delays(nodes, vdd, stop=math.inf):
    """Mean delay of rising stages, falling stages and node 0's stage in s, from the ring's mid-supply crossings.

    A stage's delay is the time from its input's crossing to its own, counted between time zero and stop
    (the close, after which the ring is gated). Node 0's input is node 12.
    """
    crossings = [[(time, rising) for rising in (True, False)
                  for time in _cross(times, volts, vdd / 2, rising) if 0 < time < stop] for times, volts in nodes]
    rise, fall, node0 = [], [], []
    for k in range(STAGES):
        before = crossings[k - 1]
        for time, rising in crossings[k]:
            earlier = [t for t, direction in before if t < time and direction != rising]
            if not earlier:
                continue
            delay = time - max(earlier)
            if delay > 40e-12:
                continue
            (node0 if k == 0 else rise if rising else fall).append(delay)
    if not rise or not fall or not node0:
        raise ConverterError("the ring holds too few whole stages for its stage delays")
    return sum(rise) / len(rise), sum(fall) / len(fall), sum(node0) / len(node0)


def history_spread(windows, readings):
    """Largest difference in fine LSB between the readings of the same window in several trains.

    readings holds one {window: code} a train. A train's window matches within 1 fs, because windows pass
    through seconds and back. A window that a train did not read fails.
    """
    if not windows or len(readings) < 2:
        raise ConverterError("history needs windows and at least two trains")
    spread = 0
    for window in windows:
        codes = []
        for train in readings:
            found = [code for key, code in train.items() if abs(key - window) < 1e-3]
            if len(found) != 1:
                raise ConverterError(f"the window of {window:.3f} ps was not read once in every train")
            codes.append(found[0])
        spread = max(spread, max(codes) - min(codes))
    return spread
