import random
import shutil
import subprocess
from pathlib import Path

import pytest

from adpll import tdc

ROOT = Path(__file__).resolve().parents[1]


# DECODE AGAINST THE RTL

def vectors():
    draw = random.Random(7)
    cases = [(0, 0, 0, 0b1_0101_0101_0101, 0), (0, 0, 1, 0b0_0101_0101_0101, 7), (1, 0, 3, 0b0_0101_0101_0100, 3),
             (0, 1, 31, 0b1_1111_1111_1111, 7), (0, 0, 2, 0b1_0101_0101_0110, 1)]
    for _ in range(300):
        cases.append((draw.randrange(2), draw.randrange(2), draw.randrange(32), draw.randrange(2**13), draw.randrange(8)))
    return cases


@pytest.fixture(scope="module")
def rtl_results(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to check the decode mirror")
    folder = tmp_path_factory.mktemp("decode")
    lines = ["module tb;", "reg sign, ovf; reg [4:0] cnt; reg [12:0] ph; reg [2:0] fl;",
             "wire signed [12:0] code; wire [5:0] zone; wire saturated;",
             "tdc_decode dut(.sign(sign), .ovf(ovf), .cnt(cnt), .ph(ph), .fl(fl), .code(code), .zone(zone),"
             " .saturated(saturated));", "initial begin"]
    for sign, ovf, cnt, ph, fl in vectors():
        lines.append(f"sign = {sign}; ovf = {ovf}; cnt = {cnt}; ph = {ph}; fl = {fl}; #1 "
                     '$display("%0d %0d", code, zone);')
    lines += ["end", "endmodule"]
    bench = folder / "tb.v"
    bench.write_text("\n".join(lines) + "\n")
    image = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(image), str(ROOT / "rtl" / "tdc_decode.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return [tuple(int(field) for field in line.split()) for line in run.stdout.splitlines() if line.strip()]


def test_decode_matches_rtl(rtl_results):
    cases = vectors()
    assert len(rtl_results) == len(cases)
    for case, (code, zone) in zip(cases, rtl_results):
        mine, mine_zone = tdc.decode(*case)
        assert mine == code, case
        if not case[1]:
            assert mine_zone == zone, case


def test_decode_known_words():
    assert tdc.decode(0, 0, 0, 0b1_0101_0101_0101, 0) == (3, 3)
    assert tdc.decode(0, 0, 1, 0b1_0101_0101_0101, 0) == (107, 3)
    assert tdc.decode(1, 0, 1, 0b1_0101_0101_0101, 0) == (-107, 3)
    assert tdc.decode(0, 0, 0, 0b1_0101_0101_0100, 7) == (7, 7)


def test_decode_rejects_garbled_word():
    with pytest.raises(tdc.ConverterError):
        tdc.decode(0, 0, 32, 0, 0)
    with pytest.raises(tdc.ConverterError):
        tdc.decode(0, 0, 0, 0, "7")


def test_levels_to_word():
    levels = {name: 0.0 for name in ["sign", "ovf"] + [f"cnt{k}" for k in range(5)]
              + [f"ph{k}" for k in range(13)] + [f"fl{k}" for k in range(3)]}
    levels.update({"cnt1": 0.7, "ph12": 0.69, "fl0": 0.5})
    assert tdc.bits_from_levels(levels, 0.7) == {"sign": 0, "ovf": 0, "cnt": 2, "ph": 4096, "fl": 1}
    del levels["fl2"]
    with pytest.raises(tdc.ConverterError):
        tdc.bits_from_levels(levels, 0.7)


# SWEEP CHECKS

def test_order_errors_counts_each_step_back():
    assert tdc.order_errors([(1, 10), (2, 11), (3, 12)]) == 0
    assert tdc.order_errors([(1, 10), (2, 12), (3, 11), (4, 13)]) == 1
    assert tdc.order_errors([(4, 13), (3, 11), (2, 12), (1, 10)]) == 1
    assert tdc.order_errors([(1, 60), (2, 8), (3, 9)]) == 2


def test_missing_fine_names_the_stage():
    full = [(k, 4 * 20 + k) for k in range(12)]
    assert tdc.missing_fine(full) == []
    gap = [(w, c) for w, c in full if c != 4 * 21 + 2]
    assert tdc.missing_fine(gap) == [21]
    assert tdc.missing_fine(list(reversed(gap))) == [21]
    with pytest.raises(tdc.ConverterError):
        tdc.missing_fine([])


# MISMATCH

NETLIST = """
.subckt inv A Y VDD VSS
NP Y A VDD VDD pmos_lvt l=20n nfin=2 m=1
NN Y A VSS VSS nmos_lvt l=20n nfin=8 m=1
C1 Y VSS {0.15f} m=1
.ends
.subckt top IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS inv m=4
.ends
"""


def test_flatten_gives_each_device_its_own_offset():
    text, count = tdc.flatten(NETLIST, "top", 3, 0.01)
    assert count == 4
    assert "NX1_NP MID IN VDD VDD pmos_lvt" in text
    assert "NX2_NN OUT MID VSS VSS nmos_lvt" in text
    assert "X1_Y" not in text
    offsets = [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]
    assert len(set(offsets)) == 4
    again, _ = tdc.flatten(NETLIST, "top", 3, 0.01)
    assert again == text
    assert tdc.flatten(NETLIST, "top", 4, 0.01)[0] != text


def test_flatten_offsets_follow_fin_count():
    narrow = NETLIST.replace("nfin=2", "nfin=1").replace("nfin=8", "nfin=1")
    wide = NETLIST.replace("nfin=2", "nfin=16").replace("nfin=8", "nfin=16")
    spread = []
    for netlist in (narrow, wide):
        values = []
        for seed in range(200):
            text, _ = tdc.flatten(netlist, "top", seed, 0.01)
            values += [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")][:1]
        spread.append((sum(v * v for v in values) / len(values)) ** 0.5)
    assert spread[0] == pytest.approx(0.01 * 2**0.5, rel=0.2)
    assert spread[1] == pytest.approx(0.01 * (2 / 16) ** 0.5, rel=0.2)


def test_flatten_rejects_unknown_cell_and_garbled_line():
    with pytest.raises(tdc.ConverterError):
        tdc.flatten(NETLIST, "nothing", 1, 0.01)
    with pytest.raises(tdc.ConverterError):
        tdc.flatten(NETLIST.replace("X2 MID OUT VDD VSS inv", "X2 MID OUT VDD VSS buf"), "top", 1, 0.01)
