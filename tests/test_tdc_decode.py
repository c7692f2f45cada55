import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "tdc_decode.sv",
    ROOT / "benches" / "behavioural" / "tdc_model.v",
    ROOT / "tests" / "tb" / "tdc_decode_tb.v",
]
FINE_PS = 11.0 / 4
FULL_SCALE = 4095


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the converter decode tests")
    image = tmp_path_factory.mktemp("tdc") / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tdc_decode_tb", "-o", str(image)] + [str(s) for s in SOURCES],
        check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    windows, direct = [], []
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "WINDOW":
            windows.append(dict(zip(
                ["window", "code", "zone", "saturated", "sign", "ovf", "cnt", "ph", "fl"],
                map(int, fields[1:]))))
        elif fields and fields[0] == "DIRECT":
            direct.append(dict(zip(
                ["cnt", "ph", "fl", "code", "zone", "saturated", "sign"], map(int, fields[1:]))))
    return windows, direct


def window_result(results, window):
    return next(r for r in results[0] if r["window"] == window)


@pytest.mark.parametrize("window", [100, 300, 487, 1000, 1900, -300, -1234])
def test_known_window(results, window):
    result = window_result(results, window)
    assert result["sign"] == (window < 0)
    assert not result["saturated"]
    assert abs(result["code"] - window / FINE_PS) <= 1


def test_capped_window_saturates(results):
    result = window_result(results, 2500)
    assert result["ovf"] == 1 and result["saturated"] == 1
    assert result["code"] == FULL_SCALE


def test_counter_increment_is_monotonic(results):
    sweep = [r for r in results[0] if 266 <= r["window"] <= 305]
    sweep.sort(key=lambda r: r["window"])
    codes = [r["code"] for r in sweep]
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert {r["cnt"] for r in sweep} == {0, 1}
    assert max(b - a for a, b in zip(codes, codes[1:])) <= 1


def test_rising_node_counts_up(results):
    rising = [r for r in results[1] if r["ph"] == 0b1_0101_0101_0100]
    assert [(r["fl"], r["code"], r["zone"]) for r in rising] == [
        (0b111, 111, 7), (0b011, 110, 6), (0b001, 109, 5)]


def test_falling_node_counts_down(results):
    falling = [r for r in results[1] if r["ph"] == 0b1_0101_0101_0110]
    assert [(r["fl"], r["code"], r["zone"]) for r in falling] == [(0b001, 114, 10), (0b011, 113, 9)]


def test_garbled_phase_gives_bubble_count(results):
    garbled = next(r for r in results[1] if r["ph"] == 0b1_0101_0111_0110)
    assert (garbled["code"], garbled["zone"], garbled["saturated"]) == (12, 12, 0)


def test_node_zero_ahead_of_node_twelve_ends_the_period(results):
    wrap = next(r for r in results[1] if r["ph"] == 0b0_0101_0101_0100)
    assert (wrap["code"], wrap["zone"]) == (4 * (26 + 25) + 3, 51)


def test_overflow_saturates_negative(results):
    result = next(r for r in results[1] if r["saturated"])
    assert result["sign"] == 1 and result["code"] == -FULL_SCALE
