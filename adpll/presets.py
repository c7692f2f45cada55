import argparse
import math

FRACTION_BITS = 20
GAIN_FRACTION_BITS = 8
NORM_FRACTION_BITS = 10
TARGET_FRACTION_BITS = 3
TABLE_FRACTION_BITS = 3
TABLE_ZONES = 52

# Closed loop, bias, oscillator and converter enabled, both LMS loops free.
CTRL_RUN = 0x39
# Sequencer in charge, both LMS loops free.
CTRL_AUTO = 0x80
REF_PERIODS_IN_WINDOW = 16


def _to_register(name, value, low, high):
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return value


def table_codes(table):
    """Table entries in 1/8 fine LSB, zero-sum so that the balanced LMS keeps the mean at zero."""
    if len(table) != TABLE_ZONES:
        raise ValueError(f"table has {len(table)} entries, expected {TABLE_ZONES}")
    if not all(math.isfinite(entry) for entry in table):
        raise ValueError("table entry is not finite")
    mean = sum(table) / TABLE_ZONES
    scaled = [(entry - mean) * 2**TABLE_FRACTION_BITS for entry in table]
    codes = [max(-127, min(127, round(value))) for value in scaled]

    # Rounding and clipping leave a small sum, which goes to the entries rounded furthest the other way.
    excess = sum(codes)
    order = sorted(range(TABLE_ZONES), key=lambda k: (codes[k] - scaled[k]) * (1 if excess > 0 else -1), reverse=True)
    for k in order:
        if excess == 0:
            break
        step = -1 if excess > 0 else 1
        if -127 <= codes[k] + step <= 127:
            codes[k] += step
            excess += step
    if excess != 0:
        raise ValueError("table does not fit in 8 bits with a zero mean")
    return codes


def register_values(band, fine, tdc_gain, fine_step_hz, fref_hz, n_ratio, phase_target, table=None, integral=0.0,
                    start_locked=False, track_count=0):
    """Register values, by preset name, for the given loop presets.

    With start_locked the sequencer leaves reset locked in its RUN state, track_count cycles into the count
    before its next period window, with the gain window of tdc_gain.
    """
    for name, value in (("tdc_gain", tdc_gain), ("fine_step_hz", fine_step_hz), ("fref_hz", fref_hz),
                        ("n_ratio", n_ratio), ("phase_target", phase_target)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value} must be positive")
    if not math.isfinite(integral):
        raise ValueError(f"integral = {integral} is not finite")

    n_int = math.floor(n_ratio)
    n_frac = round((n_ratio - n_int) * 2**FRACTION_BITS)
    if n_frac == 2**FRACTION_BITS:
        n_int, n_frac = n_int + 1, 0
    if n_int + n_frac / 2**FRACTION_BITS > 26 or n_int < 17:
        raise ValueError(f"n_ratio = {n_ratio} is outside 17.0 to 26.0")
    norm = fref_hz / (fine_step_hz * tdc_gain)

    values = {
        "CTRL": CTRL_AUTO if start_locked else CTRL_RUN,
        "BAND": _to_register("band", int(band), 0, 63),
        "FINE": _to_register("fine", int(fine), 0, 255),
        "N_INT": n_int,
        "N_FRAC": n_frac,
        "TDC_GAIN": _to_register("TDC_GAIN", round(tdc_gain * 2**GAIN_FRACTION_BITS), 1, 2**16 - 1),
        "NORM": _to_register("NORM", round(norm * 2**NORM_FRACTION_BITS), 1, 2**16 - 1),
        "PHASE_TARGET": _to_register("PHASE_TARGET", round(phase_target * 2**TARGET_FRACTION_BITS), 0, 2**15 - 1),
        "INTEGRAL": _to_register("INTEGRAL", round(integral), -2**31, 2**31 - 1),
    }
    if start_locked:
        values["LOCK"] = 1
        values["TRACK_COUNT"] = _to_register("track_count", int(track_count), 0, 255)
        window = round(REF_PERIODS_IN_WINDOW * tdc_gain * (n_int + n_frac / 2**FRACTION_BITS))
        values["GAIN_WINDOW"] = _to_register("GAIN_WINDOW", window, 1, 2**16 - 1)
    codes = table_codes(table) if table is not None else [0] * TABLE_ZONES
    for k, code in enumerate(codes):
        values[f"TABLE{k}"] = code
    return values


def write_presets(path, band, fine, tdc_gain, fine_step_hz, fref_hz, n_ratio, phase_target, table=None, integral=0.0,
                  start_locked=False, track_count=0):
    """Write presets.txt for the d_cosim wrapper, one `name value` line each.

    tdc_gain is in fine LSB per oscillator period, fine_step_hz in Hz per fine code, phase_target in
    fine LSB, table in fine LSB per zone and integral in 2^-24 fine code.
    """
    values = register_values(band, fine, tdc_gain, fine_step_hz, fref_hz, n_ratio, phase_target, table, integral,
                             start_locked, track_count)
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value}\n")
    return values


def main():
    parser = argparse.ArgumentParser(description="Write presets.txt for the d_cosim wrapper.")
    parser.add_argument("path", nargs="?", default="presets.txt")
    parser.add_argument("--band", type=int, default=32)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--tdc-gain", type=float, default=65.0, help="fine LSB per oscillator period")
    parser.add_argument("--fine-step-hz", type=float, default=0.75e6)
    parser.add_argument("--fref-hz", type=float, default=250e6)
    parser.add_argument("--n-ratio", type=float, default=22.2)
    parser.add_argument("--phase-target", type=float, default=109.0, help="fine LSB")
    arguments = parser.parse_args()
    write_presets(arguments.path, arguments.band, arguments.fine, arguments.tdc_gain, arguments.fine_step_hz,
                  arguments.fref_hz, arguments.n_ratio, arguments.phase_target)


if __name__ == "__main__":
    main()
