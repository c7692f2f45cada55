import math

import numpy as np

from .linear import LATENCY_CYCLES, NOMINAL
from .noise import mash_residue

FREF_HZ = 250e6
FRACTION_BITS = 20
AGREEMENT_CYCLES = 25
INTEGRAL_BITS = 24          # the filter's integral counts 2^-24 fine code


class AgreementError(ValueError):
    pass


def _preset(presets, name, default=None):
    value = presets.get(name, default)
    if value is None:
        raise AgreementError(f"preset {name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise AgreementError(f"preset {name} = {value!r} is not a number") from error
    if not math.isfinite(value):
        raise AgreementError(f"preset {name} = {value} is not finite")
    return value


def reset_residue(n_frac, cycles, fraction_bits=FRACTION_BITS):
    """MASH residue in UI of each window after release, as FB shows it and the logic predicts it.

    The window of the REF edge that releases reset is the reference. FB keeps the modulus held in
    reset for the next two windows, which lie f and 2f early, and the first accumulator starts from
    2f (its whole period paid with the first modulus), so the later moduli bring FB back.
    """
    modulus = 1 << fraction_bits
    if not 0 <= n_frac < modulus or int(n_frac) != n_frac:
        raise AgreementError(f"n_frac = {n_frac} is not a {fraction_bits}-bit fraction")
    owed, first = divmod(2 * n_frac, modulus)
    running = mash_residue(n_frac, max(cycles - 2, 1), fraction_bits, first_start=first)
    running[0] -= owed
    return np.concatenate(([0.0, -n_frac / modulus], running))[:cycles]


class ComposedConverter:
    """A converter composition, whose code() takes a window in s, read with windows in ps."""

    def __init__(self, composition):
        self.composition = composition

    def code(self, window_ps):
        if not math.isfinite(window_ps):
            raise AgreementError(f"window {window_ps} ps is not finite")
        return self.composition.code(window_ps * 1e-12)


def model_response(fit, presets, cycles=AGREEMENT_CYCLES, converter=None):
    """Per-cycle phase error in ps, as the converter reads it, after release from preset codes with a phase error.

    fit has frequency(band, fine, temp_c). presets holds band, fine, fine_step_hz (as calibrated and
    written to the logic), stage_ps (converter coarse step), n_ratio, preset_error_ps and temp_c, and
    may hold tdc_gain (fine LSB per oscillator period as written, else the true one) and integral
    (the filter's integral preset in 2^-24 fine code). The filter is the logic's nominal gear with
    its rounding and clamps, two cycles of latency, and the MASH residue from reset cancelled with
    tdc_gain. The preset error is the one the converter reads on the first window.

    With a converter (code(window_ps) in fine LSB), the model follows FB on the waveform and reads it
    through that converter. presets then holds preset_fb_ps (FB after the target on the first
    window), target_ps and target_lsb (the logic's phase target), and the readings are rounded to
    whole LSB as the logic logs them.
    """
    band = int(_preset(presets, "band"))
    fine_preset = int(_preset(presets, "fine"))
    fine_step = _preset(presets, "fine_step_hz")
    stage = _preset(presets, "stage_ps") * 1e-12
    n_ratio = _preset(presets, "n_ratio")
    error = _preset(presets, "preset_error_ps") * 1e-12
    temp_c = _preset(presets, "temp_c")
    integral = _preset(presets, "integral", 0.0) / 2**INTEGRAL_BITS
    if fine_step <= 0 or stage <= 0 or not 17 <= n_ratio <= 26 or not 0 <= fine_preset <= 255:
        raise AgreementError("fine step, stage, ratio or fine preset out of range")
    if cycles < 1:
        raise AgreementError("cycles must be positive")

    lsb = stage / 4
    n_int = math.floor(n_ratio)
    n_frac = round((n_ratio - n_int) * 2**FRACTION_BITS)
    n_exact = n_int + n_frac / 2**FRACTION_BITS
    carrier = n_exact * FREF_HZ
    tdc_gain = _preset(presets, "tdc_gain", 1 / (carrier * lsb))
    norm = FREF_HZ / (fine_step * tdc_gain)
    residue = reset_residue(n_frac, cycles + LATENCY_CYCLES + 1)

    if converter is not None:
        target = _preset(presets, "target_ps") * 1e-12
        target_lsb = _preset(presets, "target_lsb")
        error = _preset(presets, "preset_fb_ps") * 1e-12

    # Phase error of FB against the lock target in s, with the MASH residue taken out.
    phase = error
    codes = [fine_preset] * LATENCY_CYCLES
    readings = []
    for cycle in range(cycles):
        period = 1 / fit.frequency(band, codes[-LATENCY_CYCLES], temp_c)
        fb = phase + residue[cycle] * period
        if converter is None:
            reading = math.floor(fb / lsb + 0.5)
        else:
            reading = converter.code((target + fb) * 1e12) - target_lsb
        corrected = reading - residue[cycle] * tdc_gain
        logged = corrected if converter is None else math.floor(corrected + 0.5)
        readings.append(logged * lsb * 1e12)

        step = corrected * norm
        integral = min(max(integral + NOMINAL.ki * step, -fine_preset), 255 - fine_preset)
        total = fine_preset + integral + NOMINAL.kp * step
        codes.append(int(min(max(math.floor(total + 0.5), 0), 255)))

        phase += n_exact * period - 1 / FREF_HZ
    return np.array(readings)


def step_error_pct(model, transistor, cycles=AGREEMENT_CYCLES):
    """rms difference over the first cycles as a percentage of the transistor run's own rms."""
    arrays = []
    for name, values in (("model", model), ("transistor", transistor)):
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or len(array) < cycles:
            raise AgreementError(f"{name} response has {array.size} cycles, {cycles} are needed")
        if not np.all(np.isfinite(array[:cycles])):
            raise AgreementError(f"{name} response is not finite")
        arrays.append(array[:cycles])
    model, transistor = arrays
    reference = math.sqrt(float(np.mean(transistor**2)))
    if reference == 0:
        raise AgreementError("the transistor response is zero throughout")
    return 100 * math.sqrt(float(np.mean((model - transistor) ** 2))) / reference
