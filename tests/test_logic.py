import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tests" / "tb"
sys.path.insert(0, str(ROOT))

from adpll import presets  # noqa: E402

LOOP_SOURCES = sorted(path.name for path in RTL.glob("*.sv") if path.name != "tdc_decode.sv")

# Stands in for the converter decoder until rtl/tdc_decode.sv exists: the code is PH as a signed count.
DECODE_STUB = """\
module tdc_decode (input logic sign, input logic ovf, input logic [4:0] cnt, input logic [12:0] ph,
                   input logic [2:0] fl, output logic signed [12:0] code, output logic [5:0] zone,
                   output logic saturated);
  assign code      = sign ? -$signed(ph) : $signed(ph);
  assign zone      = 6'(ph % 13'd52);
  assign saturated = ovf;
endmodule
"""

N_CASES = [(17, 0), (22, 209715), (26, 0)]


# TOOLS

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def decode_source(folder):
    real = RTL / "tdc_decode.sv"
    if real.exists():
        return real
    stub = folder / "tdc_decode_stub.sv"
    stub.write_text(DECODE_STUB)
    return stub


def simulate(folder, top, sources, *plusargs):
    binary = folder / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary), *plusargs], check=True, capture_output=True, text=True,
                            cwd=folder)
    return result.stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match:
            values[match[1]] = int(match[2])
    return values


# FILTER REFERENCE
# Integer model of pi_filter: error in 1/16 fine LSB, norm with 10 fraction bits, integral in 2^-24 fine code.

def filter_step(integral, error, norm, preset, acquisition):
    product = error * norm
    total = (preset << 24) + (1 << 23) + integral + (196 if acquisition else 97) * product
    integral += 4 * product if acquisition else product
    integral = max(-(preset << 24), min((255 - preset) << 24, integral))
    return integral, max(0, min(255, total >> 24))


def filter_run(errors, norm, preset, acquisition_cycles=0):
    integral, codes = 0, []
    for cycle, error in enumerate(errors):
        integral, fine = filter_step(integral, error, norm, preset, cycle < acquisition_cycles)
        codes.append((fine, integral))
    return codes


# MASH

@pytest.mark.parametrize("n_int,n_frac", N_CASES)
def test_mash_mean_and_moduli(tmp_path, n_int, n_frac):
    values = figures(simulate(tmp_path, "tb_mash11", [TB / "tb_mash11.sv", RTL / "mash11.sv"],
                              f"+n_int={n_int}", f"+n_frac={n_frac}", "+cycles=4096"))
    n_ratio = n_int + n_frac / 2**20
    assert values["cycles"] == 4096
    assert abs(values["modulus_sum"] / 4096 - n_ratio) < 2 / 4096
    assert 16 <= values["modulus_min"] <= values["modulus_max"] <= 28


@pytest.mark.parametrize("n_int,n_frac", N_CASES + [(22, 1), (22, 2**20 - 1)])
def test_residue_predicts_ideal_divider(tmp_path, n_int, n_frac):
    values = figures(simulate(tmp_path, "tb_mash11", [TB / "tb_mash11.sv", RTL / "mash11.sv"],
                              f"+n_int={n_int}", f"+n_frac={n_frac}", "+cycles=4096"))
    assert values["residue_mismatches"] == 0
    assert values["residue_offset"] == 0


# LOOP FILTER

@pytest.fixture(scope="module")
def filter_trace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi_filter")
    text = simulate(folder, "tb_pi_filter", [TB / "tb_pi_filter.sv", RTL / "pi_filter.sv"])
    trace = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[1].isdigit():
            trace.setdefault(fields[0], []).append(tuple(int(field) for field in fields[1:]))
    return trace


def test_filter_raises_fine_for_late_fb(filter_trace):
    assert all(fine > 128 and error == 20 for _, fine, _, _, error in filter_trace["late"])


def test_filter_lowers_fine_for_early_fb(filter_trace):
    assert all(fine < 128 and error == -20 for _, fine, _, _, error in filter_trace["early"])


@pytest.mark.parametrize("scenario,acquisition_cycles,first_fine", [("nominal", 0, 136), ("acquisition", 32, 143)])
def test_filter_step_response_by_gear(filter_trace, scenario, acquisition_cycles, first_fine):
    # 20 fine LSB late at 4 fine codes per fine LSB: (3/32 + 2^-10) * 80 nominal, (3/16 + 2^-8) * 80 in acquisition.
    trace = filter_trace[scenario]
    expected = filter_run([20 * 16] * len(trace), 4096, 128, acquisition_cycles)
    assert trace[0][1] == first_fine
    assert [(fine, integral) for _, fine, integral, _, _ in trace] == expected
    assert sum(gear for *_, gear, _ in trace) == max(0, acquisition_cycles - 1)


def test_filter_integrator_clamped_at_bank_end(filter_trace):
    wind, unwind = filter_trace["wind"], filter_trace["unwind"]
    assert wind[-1][1] == 255
    assert wind[-1][2] == (255 - 128) << 24
    integral = wind[-1][2]
    for (_, fine, state, _, _) in unwind:
        integral, expected = filter_step(integral, -20 * 16, 4096, 128, False)
        assert (fine, state) == (expected, integral)
    assert unwind[0][1] < 255


# SUB-ZONE TABLE

@pytest.fixture(scope="module")
def table_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("subzone_table")
    return figures(simulate(folder, "tb_subzone_table", [TB / "tb_subzone_table.sv", RTL / "subzone_table.sv", RTL / "zone_store.sv"]))


def test_table_mean_held_while_one_entry_learns(table_figures):
    values = table_figures
    assert values["preset_sum"] == 0
    assert values["learn_sum"] == 0
    assert values["learn_sum_violations"] == 0
    assert values["learn_sweeping_cycles"] > 64 * 190
    # One step of 1/128 fine LSB a sweep, less the down steps that balance it when they fall on zone 5.
    assert 180 < values["learn_entry5"] - values["learn_entry5_preset"] <= 199
    assert values["learn_others_worst"] < 48


def test_table_learns_below_an_integer(table_figures):
    assert table_figures["below_sum_violations"] == 0
    assert -99 <= table_figures["below_entry40_change"] < -90


def test_table_dead_band(table_figures):
    # 19 whole sweeps, the last one's steps made after the run stops.
    assert table_figures["band_entry5_change"] == 0
    assert table_figures["band_entry6_change"] == 18
    assert table_figures["band_entry7_change"] == -18
    assert table_figures["band_changed"] == 2


def test_table_leaves_zones_never_read(table_figures):
    assert table_figures["unread_changed"] == 0
    assert table_figures["unread_read_changed"] > 40
    assert table_figures["unread_sum_violations"] == 0


def test_table_ignores_an_error_that_does_not_follow_the_zone(table_figures):
    assert table_figures["loop_error_sweeping_cycles"] > 64 * 95
    assert table_figures["loop_error_changed"] == 0


@pytest.mark.parametrize("channel", ["integer", "cluster"])
def test_table_frozen_where_readings_do_not_sweep(table_figures, channel):
    assert table_figures[f"{channel}_sweeping_cycles"] == 0
    assert table_figures[f"{channel}_changed"] == 0


def test_table_frozen_with_loop_open(table_figures):
    assert table_figures["open_changed"] == 0


def test_table_register_port(table_figures):
    assert table_figures["readback9"] == -13


# RESIDUE CANCELLATION

def test_cancellation_and_gain_refinement(tmp_path):
    values = figures(simulate(tmp_path, "tb_qe_cancel",
                              [TB / "tb_qe_cancel.sv", RTL / "mash11.sv", RTL / "qe_cancel.sv"]))
    assert values["worst_deviation_milli"] < 600
    assert abs(values["gain_end_milli"] - 70000) < 300


# FB COUNT

def gray(value):
    value %= 256
    return value ^ (value >> 1)


def fb_count_log(text):
    """Reset release, FB edge times and (REF rise, count_rise, count_fall) rows of tb_fb_counter."""
    released, edges, rows = None, [], []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["released"]:
            released = int(fields[1])
        elif fields[:1] == ["F"]:
            edges.append(int(fields[1]))
        elif fields[:1] == ["R"]:
            rows.append(tuple(int(field) for field in fields[1:]))
    return released, edges, rows


@pytest.mark.parametrize("period", [3100, 1150, 4130])
def test_fb_counter_counts_rising_edges(tmp_path, period):
    # Counts with FB running through reset, against the FB rising edges after the release. With 3,100 ps
    # one FB edge comes 63 ps before a REF edge, where its falling edge would come after it.
    text = simulate(tmp_path, "tb_fb_counter", [TB / "tb_fb_counter.sv", RTL / "fb_counter.sv"],
                    f"+fb_period={period}")
    released, edges, rows = fb_count_log(text)
    assert released is not None and len(rows) == 300
    assert sum(edge > released for edge in edges) > 256

    def count(time):
        return gray(sum(released < edge < time for edge in edges))

    for (time, rise, fall), (previous, _, _) in zip(rows[1:], rows):
        assert (rise, fall) == (count(previous), count(previous + 2000)), f"REF edge at {time} ps"


# TOP

def test_top_reset_latency_and_registers(tmp_path):
    sources = [TB / "tb_adpll_ctrl.sv", decode_source(tmp_path)] + [RTL / name for name in LOOP_SOURCES]
    values = figures(simulate(tmp_path, "tb_adpll_ctrl", sources))
    assert values["reset_unknown_bits"] == 0
    assert (values["reset_band"], values["reset_fine"], values["reset_p"]) == (32, 128, 6)
    assert values["reset_enables"] == 1101
    assert values["settled_fine"] == 128
    assert values["settled_error"] == 0
    assert values["latency_one"] == 128
    assert values["latency_two"] == filter_step(0, 20 * 16, 5251, 128, False)[1]
    assert values["latency_error"] == 20
    assert values["band_written"] == values["band_read"] == 17
    assert values["table5_read"] == -3
    assert values["n_frac_high_read"] == 0
    assert values["gain_read"] == 16640
    assert values["open_fine"] == 128
    assert values["close_status"] & 1 == 1
    assert values["late_status"] & 1 == 0


def test_rtl_synthesises_without_latches(tmp_path):
    sources = [decode_source(tmp_path)] + [RTL / name for name in LOOP_SOURCES]
    script = (f"read_slang {' '.join(map(str, sources))}; synth -top adpll_ctrl; check -assert; "
              "select -assert-none t:*latch* t:*LATCH*; stat")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path,
                            env={**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"})
    (tmp_path / "yosys.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "ERROR" not in result.stdout
    assert "Latch inferred" not in result.stdout


# COSIMULATION

def converter_code(folder, decode):
    bench = folder / "tb_code.sv"
    bench.write_text(
        "module tb_code;\n"
        "  logic signed [12:0] code; logic [5:0] zone; logic saturated;\n"
        "  tdc_decode decode (.sign(1'b0), .ovf(1'b0), .cnt(5'd1), .ph(13'd0), .fl(3'd0),\n"
        "                     .code(code), .zone(zone), .saturated(saturated));\n"
        "  initial #1 $display(\"code = %0d\", code);\n"
        "endmodule\n")
    return figures(simulate(folder, "tb_code", [bench, decode]))["code"]


def test_cosim_smoke_deck(tmp_path):
    decode = decode_source(tmp_path)
    sources = [RTL / "cosim" / "adpll_cosim.sv", decode] + [RTL / name for name in LOOP_SOURCES]
    subprocess.run([tool("iverilog"), "-g2012", "-s", "adpll_cosim", "-o", str(tmp_path / "adpll_cosim.vvp"),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    presets.write_presets(tmp_path / "presets.txt", band=32, fine=128, tdc_gain=65.0, fine_step_hz=0.75e6,
                          fref_hz=250e6, n_ratio=22.0, phase_target=109.0)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run([tool("ngspice"), "-b", str(ROOT / "benches" / "decks" / "cosim_smoke.sp")],
                            capture_output=True, text=True, cwd=tmp_path, timeout=300)
    log = result.stdout + result.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    assert "FATAL" not in log and "Error" not in log, log[-3000:]
    match = re.search(r"^fine_code = (\d+)\s*$", log, re.MULTILINE)
    assert match, log[-3000:]

    # Reset is released at 10 ns. The edge at 21 ns loads the converter word, and those at 25, 29, 33
    # and 37 ns update the filter.
    error = converter_code(tmp_path, decode) * 16 - 2 * 872
    expected = filter_run([error] * 4, 5251, 128)[-1][0]
    assert int(match[1]) == expected


def test_cosim_integral_preset(tmp_path):
    # Three quarters of a code below FINE 124 rounds to 123 once the filter acts, and zero error keeps it there.
    (tmp_path / "presets.txt").write_text("CTRL 57\nBAND 44\nFINE 124\nN_INT 22\nN_FRAC 0\nTDC_GAIN 16640\n"
                                          "NORM 4096\nPHASE_TARGET 0\nINTEGRAL -12582912\n")
    sources = [TB / "tb_cosim_presets.sv", RTL / "cosim" / "adpll_cosim.sv", decode_source(tmp_path)]
    values = figures(simulate(tmp_path, "tb_cosim_presets", sources + [RTL / name for name in LOOP_SOURCES]))
    assert values["reset_integral"] == values["hold_integral"] == values["first_integral"] == -12582912
    assert (values["reset_fine"], values["hold_fine"], values["first_fine"]) == (124, 124, 123)
    assert values["reset_gear"] == values["first_gear"] == 0
    # Five FB pulses on din[25], one of them through X, are five edges: Gray 7.
    assert values["fb_count"] == 7


def test_cosim_starts_locked(tmp_path):
    # With AUTO and LOCK the sequencer leaves reset in RUN (state 11) with the converter on, and its count
    # runs on from TRACK_COUNT once the logic acts.
    (tmp_path / "presets.txt").write_text("CTRL 128\nLOCK 1\nTRACK_COUNT 250\nGAIN_WINDOW 26000\nBAND 44\nFINE 124\n"
                                          "N_INT 22\nN_FRAC 0\nTDC_GAIN 16640\nNORM 4096\nPHASE_TARGET 0\n")
    sources = [TB / "tb_cosim_presets.sv", RTL / "cosim" / "adpll_cosim.sv", decode_source(tmp_path)]
    values = figures(simulate(tmp_path, "tb_cosim_presets", sources + [RTL / name for name in LOOP_SOURCES]))
    assert (values["reset_state"], values["reset_tdc_en"], values["reset_window"]) == (11, 1, 26000)
    assert values["reset_fine"] == 124
    assert values["first_track"] == 252
    (tmp_path / "presets.txt").write_text("CTRL 57\nLOCK 1\n")
    values = figures(simulate(tmp_path, "tb_cosim_presets", sources + [RTL / name for name in LOOP_SOURCES]))
    assert values["reset_state"] == 0


def test_cosim_rejects_unknown_preset(tmp_path):
    (tmp_path / "presets.txt").write_text("CTRL 57\nINTEGRATOR 5\n")
    sources = [TB / "tb_cosim_presets.sv", RTL / "cosim" / "adpll_cosim.sv", decode_source(tmp_path)]
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "tb_cosim_presets", sources + [RTL / name for name in LOOP_SOURCES])


# PRESETS

def test_presets_register_formats(tmp_path):
    table = [0.5 * (k % 13) for k in range(52)]
    values = presets.write_presets(tmp_path / "presets.txt", band=21, fine=140, tdc_gain=66.3, fine_step_hz=0.8e6,
                                   fref_hz=250e6, n_ratio=22.2, phase_target=108.6, table=table)
    lines = dict(line.split() for line in (tmp_path / "presets.txt").read_text().splitlines())
    assert {name: int(value) for name, value in lines.items()} == values
    assert (values["N_INT"], values["N_FRAC"]) == (22, 209715)
    assert values["TDC_GAIN"] == round(66.3 * 256)
    assert values["NORM"] == round(250e6 / (0.8e6 * 66.3) * 1024)
    assert values["PHASE_TARGET"] == round(108.6 * 8)
    codes = [values[f"TABLE{k}"] for k in range(52)]
    assert sum(codes) == 0
    assert max(abs(code - (entry - sum(table) / 52) * 8) for code, entry in zip(codes, table)) <= 1


def test_presets_started_in_lock(tmp_path):
    values = presets.write_presets(tmp_path / "presets.txt", band=21, fine=140, tdc_gain=66.3, fine_step_hz=0.8e6,
                                   fref_hz=250e6, n_ratio=22.2, phase_target=108.6, start_locked=True, track_count=249)
    assert (values["CTRL"], values["LOCK"], values["TRACK_COUNT"]) == (0x80, 1, 249)
    # 16 REF periods of 22.2 oscillator periods of 66.3 fine LSB
    assert values["GAIN_WINDOW"] == round(16 * 66.3 * (22 + 209715 / 2**20))
    plain = presets.register_values(21, 140, 66.3, 0.8e6, 250e6, 22.2, 108.6)
    assert plain["CTRL"] == 0x39 and "LOCK" not in plain
    with pytest.raises(ValueError):
        presets.register_values(21, 140, 66.3, 0.8e6, 250e6, 22.2, 108.6, start_locked=True, track_count=256)


@pytest.mark.parametrize("field,value", [("n_ratio", 16.5), ("n_ratio", 26.5), ("band", 64), ("fine", -1),
                                         ("tdc_gain", 0.0)])
def test_presets_reject_out_of_range(tmp_path, field, value):
    arguments = dict(band=32, fine=128, tdc_gain=65.0, fine_step_hz=0.75e6, fref_hz=250e6, n_ratio=22.2,
                     phase_target=109.0)
    arguments[field] = value
    with pytest.raises(ValueError):
        presets.write_presets(tmp_path / "presets.txt", **arguments)


# DIVIDER AND LOCK DETECTION

def test_divider_and_lock_detect(tmp_path):
    values = figures(simulate(tmp_path, "tb_divider_lock",
                              [TB / "tb_divider_lock.sv", RTL / "divider.sv", RTL / "lock_detect.sv"]))
    assert values["quotient_small"] == 1000000 // 7
    assert values["quotient_large"] == 0x7FFFFFFFFFFF // 3
    assert values["quotient_zero"] == 0
    assert values["quotient_by_zero"] == 2**48 - 1
    assert values["quotient_small_cycles"] == 49
    assert values["half_small"] == 1000000 // 7
    assert values["half_small_cycles"] == 25
    assert values["half_top"] == 0xFFFFFF
    assert values["half_over"] == values["half_by_zero"] == 2**48 - 1
    assert values["half_over_cycles"] == 1
    assert values["lock_cycles"] == 64
    assert (values["short_lock"], values["short_lol"]) == (1, 0)
    assert values["loss_cycles"] == 8
    assert values["loss_lol"] == values["held_lol"] == 1
    assert values["cleared_lol"] == 0


# SEQUENTIAL MULTIPLIER AND NARROW DIVISOR

def test_multiplier_and_narrow_divider(tmp_path):
    values = figures(simulate(tmp_path, "tb_multiplier",
                              [TB / "tb_multiplier.sv", RTL / "multiplier.sv", RTL / "divider.sv"]))
    assert values["positive"] == 123456789 * 1000
    assert values["negative_left"] == values["negative_right"] == -123456789 * 1000
    assert values["negative_both"] == 21
    assert values["extreme"] == (2**37 - 1) * -(2**25)
    assert values["product_cycles"] == 14
    assert values["random_wrong"] == 0
    assert values["quotient_large"] == 0x7FFFFFFFFFFF // 3
    assert values["quotient_wide_divisor"] == (52 << 40) // (2**26 - 1)
    assert values["quotient_by_zero"] == 2**48 - 1
