"""Closed-loop runs of the loop logic against the behavioural plant, with cocotb and Icarus.

    records = run_scenario(scenario, workdir)

The RTL (rtl/*.sv under adpll/model/harness_top.sv) runs cycle by cycle against adpll.model.plant.Plant.
The bench top runs REF. Each cycle, 1 ns after the rising edge, the harness reads the codes and lets the
plant place the FB edges up to the falling edge and read the converter. 1 ns after the falling edge it
reads P, lets the plant place the FB edges up to the next rising edge and drives the converter word. The
converter word of REF edge n is therefore registered on edge n+1. TDC_EN and TDC_MODE change on falling
edges, so the values read 1 ns after edge n are those that the converter sees at edge n. Each time the
plant places FB edges, the harness hands their times to the bench top, which raises the logic's FB pin at
each of them.

Scenario keys (a dict; only `cycles` is required):

    cycles        REF cycles recorded after RST_N is released
    n_ratio       channel N.f (default 22.2). Sets the reset values of N_INT and N_FRAC and the plant's
                  ideal clock
    plant         keyword arguments of Plant: frequency (callable f(band, fine, temp_c) in Hz),
                  stage_delay_ps, zone_edges_ps, divider_delay_ps, stage_temp_coefficient, jitter_ps,
                  window_noise_ps, aperture_ps, seed, start_phase, gain_window_error (relative error of
                  the REF-to-REF window that the gain window reads), zone_edges_at (callable temp_c to
                  the zone starts at 25 C, for a converter whose INL moves with temperature)
    temperature   [(seconds, temp_c), ...], linear between points and held beyond them (default 25 C)
    presets       reset values by register name, as in presets.txt: CTRL, BAND, FINE, N_INT, N_FRAC,
                  TDC_GAIN, NORM, PHASE_TARGET, INTEGRAL, LOCK, TRACK_COUNT, GAIN_WINDOW, TABLE0 to TABLE51
    writes        [(cycle, address, data), ...] register writes, one a cycle, queued in order
    pins          [(cycle, name, value), ...] for "standby" or "rst_n"
    retune        [(cycle, n_ratio), ...] writes N and the RETUNE command, and moves the ideal clock
    wake_fb_ps    [(cycle, ps), ...] where the first FB edge lands after the oscillator next restarts
    reset_cycles  REF cycles with RST_N low before the recorded run (default 4)

Cycle numbers count from the first REF edge after RST_N is released. The scenario is pickled for the
simulator's process, so a frequency callable must be a module-level function or a functools.partial.

Records are a dict of NumPy arrays with one entry per recorded REF cycle, sampled just after its edge:

    cycle, time_s, temp_c     cycle number, REF edge time and plant temperature
    phase_ps                  oscillator phase against the ideal fractional clock at the REF edge, in ps.
                              Its constant part depends on the start and is not a lock error
    window_ps                 REF-to-FB window that the converter reads at this edge (nan when none)
    frequency_hz              oscillator frequency over the cycle
    band, fine, p             codes set at this edge, and P launched on its falling edge
    lock, lol, cal_fail       status outputs
    code, zone, saturated     the converter code and zone that the logic decodes in this cycle (the word
                              of the previous REF edge)
    phase_error               the logic's phase error output in fine LSB
    state                     sequencer state
    integral, gain            filter integral in fine codes and converter gain in fine LSB per UI
    bias_en, dco_en, tdc_en, tdc_mode, standby
    fb_count                  the logic's count of FB edges as band search reads it in this cycle (taken
                              on the previous rising REF edge), 0 to 255
    track_phase, period_misses   the sequencer's period window step (4 where it reads the period word in
                              this cycle) and its count of period windows that gave no period

and, after the last cycle, the logic's learnt state:

    final_table               the 52 table entries in fine LSB
    final_gain                converter gain in use, fine LSB per UI
    final_window_sum          16 REF periods in fine LSB, as the gains were last computed from
    final_fine_step           fine step from band search, Hz per fine code
    final_norm                NORM in use, fine codes per fine LSB
    final_integral            filter integral in fine codes
    final_step_base           band of the first learnt band step
    final_step_up, final_step_down   the 16 band steps in use in fine codes, shared trim included
    final_step_trim           the trim that the in-lock steps share, in fine codes
    final_fail_cause          calibration failure cause, bit 0 no band, 1 gain out of range, 2 overflow
    final_fill_gain           converter gain from the last fill, fine LSB per UI
    final_fill_arc_start      first zone of the arc of zones that the last fill wrote
    final_fill_arc_zones      zones on that arc (52 where every zone was swept)
    final_fill_table          the table entries in fine LSB as the last fill left them
    final_target_offset       the lock target's offset from PHASE_TARGET in fine LSB
    final_period_misses       period windows in lock that gave no period
"""
import functools
import math
import os
import pickle
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

import cocotb
from cocotb.triggers import Timer

from adpll.model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
TOP = "adpll_harness_top"
RTL_ORDER = ["tdc_decode.sv", "subzone_table.sv", "qe_cancel.sv", "mash11.sv", "pi_filter.sv", "regs.sv"]

ADDRESS = {"CTRL": 0x00, "BAND": 0x01, "FINE": 0x02, "N_INT": 0x03, "N_FRAC_LO": 0x04, "N_FRAC_HI": 0x05,
           "TDC_GAIN": 0x06, "NORM": 0x07, "PHASE_TARGET": 0x08, "COMMAND": 0x0b}
COMMAND_RETUNE = 0x2
FILL_STATE = 9

PRESET_NETS = {"CTRL": "ctrl_preset", "BAND": "band_preset", "FINE": "fine_preset", "N_INT": "n_int_preset",
               "N_FRAC": "n_frac_preset", "TDC_GAIN": "gain_preset", "NORM": "norm_preset",
               "PHASE_TARGET": "target_preset", "INTEGRAL": "integral_preset", "LOCK": "lock_preset",
               "TRACK_COUNT": "track_preset", "GAIN_WINDOW": "window_preset"}

FIELDS = ["cycle", "time_s", "temp_c", "phase_ps", "window_ps", "frequency_hz", "band", "fine", "p", "lock", "lol",
          "cal_fail", "code", "zone", "saturated", "phase_error", "state", "bias_en", "dco_en", "tdc_en",
          "tdc_mode", "standby", "integral", "gain", "fb_count", "track_phase", "period_misses"]

# FB PIN
# harness_top.sv holds FB_SLOTS delays of FB_DELAY_BITS each and a toggle bit above them, and raises FB
# for 150 ps at each delay. A pulse starts at least FB_SPACING_PS after the one before, so none merge.
# Two slots cover an FB period down to about 1 ns, and the whole word stays within the 32 bits that
# cocotb writes as an integer.
REF_START_PS = 2000          # simulator time of the plant's REF edge 0
REF_PERIOD_PS = 4000
FB_SLOTS = 2
FB_DELAY_BITS = 15
FB_SPACING_PS = 400


def rtl_sources():
    """RTL in compile order, with the harness top last."""
    names = [path.name for path in sorted((ROOT / "rtl").glob("*.sv"))]
    ordered = [name for name in RTL_ORDER if name in names]
    ordered += [name for name in names if name not in ordered and name != "adpll_ctrl.sv"] + ["adpll_ctrl.sv"]
    return [ROOT / "rtl" / name for name in ordered] + [Path(__file__).with_name("harness_top.sv")]


def n_registers(n_ratio):
    n_int = int(np.floor(n_ratio))
    n_frac = int(round((n_ratio - n_int) * 2**20))
    if n_frac == 2**20:
        n_int, n_frac = n_int + 1, 0
    if not 17 <= n_int + n_frac / 2**20 <= 26:
        raise ValueError(f"n_ratio = {n_ratio} is outside 17.0 to 26.0")
    return n_int, n_frac


def piecewise_temperature(points, seconds):
    times, temps = zip(*points)
    return float(np.interp(seconds, times, temps))


def check_scenario(scenario):
    if not isinstance(scenario, dict):
        raise TypeError("scenario must be a dict")
    unknown = set(scenario) - {"cycles", "n_ratio", "plant", "temperature", "presets", "writes", "pins", "retune",
                               "wake_fb_ps", "reset_cycles"}
    if unknown:
        raise ValueError(f"unknown scenario keys: {sorted(unknown)}")
    cycles = scenario.get("cycles")
    if not isinstance(cycles, int) or cycles <= 0:
        raise ValueError("scenario needs a positive whole number of cycles")
    n_registers(scenario.get("n_ratio", 22.2))
    for name in scenario.get("presets", {}):
        if name not in PRESET_NETS and not (name.startswith("TABLE") and name[5:].isdigit() and int(name[5:]) < 52):
            raise ValueError(f"unknown preset {name}")
    for _, name, _ in scenario.get("pins", []):
        if name not in ("standby", "rst_n"):
            raise ValueError(f"unknown pin {name}")


def fb_schedule(edges_ps, now_ps, free_ps):
    """Delays from now_ps of the FB pulses for edges at edges_ps, and the earliest start of the next pulse.

    Times are in simulator ps. An edge that is already past when the harness learns it is raised at
    once, which the logic's count can't tell apart as long as no REF edge lies between the two times.
    """
    delays = []
    for edge in edges_ps:
        if not math.isfinite(edge):
            raise ValueError(f"FB edge at {edge} ps")
        wanted = round(edge)
        start = max(wanted, now_ps + 1, free_ps)
        if (start - REF_START_PS) // (REF_PERIOD_PS // 2) != (wanted - REF_START_PS) // (REF_PERIOD_PS // 2):
            raise ValueError(f"FB edge at {wanted} ps would reach the logic at {start} ps, past a REF edge")
        delays.append(start - now_ps)
        free_ps = start + FB_SPACING_PS
    if len(delays) > FB_SLOTS or any(delay >= 1 << FB_DELAY_BITS for delay in delays):
        raise ValueError(f"FB delays {delays} do not fit the bench top's {FB_SLOTS} slots")
    return delays, free_ps


def gray_to_binary(values):
    values = np.asarray(values).astype(np.int64)
    for shift in (1, 2, 4):
        values = values ^ (values >> shift)
    return values


# RUNNER

def run_scenario(scenario, workdir):
    """Runs one scenario in workdir and returns its records (see the module's docstring)."""
    from cocotb_tools.runner import get_runner

    check_scenario(scenario)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    scenario_path = workdir / "scenario.pickle"
    records_path = workdir / "records.npz"
    with open(scenario_path, "wb") as handle:
        pickle.dump(scenario, handle)
    if records_path.exists():
        records_path.unlink()

    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=workdir / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
    results = runner.test(test_module="adpll.model.harness", hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                          test_dir=workdir, results_xml=str(workdir / "results.xml"),
                          extra_env={"ADPLL_SCENARIO": str(scenario_path), "ADPLL_RECORDS": str(records_path),
                                     "PYTHONPATH": python_path}, log_file=workdir / "sim.log")
    tree = ElementTree.parse(results)
    failed = [case for case in tree.iter("testcase") if case.find("failure") is not None or case.find("error") is not None]
    if failed or not records_path.exists():
        raise RuntimeError(f"scenario run failed, see {workdir / 'sim.log'}")
    with np.load(records_path) as data:
        return {name: data[name] for name in data.files}


# SIMULATION SIDE

def _value(handle, signed=False):
    value = handle.value
    if len(handle) == 1:
        return int(value)
    return value.to_signed() if signed else value.to_unsigned()


# Fields of harness_top's observation bus: lowest bit, width, signed.
BUS = {"band": (0, 6, False), "fine": (6, 8, False), "p": (14, 4, False), "bias_en": (18, 1, False),
       "dco_en": (19, 1, False), "tdc_en": (20, 1, False), "tdc_mode": (21, 1, False), "lock": (22, 1, False),
       "lol": (23, 1, False), "cal_fail": (24, 1, False), "phase_error": (25, 16, True), "code": (41, 13, True),
       "zone": (54, 6, False), "saturated": (60, 1, False), "standby": (61, 1, False), "state": (62, 4, False),
       "integral": (66, 40, True), "gain": (106, 20, False), "fb_count": (126, 8, False),
       "track_phase": (134, 3, False), "period_misses": (137, 8, False)}


def _field(bus, low, width, signed):
    value = (bus >> low) & ((1 << width) - 1)
    if signed and value >> (width - 1):
        value -= 1 << width
    return value


@cocotb.test()
async def scenario_run(dut):
    with open(os.environ["ADPLL_SCENARIO"], "rb") as handle:
        scenario = pickle.load(handle)

    cycles = scenario["cycles"]
    n_ratio = scenario.get("n_ratio", 22.2)
    plant_arguments = dict(scenario.get("plant", {}))
    if "temperature" in scenario:
        plant_arguments["temperature"] = functools.partial(piecewise_temperature, scenario["temperature"])
    plant = Plant(n_ratio=n_ratio, **plant_arguments)

    # PRESETS
    await Timer(1, "ps")
    n_int, n_frac = n_registers(n_ratio)
    presets = {"N_INT": n_int, "N_FRAC": n_frac, **scenario.get("presets", {})}
    table = dut.table_preset.value
    table_bits = None
    for name, value in presets.items():
        if name in PRESET_NETS:
            net = getattr(dut, PRESET_NETS[name])
            net.value = int(value) & ((1 << len(net)) - 1)
        else:
            index = int(name[5:])
            table_bits = table_bits if table_bits is not None else [0] * 52
            table_bits[index] = int(value) & 0xFF
    if table_bits is not None:
        dut.table_preset.value = sum(entry << (8 * k) for k, entry in enumerate(table_bits))
    del table

    # EVENTS BY CYCLE
    writes = sorted(scenario.get("writes", []), key=lambda item: item[0])
    for cycle, ratio in scenario.get("retune", []):
        integer, fraction = n_registers(ratio)
        writes += [(cycle, ADDRESS["N_FRAC_LO"], fraction & 0xFFFF), (cycle, ADDRESS["N_FRAC_HI"], fraction >> 16),
                   (cycle, ADDRESS["N_INT"], integer), (cycle, ADDRESS["COMMAND"], COMMAND_RETUNE)]
    writes.sort(key=lambda item: item[0])
    pins = sorted(scenario.get("pins", []), key=lambda item: item[0])
    retunes = sorted(scenario.get("retune", []), key=lambda item: item[0])
    wakes = sorted(scenario.get("wake_fb_ps", []), key=lambda item: item[0])
    queue = []

    records = {name: np.zeros(cycles) for name in FIELDS}
    reset_cycles = scenario.get("reset_cycles", 4)
    fill_table = [0.0] * 52
    state_before = -1
    fb_free, fb_toggle = 0, 0

    def drive_fb(now_ps):
        nonlocal fb_free, fb_toggle
        delays, fb_free = fb_schedule([REF_START_PS + edge for edge in plant.fb_pin_edges()], now_ps, fb_free)
        if delays:
            fb_toggle ^= 1
            dut.fb_schedule.value = (fb_toggle << FB_SLOTS * FB_DELAY_BITS
                                     | sum(delay << FB_DELAY_BITS * slot for slot, delay in enumerate(delays)))

    await Timer(2999, "ps")
    for step in range(-reset_cycles, cycles):
        rise_ps = REF_START_PS + REF_PERIOD_PS * plant.cycle
        # AFTER THE RISING EDGE
        bus = dut.observed.value.to_unsigned()
        seen = {name: _field(bus, low, width, signed) for name, (low, width, signed) in BUS.items()}
        band, fine, dco_en = seen["band"], seen["fine"], seen["dco_en"]
        phase_ps = plant.phase_error_ps()
        plant.begin_cycle(band, fine, dco_en)
        word = plant.reading(seen["tdc_en"], seen["tdc_mode"])
        drive_fb(rise_ps + 1000)

        if step >= 0:
            window = plant.window_ps()
            seen.update({"cycle": step, "time_s": plant.cycle * plant.tref_ps * 1e-12, "temp_c": plant.temp_c,
                         "phase_ps": phase_ps, "window_ps": np.nan if window is None else window,
                         "frequency_hz": plant.frequency_hz, "integral": seen["integral"] / 2.0**24,
                         "gain": seen["gain"] / 4096.0})
            for name in FIELDS:
                if name != "p":
                    records[name][step] = seen[name]
            if state_before == FILL_STATE and seen["state"] != FILL_STATE:
                fill_table = [_value(dut.core.subzones.entry[k], signed=True) / 128.0 for k in range(52)]
            state_before = seen["state"]
        await Timer(2000, "ps")

        # AFTER THE FALLING EDGE
        p = _value(dut.p)
        if step >= 0:
            records["p"][step] = p
        plant.end_cycle(p)
        drive_fb(rise_ps + 3000)
        dut.converter_word.value = (word["fl"] << 20 | word["ph"] << 7 | word["cnt"] << 2 | word["ovf"] << 1
                                    | word["sign"])

        # EVENTS FOR THE NEXT EDGE
        upcoming = step + 1
        if upcoming == 0:
            dut.rst_n.value = 1
        while pins and pins[0][0] <= upcoming:
            _, name, value = pins.pop(0)
            getattr(dut, name).value = int(value)
        while retunes and retunes[0][0] <= upcoming:
            plant.retune(retunes.pop(0)[1])
        while wakes and wakes[0][0] <= upcoming:
            plant.wake_fb_ps = wakes.pop(0)[1]
        while writes and writes[0][0] <= upcoming:
            queue.append(writes.pop(0)[1:])
        if queue:
            address, data = queue.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = data & 0xFFFF
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0
        await Timer(2000, "ps")

    records["fb_count"] = gray_to_binary(records["fb_count"])

    # FINAL STATE
    trim = _value(dut.core.sequencing.search.trim, signed=True)
    final = {
        "final_table": [_value(dut.core.subzones.entry[k], signed=True) / 128.0
                        for k in range(52)],
        "final_gain": _value(dut.core.cancel.gain) / 4096.0,
        "final_window_sum": _value(dut.core.sequencing.window_sum),
        "final_fine_step": _value(dut.core.sequencing.fine_step) / 65536.0 * plant.fref_hz / 128.0,
        "final_norm": _value(dut.core.sequencing.norm) / 1024.0,
        "final_integral": _value(dut.core.filter.integral, signed=True) / 2.0**24,
        "final_step_base": _value(dut.core.sequencing.search.base),
        "final_step_up": [(_value(dut.core.sequencing.search.up_steps[k]) + trim) / 4.0 for k in range(16)],
        "final_step_down": [(_value(dut.core.sequencing.search.down_steps[k]) + trim) / 4.0 for k in range(16)],
        "final_step_trim": trim / 4.0,
        "final_fail_cause": _value(dut.core.sequencing.fail_cause),
        "final_fill_gain": _value(dut.core.sequencing.fill.gain_out) / 256.0,
        "final_fill_arc_start": _value(dut.core.sequencing.fill.arc_start),
        "final_fill_arc_zones": _value(dut.core.sequencing.fill.arc_zones),
        "final_fill_table": fill_table,
        "final_target_offset": _value(dut.core.sequencing.target_offset, signed=True) / 8.0,
        "final_period_misses": _value(dut.core.sequencing.period_misses),
    }
    records.update({name: np.asarray(value) for name, value in final.items()})
    np.savez(os.environ["ADPLL_RECORDS"], **records)
