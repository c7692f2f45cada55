import math

import numpy as np

from adpll import presets as registers

from . import spur
from .harness import run_scenario

FREF_HZ = 250e6
FRACTION_BITS = 20
LOCK_TARGET_PS = 300.0
SPUR_CHANNELS = {"22+2^-12": 22 + 2**-12, "22+2^-10": 22 + 2**-10, "22+2^-8": 22 + 2**-8, "22+2^-6": 22 + 2**-6}
SPUR_SETTLE_CYCLES = 1024
SPUR_RECORD_CYCLES = 1 << 15     # eight periods of the slowest channel's MASH pattern


class ScenarioError(RuntimeError):
    pass


def n_exact(n_ratio):
    n_int = math.floor(n_ratio)
    return n_int + round((n_ratio - n_int) * 2**FRACTION_BITS) / 2**FRACTION_BITS


def stage_at_25(stage_ps, temp_c, coefficient):
    """The plant scales its stage delay from 25 C, so a delay measured at temp_c is referred back."""
    return stage_ps / (1 + coefficient * (temp_c - 25.0))


def lock_presets(fit, stage_ps, n_ratio, temp_c):
    """Register presets for a run that starts in lock: codes from the fit, gains as the logic calibrates them."""
    carrier = n_exact(n_ratio) * FREF_HZ
    band, fine = fit.codes_for(carrier, temp_c)
    lsb_ps = stage_ps / 4
    tdc_gain = 1e12 / carrier / lsb_ps
    fine_step = fit.calibrated_fine_step(band, temp_c)
    values = registers.register_values(band, fine, tdc_gain, fine_step, FREF_HZ, n_ratio, LOCK_TARGET_PS / lsb_ps)
    return values, band, fine


def plant_arguments(fit, stage_ps, temp_c, coefficient, divider_delay_ps):
    return {"frequency": fit.frequency, "stage_delay_ps": stage_at_25(stage_ps, temp_c, coefficient),
            "stage_temp_coefficient": coefficient, "divider_delay_ps": divider_delay_ps}


def spur_run(fit, stage_ps, temp_c, coefficient, divider_delay_ps, n_ratio, workdir):
    """Worst tone of the settled phase on one channel, as (dBc, offset Hz)."""
    values, _, _ = lock_presets(fit, stage_ps, n_ratio, temp_c)
    scenario = {"cycles": SPUR_SETTLE_CYCLES + SPUR_RECORD_CYCLES, "n_ratio": n_ratio,
                "plant": plant_arguments(fit, stage_ps, temp_c, coefficient, divider_delay_ps),
                "temperature": [(0.0, temp_c)], "presets": values}
    records = run_scenario(scenario, workdir)
    phase = np.asarray(records["phase_ps"][SPUR_SETTLE_CYCLES:], dtype=float)
    if len(phase) != SPUR_RECORD_CYCLES:
        raise ScenarioError(f"spur run on {n_ratio} returned {len(phase)} cycles")
    saturated = int(np.count_nonzero(records["saturated"][SPUR_SETTLE_CYCLES:] > 0))
    if saturated:
        raise ScenarioError(f"spur run on {n_ratio} saturated the converter {saturated} times")
    return spur.worst_spur(phase, FREF_HZ, n_exact(n_ratio) * FREF_HZ)


def worst_spur(fit, stage_ps, temp_c, coefficient, divider_delay_ps, workdir):
    results = {name: spur_run(fit, stage_ps, temp_c, coefficient, divider_delay_ps, ratio, workdir / f"spur{index}")
               for index, (name, ratio) in enumerate(SPUR_CHANNELS.items())}
    return spur.worst_of(results), results
