import math


class MeasureError(ValueError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector, as {name: (times, values)}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    width = 2 * len(names)
    times = []
    columns = [[] for _ in names]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        times.append(values[0])
        for index in range(len(names)):
            columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError(f"{path}: time runs backwards at {later}")
    return {name: (times, column) for name, column in zip(names, columns)}


def crossings(times, values, level, rising=True):
    """Times where the waveform crosses level in one direction, by linear interpolation."""
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def sample(times, values, at):
    """Value at time at, by linear interpolation."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"sample time {at} outside {times[0]}..{times[-1]}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def bus_value(waves, names, at, threshold):
    """Unsigned integer of a bus, LSB first, each bit a waveform compared with threshold."""
    code = 0
    for bit, name in enumerate(names):
        times, values = waves[name]
        if sample(times, values, at) > threshold:
            code |= 1 << bit
    return code


# PHASE ERROR

def phase_error_rms(edges, frequency_hz, start, stop):
    """Rms of edges in [start, stop] against an ideal clock of frequency_hz at its best phase, seconds.

    Each edge is one period after the one before, so a missed or extra edge shows as a phase step.
    """
    if frequency_hz <= 0:
        raise MeasureError("frequency must be positive")
    chosen = [edge for edge in edges if start <= edge <= stop]
    period = 1.0 / frequency_hz
    expected = (stop - start) / period
    if len(chosen) < 0.9 * expected or len(chosen) < 8:
        raise MeasureError(f"{len(chosen)} edges in the window, expected about {expected:.0f}")
    offsets = [edge - index * period for index, edge in enumerate(chosen)]
    mean = sum(offsets) / len(offsets)
    return math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / len(offsets))


# DIVIDER COUNTS

def count_errors(fb_edges, clock_edges, moduli):
    """FB periods whose clock-edge count differs from the modulus commanded for that period.

    moduli[k] is the modulus loaded at fb_edges[k], which sets the count up to fb_edges[k + 1].
    """
    if len(fb_edges) < len(moduli) + 1:
        raise MeasureError(f"{len(fb_edges)} FB edges for {len(moduli)} periods")
    errors = 0
    position = 0
    for index, modulus in enumerate(moduli):
        start, stop = fb_edges[index], fb_edges[index + 1]
        while position < len(clock_edges) and clock_edges[position] <= start:
            position += 1
        count = 0
        while position + count < len(clock_edges) and clock_edges[position + count] <= stop:
            count += 1
        if position + count >= len(clock_edges):
            raise MeasureError("clock edges end before the last FB period")
        if count != modulus:
            errors += 1
    return errors


# CORRECTION SIGN

def correction_sign(errors, codes, preset_code, deadband=0):
    """1 when every code correction made while the phase error keeps its preset sign opposes it, else -1.

    errors[n] is the phase error read in cycle n (positive: FB late), codes[n] the fine code that follows;
    a late FB needs a higher fine code.
    """
    if len(errors) != len(codes) or not errors:
        raise MeasureError("errors and codes must be equal, non-empty lists")
    initial = errors[0]
    if abs(initial) <= deadband:
        raise MeasureError("the first reading shows no preset phase error")
    direction = 1 if initial > 0 else -1
    judged = 0
    for error, code in zip(errors, codes):
        if error * direction <= deadband:
            break
        judged += 1
        if (code - preset_code) * direction <= 0:
            return -1
    if judged == 0:
        raise MeasureError("no cycle to judge")
    return 1


# PHASE RESPONSE

def phase_response(readings, fb_edges, target, fine_lsb):
    """Phase error of each reading, as the logic read it and as the waveforms show it, in seconds.

    readings holds (window REF rise, fine, band, error in fine LSB). The waveform figure is the FB
    edge nearest the window's lock point, less that point. Returns (window, read, waveform) tuples.
    """
    if fine_lsb <= 0:
        raise MeasureError("fine LSB must be positive")
    if not readings or not fb_edges:
        raise MeasureError("no readings or no FB edges")
    response = []
    for window, _fine, _band, error in readings:
        edge = min(fb_edges, key=lambda time: abs(time - window - target))
        if abs(edge - window - target) > 1e-9:
            raise MeasureError(f"no FB edge within 1 ns of the lock point of the window at {window * 1e9:.3f} ns")
        response.append((window, error * fine_lsb, edge - window - target))
    return response
