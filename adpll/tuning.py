import math

BAND_BITS = 6
FINE_TOP = 255


class TuningError(ValueError):
    pass


# FREQUENCY OF ONE CODE WINDOW

def window_frequency(edges, start, stop, least_cycles=2):
    """Mean frequency over the whole cycles between the first and last rising edge inside a window."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < least_cycles + 1:
        raise TuningError(f"{len(inside)} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                          f"fewer than {least_cycles + 1}")
    for earlier, later in zip(inside, inside[1:]):
        if later <= earlier:
            raise TuningError(f"edges out of order at {later * 1e9:.4f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


# BANDS FROM MEASURED BIT STEPS

def compose(base_hz, bit_hz, fine_top_hz):
    """Lowest and highest frequency of every band, composed in period from single-bit runs.

    base_hz is band 0 at fine 0, bit_hz[i] is band 2**i at fine 0, and fine_top_hz is band 0 at the
    top fine code. Each bit and the fine span add their own measured period step.
    """
    values = [base_hz, fine_top_hz, *bit_hz]
    if not bit_hz or not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                             for value in values):
        raise TuningError(f"frequencies must be finite and positive: {values}")
    base = 1 / base_hz
    bit_steps = [1 / frequency - base for frequency in bit_hz]
    fine_step = 1 / fine_top_hz - base
    if fine_step >= 0:
        raise TuningError("the top fine code does not raise the frequency")
    bands = []
    for band in range(2 ** len(bit_hz)):
        period = base + sum(step for bit, step in enumerate(bit_steps) if band >> bit & 1)
        if period + fine_step <= 0:
            raise TuningError(f"band {band} composes to a period of {period + fine_step:.3g} s")
        bands.append((1 / period, 1 / (period + fine_step)))
    return bands


def overlaps(bands):
    """Overlap of each band with the next, as a percentage of the narrower fine range."""
    shares = []
    for band, ((low, high), (next_low, next_high)) in enumerate(zip(bands, bands[1:])):
        narrower = min(high - low, next_high - next_low)
        if narrower <= 0:
            raise TuningError(f"band {band} or {band + 1} has no fine range")
        shares.append(100 * (high - next_low) / narrower)
    if not shares:
        raise TuningError("fewer than two bands")
    return shares


def least_overlap(bands):
    """Least overlap of adjacent bands in percent, and the lower band of that pair."""
    shares = overlaps(bands)
    band = min(range(len(shares)), key=shares.__getitem__)
    return shares[band], band


def with_real(bands, real):
    """Bands with every really measured end put in place of its composed value."""
    edited = [list(pair) for pair in bands]
    for (band, fine), frequency in real.items():
        if fine not in (0, FINE_TOP):
            raise TuningError(f"fine code {fine} is not a band end")
        edited[band][fine == FINE_TOP] = frequency
    return [tuple(pair) for pair in edited]


def composition_error(bands, real):
    """Worst relative error of the composed band ends against real runs, and its code."""
    if not real:
        raise TuningError("no real run to check the composition")
    worst, code = -1.0, None
    for (band, fine), frequency in sorted(real.items()):
        if fine not in (0, FINE_TOP) or not 0 <= band < len(bands):
            raise TuningError(f"code ({band}, {fine}) is not a band end")
        composed = bands[band][fine == FINE_TOP]
        error = abs(composed - frequency) / frequency
        if error > worst:
            worst, code = error, (band, fine)
    return worst, code


# CODES FOR A FREQUENCY

def codes_for(bands, target_hz):
    """Band whose fine range holds the target nearest its middle in period, and the fine code on it."""
    inside = [band for band, (low, high) in enumerate(bands) if low <= target_hz <= high]
    if not inside:
        raise TuningError(f"no band reaches {target_hz / 1e9:.4f} GHz")

    def distance(band):
        low, high = bands[band]
        return abs(1 / target_hz - (1 / low + 1 / high) / 2)

    band = min(inside, key=distance)
    low, high = bands[band]
    share = (1 / low - 1 / target_hz) / (1 / low - 1 / high)
    return band, round(share * FINE_TOP)


# MEAN OVER WHOLE CYCLES

def cycle_mean(times, values, edges, start, stop):
    """Time average of a waveform from the first to the last clock edge inside a window."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 2:
        raise TuningError(f"fewer than two clock edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if len(times) != len(values) or times[0] > inside[0] or times[-1] < inside[-1]:
        raise TuningError("the waveform does not cover the window")
    first, last = inside[0], inside[-1]
    points = [(time, value) for time, value in zip(times, values) if first < time < last]
    points = [(first, _at(times, values, first))] + points + [(last, _at(times, values, last))]
    area = sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(points, points[1:]))
    return area / (last - first)


def _at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise TuningError(f"no sample at {when}")


# DUTY CYCLE

def duty_cycle(rising, falling, start, stop):
    """Share of each whole cycle inside the window spent high, averaged over the cycles."""
    rises = [edge for edge in rising if start <= edge <= stop]
    if len(rises) < 2:
        raise TuningError(f"fewer than two rising edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    shares = []
    for rise, next_rise in zip(rises, rises[1:]):
        falls = [edge for edge in falling if rise < edge < next_rise]
        if len(falls) != 1:
            raise TuningError(f"{len(falls)} falling edges in the cycle from {rise * 1e9:.4f} ns")
        shares.append((falls[0] - rise) / (next_rise - rise))
    return sum(shares) / len(shares)
