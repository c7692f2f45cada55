import pytest

from adpll.model import netlist
from adpll.model.netlist import NetlistError

CELL = """* a kit
.subckt ring VDD VSS VBP EN
+ OUTP OUTN
NHEAD TOP VBP VDD VDD pmos_lvt l=40n nfin=2000 m=1 $ head
NFOOT BOT EN VSS VSS nmos_lvt l=40n nfin=1000 m=1
XS OUTP OUTN TOP BOT stage
.ends
.subckt other A B
R1 A B 1k
.ends
"""


def test_exposed_copy_adds_ports_and_keeps_every_device():
    text = netlist.exposed(CELL, "ring", ["TOP", "BOT"], "ring_probe")
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_probe VDD VSS VBP EN OUTP OUTN TOP BOT"
    assert [line.split()[0] for line in lines[1:-1]] == ["NHEAD", "NFOOT", "XS"]
    assert lines[-1] == ".ends"


def test_exposing_a_missing_node_fails():
    with pytest.raises(NetlistError):
        netlist.exposed(CELL, "ring", ["MID"], "ring_probe")


def test_exposing_a_port_fails():
    with pytest.raises(NetlistError):
        netlist.exposed(CELL, "ring", ["OUTP"], "ring_probe")


def test_a_missing_or_doubled_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.exposed(CELL, "stage", ["TOP"], "x")
    with pytest.raises(NetlistError):
        netlist.exposed(CELL + CELL, "ring", ["TOP"], "x")


def test_device_cell_holds_one_device():
    text = netlist.device_cell(CELL, "ring", "NHEAD", "head", ["VDD", "VBP", "TOP"])
    assert text.splitlines() == [".subckt head VDD VBP TOP", "NHEAD TOP VBP VDD VDD pmos_lvt l=40n nfin=2000 m=1", ".ends"]


def test_device_cell_with_a_foreign_port_fails():
    with pytest.raises(NetlistError):
        netlist.device_cell(CELL, "ring", "NFOOT", "foot", ["VSS", "EN", "TOP"])
    with pytest.raises(NetlistError):
        netlist.device_cell(CELL, "ring", "NMID", "mid", ["VSS"])
