"""Magic extraction of a tiny NMOS + rppd cell drawn by code (tests/cases/harness_nmos_rppd.py)."""
from __future__ import annotations

import os
import re

import pytest

from cases import harness_nmos_rppd as case
from mcml.harness import pex
from mcml.harness.common import BUILD
from mcml.harness.netlist import cdl_to_xdevices, read_subckt_ports

OUT = BUILD / "tests" / "harness_pex" / os.environ.get("PYTEST_XDIST_WORKER", "main")


@pytest.fixture(scope="module")
def cell():
    gds, cdl = case.build(OUT / "cell")
    return gds, cdl


@pytest.fixture(scope="module")
def extracted(cell):
    return pex.extract(cell[0], case.CELL, OUT / "pex_rc")


def test_ports_are_the_layout_pins(extracted, cell):
    assert sorted(extracted.ports) == sorted(read_subckt_ports(cell[1], case.CELL))
    assert extracted.devices == 2
    text = extracted.netlist.read_text()
    assert re.search(r"\bsg13_lv_nmos\b.*\bw=1u\b.*\bl=0.13u\b", text)
    assert re.search(r"\brppd\b.*\bl=2u\b.*\bw=0.5u\b", text)


def test_rc_and_c_only(extracted, cell):
    assert extracted.resistors > 0 and extracted.capacitors > 0
    c_only = pex.extract(cell[0], case.CELL, OUT / "pex_c", resistance=False)
    assert c_only.resistors == 0 and c_only.capacitors > 0
    assert c_only.ports == extracted.ports


def test_hierarchy_is_flattened_with_true_junction_areas():
    # Hierarchical ext2spice gave the second of two identical instances ad=0: the flat
    # copy must give every NMOS the same drain area.
    gds = case.build_hierarchical(OUT / "hier")
    result = pex.extract(gds, "harness_wrap", OUT / "pex_hier")
    areas = re.findall(r"sg13_lv_nmos ad=(\S+)", result.netlist.read_text())
    assert result.devices == 4 and result.ports == []
    assert len(areas) == 2 and areas[0] == areas[1] and areas[0] != "0"


def test_instance_line(extracted):
    nets = {"R": "vdd", "D": "mid", "G": "vdd", "VSS": "0"}
    line = pex.instance_line(extracted, "dut", nets)
    assert line.split() == ["Xdut", *(nets[p] for p in extracted.ports), case.CELL]
    with pytest.raises(KeyError, match="missing"):
        pex.instance_line(extracted, "dut", {"R": "vdd"})
    with pytest.raises(KeyError, match="unknown"):
        pex.instance_line(extracted, "dut", {**nets, "X": "y"})


def test_missing_gds_raises(tmp_path):
    with pytest.raises(pex.PexError, match="not found"):
        pex.extract(tmp_path / "absent.gds", case.CELL, OUT / "pex_missing")


def test_wrong_top_cell_raises(cell):
    with pytest.raises(pex.PexError, match="'no_such_cell' is not in"):
        pex.extract(cell[0], "no_such_cell", OUT / "pex_wrong")


def test_corrupt_gds_raises(cell):
    damaged = OUT / "damaged" / "truncated.gds"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    data = cell[0].read_bytes()
    damaged.write_bytes(data[: len(data) // 3])
    with pytest.raises(pex.PexError):
        pex.extract(damaged, case.CELL, OUT / "pex_corrupt")


def test_netlist_without_the_subckt_is_rejected():
    text = ".subckt other A B\nX0 A B sub rppd l=1u w=0.5u\n.ends\n"
    assert pex.parse_netlist(text, case.CELL) is None
    parsed = pex.parse_netlist(text, "other")
    assert parsed.ports == ["A", "B"] and parsed.devices == 1


def test_cdl_to_xdevices():
    x = cdl_to_xdevices(case.CDL)
    lines = [l.split() for l in x.splitlines()]
    assert ["XMN1", "D", "G", "VSS", "VSS", "sg13_lv_nmos"] == lines[1][:6]
    assert ["XR1", "R", "D", "VSS", "rppd"] == lines[2][:5]
    assert "w=1.0u" in lines[1] and "l=0.13u" in lines[1]
    # An ideal resistor, a comment and a continuation line
    other = cdl_to_xdevices("* c\nR9 a b 1k\nMP1 y a\n+ vdd vdd sg13_lv_pmos W=2u L=0.2u\n")
    assert other.splitlines() == ["* c", "R9 a b 1k",
                                  "XMP1 y a vdd vdd sg13_lv_pmos w=2u l=0.2u"]


def test_read_subckt_ports():
    assert read_subckt_ports(case.CDL, case.CELL) == ["R", "D", "G", "VSS"]
    assert read_subckt_ports(".SUBCKT a x\n+ y / p=1\n.ENDS\n", "a") == ["x", "y"]
    with pytest.raises(KeyError):
        read_subckt_ports(case.CDL, "absent")
