"""The delay and logic benches on lab 1's schematic (CDL converted to X-device lines)."""
import copy
import re
from pathlib import Path

import pytest

from mcml import bench
from mcml.cells import load_cell
from mcml.harness import spice
from mcml.harness.common import BUILD
from mcml.harness.corners import CORNERS
from mcml.harness.netlist import cdl_to_xdevices

CELL = load_cell("mcml_buf_pmos_1")
DS = CELL.datasheet
CDL = CELL.cdl.read_text()
OUT = BUILD / "tests" / "bench"


def schematic(text: str, name: str) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.spice"
    path.write_text(cdl_to_xdevices(text))
    return path


def without_loads(text: str) -> str:
    """A broken DUT built from the good CDL: the PMOS load lines removed."""
    return "\n".join(l for l in text.splitlines() if not re.match(r"^\s*MP", l)) + "\n"


@pytest.fixture(scope="module")
def runs():
    good, broken = schematic(CDL, "good"), schematic(without_loads(CDL), "no_loads")
    jobs = [(bench.delay_deck(DS, good, CORNERS["typical"], 27), OUT / "good", "delay"),
            (bench.delay_deck(DS, broken, CORNERS["typical"], 27), OUT / "no_loads", "delay"),
            (bench.logic_deck(DS, good, CORNERS["typical"], 27, [{"A": 0}, {"A": 1}, {"A": 0}]),
             OUT / "logic", "logic")]
    return dict(zip(("good", "broken", "logic"), spice.run_many(jobs, progress=False)))


def test_typical_swing_within_tolerance_and_delay_finite(runs):
    r = runs["good"]
    assert r.ok, r.reason
    m = r.measures
    target, tol = DS["targets"]["swing"], DS["tolerance"]["swing"]
    assert abs(m["swing"] / target - 1) <= tol, m
    assert abs(m["i_ss"] / DS["targets"]["i_ss"] - 1) <= DS["tolerance"]["i_ss"], m
    assert 0 < m["tpd_lh"] < 1e-9 and 0 < m["tpd_hl"] < 1e-9, m
    assert m["tpd"] == pytest.approx((m["tpd_lh"] + m["tpd_hl"]) / 2)
    assert m["power"] == pytest.approx(m["i_ss"] * CORNERS["typical"].vdd, rel=0.05)


def test_a_dut_without_loads_fails_the_swing(runs):
    r = runs["broken"]
    swing = r.measures.get("swing")
    target, tol = DS["targets"]["swing"], DS["tolerance"]["swing"]
    assert swing is None or abs(swing / target - 1) > tol, r.measures


def test_the_swing_of_each_output_pin_is_judged():
    """Only Z_N's load damaged: Z_P still swings as it should, Z_N does not, and the
    cell's swing is the worse pin (issue 9: the stated swing at every output)."""
    from tests.cases.lab1_damaged import zn_load_narrowed
    net = schematic(zn_load_narrowed(CDL), "zn_load_narrowed")
    r = spice.run_deck(bench.delay_deck(DS, net, CORNERS["typical"], 27),
                       OUT / "zn_load_narrowed", "delay")
    assert r.ok, r.reason
    m = r.measures
    target, tol = DS["targets"]["swing"], DS["tolerance"]["swing"]
    assert abs(m["swing_p"] / target - 1) <= tol, m
    assert abs(m["swing_n"] / target - 1) > tol, m
    assert m["swing"] == m["swing_n"], m


def test_logic_follows_the_buffer_function(runs):
    r = runs["logic"]
    assert r.ok, r.reason
    assert r.measures["vd_z_0"] < -0.1 and r.measures["vd_z_1"] > 0.1 and r.measures["vd_z_2"] < -0.1


def test_logic_of_a_swapped_output_is_caught():
    """Z_P and Z_N swapped in the DUT: the logic bench reads an inverter."""
    swapped = CDL.replace("MN1 Z_N", "MN1 Z_Q").replace("MN2 Z_P", "MN2 Z_N") \
        .replace("MN1 Z_Q", "MN1 Z_P").replace("MP1 Z_N", "MP1 Z_Q").replace("MP2 Z_P", "MP2 Z_N") \
        .replace("MP1 Z_Q", "MP1 Z_P")
    net = schematic(swapped, "swapped")
    r = spice.run_deck(bench.logic_deck(DS, net, CORNERS["typical"], 27, [{"A": 0}, {"A": 1}]),
                       OUT / "swapped", "logic")
    assert r.ok, r.reason
    assert r.measures["vd_z_0"] > 0.1 and r.measures["vd_z_1"] < -0.1


def test_decks_instantiate_by_port_name():
    """The DUT line follows the netlist's port order, whatever it is."""
    reordered = CDL.replace(".SUBCKT mcml_buf_pmos_1 A_P A_N Z_P Z_N VBN VBP VDD VSS",
                            ".SUBCKT mcml_buf_pmos_1 VSS VDD VBP VBN Z_N Z_P A_N A_P")
    deck = bench.delay_deck(DS, schematic(reordered, "reordered"), CORNERS["typical"], 27)
    dut = next(l for l in deck.splitlines() if l.startswith("Xdut "))
    assert dut.split()[1:] == ["vss_dut", "vdd_dut", "vbp", "vbn", "zn", "zp",
                               "inn", "inp", "mcml_buf_pmos_1"]


def test_resistor_lab_without_replica_ties_vbp():
    ds = copy.deepcopy(DS)
    ds["bench"]["vbp"] = "none"
    deck = bench.delay_deck(ds, schematic(CDL, "good"), CORNERS["typical"], 27)
    assert "Bamp" not in deck and "Vbp vbp 0 0" in deck
    ds["bench"]["vbp"] = "bogus"
    with pytest.raises(ValueError):
        bench.delay_deck(ds, schematic(CDL, "good"), CORNERS["typical"], 27)


def test_bit_time_stretches_the_delay_bench():
    """conditions.bit_time (the rate a datasheet states its swing at) moves every edge and
    level window of the delay bench; none, 1 ns; nonsense is refused in one line."""
    net = schematic(CDL, "good")
    standard = bench.delay_deck(DS, net, CORNERS["typical"], 27)
    assert bench.bit_time(DS) == bench.BIT_TIME == 1e-9
    ds = copy.deepcopy(DS)
    ds["conditions"]["bit_time"] = 1.5e-9
    slow = bench.delay_deck(ds, net, CORNERS["typical"], 27)
    src = lambda deck: next(l for l in deck.splitlines() if l.startswith("Vinp "))
    assert f"{bench.T_FALL * 1.5}" in src(slow) and f"{bench.T_FALL * 1.5}" not in src(standard)
    assert f".tran {bench.T_STEP} {bench.T_STOP * 1.5}" in slow
    for bad in (0, -1e-9, "1ns", 1.0):
        ds["conditions"]["bit_time"] = bad
        with pytest.raises(ValueError, match="bit_time"):
            bench.delay_deck(ds, net, CORNERS["typical"], 27)
