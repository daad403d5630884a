"""ngspice runner and corners, on the code-drawn NMOS + rppd cell: schematic vs extracted."""
from __future__ import annotations

import os
import re

import pytest

from cases import harness_nmos_rppd as case
from mcml import kit
from mcml.harness import pex, spice
from mcml.harness.common import BUILD
from mcml.harness.corners import CORNERS, TEMPERATURES, Corner, all_mos_corners
from mcml.harness.netlist import cdl_to_xdevices

OUT = BUILD / "tests" / "harness_spice" / os.environ.get("PYTEST_XDIST_WORKER", "main")
NETS = {"R": "vdd", "D": "mid", "G": "vdd", "VSS": "0"}

# Extracted vs schematic drain current. C does not act at DC, so the C-only extraction
# must agree to solver precision. The R+C extraction adds Magic's contact and Metal1
# resistances (tens of ohm) in series with about 3 kohm (VDD / I): at most 2 % less current.
C_ONLY_TOL = 1e-4
RC_TOL = 0.02


def bench(corner: Corner, dut) -> str:
    """DC op of the cell: R and G at VDD, source at 0; measure the supply current."""
    if dut is None:   # schematic: the hand-written CDL in X-device form
        body = (cdl_to_xdevices(case.CDL) + pex.RSHUNT_OPTION + "\n"
                + "Xdut " + " ".join(NETS[p] for p in case.PINS) + f" {case.CELL}\n")
    else:
        body = dut.bench_lines() + pex.instance_line(dut, "dut", NETS) + "\n"
    return (f"* {case.CELL} dc bench\n{spice.model_lines(corner)}{body}"
            f"VDD vdd 0 {corner.vdd}\n.control\nop\nlet idd = -i(vdd)\nprint idd\n"
            ".endc\n.end\n")


@pytest.fixture(scope="module")
def extractions():
    gds, _ = case.build(OUT / "cell")
    bad_gds, _ = case.build(OUT / "damaged", rppd_l=1.5 * case.RPPD_L)
    return {"rc": pex.extract(gds, case.CELL, OUT / "pex_rc"),
            "c": pex.extract(gds, case.CELL, OUT / "pex_c", resistance=False),
            "damaged": pex.extract(bad_gds, case.CELL, OUT / "pex_damaged")}


@pytest.fixture(scope="module")
def currents(extractions):
    """One parallel batch: schematic and each extraction at typical and slow."""
    cases = [(c, k) for c in ("typical", "slow") for k in ("sch", "rc", "c", "damaged")]
    jobs = [(bench(CORNERS[c], None if k == "sch" else extractions[k]), OUT / "sim",
             f"{c}_{k}") for c, k in cases]
    results = spice.run_many(jobs)
    for r in results:
        assert r.ok, f"{r.name}: {r.reason}"
    return {key: r.measures["idd"] for key, r in zip(cases, results)}


def rel(a: float, b: float) -> float:
    return abs(a - b) / abs(b)


def test_extracted_matches_schematic_at_typical(currents):
    sch = currents["typical", "sch"]
    assert sch > 0
    assert rel(currents["typical", "c"], sch) < C_ONLY_TOL
    assert rel(currents["typical", "rc"], sch) < RC_TOL
    # Parasitic series R can only take current away.
    assert currents["typical", "rc"] < sch


def test_damaged_layout_fails_the_comparison(currents):
    # The same check on a layout whose rppd is 1.5x too long must fail.
    assert rel(currents["typical", "damaged"], currents["typical", "sch"]) > RC_TOL


def test_slow_corner_gives_less_current(currents):
    for kind in ("sch", "rc"):
        assert currents["slow", kind] < currents["typical", kind]


def test_error_decks_are_not_ok():
    models = spice.model_lines(CORNERS["typical"])
    decks = {
        # two sources forcing one node: ngspice reports a singular matrix
        "singular": f"* s\n{models}V1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
        "unknown_subckt": f"* u\n{models}X1 a 0 no_such_cell\nR1 a 0 1k\n"
                          ".control\nop\n.endc\n.end\n",
        # a malformed line that ngspice drops with a warning and then runs without
        "ignored_line": "* i\nV1 a 0 1\nR1 a 0 1k\nC1 a\n.control\nop\n.endc\n.end\n",
    }
    results = spice.run_many([(d, OUT / "bad", n) for n, d in decks.items()], progress=False)
    for r in results:
        assert not r.ok and r.reason, r.name
    assert "singular" in results[0].reason.lower()


def test_parse_measures_takes_only_value_lines():
    log = ("idd = 2.5e-04\ntpd  =  4.1e-11 targ=  1e-10 trig=  5e-11\n"
           "Stack = 0 bytes.\nv(a) = 3\nTEMP = 27 and more\n")
    assert spice.parse_measures(log) == {"idd": 2.5e-4, "tpd": 4.1e-11}


def test_failed_measure_is_missing_not_zero():
    deck = ("* m\nV1 a 0 pulse(0 1 10p 10p 10p 50p 100p)\nR1 a 0 1k\n.control\n"
            "tran 1p 200p\nmeas tran t_rise when v(a)=0.5 rise=1\n"
            "meas tran t_never when v(a)=5 rise=1\n.endc\n.end\n")
    r = spice.run_deck(deck, OUT / "meas", "meas")
    assert r.ok
    assert 10e-12 < r.measures["t_rise"] < 30e-12
    assert "t_never" not in r.measures
    assert r.failed_measures == ["t_never"]


def test_run_many_keeps_job_order(capsys):
    jobs = [(f"* j{i}\nV1 a 0 {i}\nR1 a 0 1k\n.control\nop\nlet v{i} = v(a)\nprint v{i}\n"
             ".endc\n.end\n", OUT / "many", f"job{i}") for i in range(6)]
    results = spice.run_many(jobs, workers=3)
    assert [r.name for r in results] == [f"job{i}" for i in range(6)]
    assert [r.measures[f"v{i}"] for i, r in enumerate(results)] == list(range(6))
    assert capsys.readouterr().err.count("[spice ") == 6


def test_model_lines_use_the_kit_path():
    text = spice.model_lines(CORNERS["slow"])
    assert "$" not in text
    assert f"{kit.kit_path('libs.tech', 'ngspice', 'models', 'cornerMOSlv.lib')} mos_ss" in text
    assert text.rstrip().endswith("res_wcs")


def test_corner_sections_exist_in_the_kit():
    models = kit.kit_path("libs.tech", "ngspice", "models")
    mos = (models / "cornerMOSlv.lib").read_text().lower()
    res = (models / "cornerRES.lib").read_text().lower()
    corners = all_mos_corners()
    assert [c.name for c in corners] == ["tt", "ss", "ff", "sf", "fs"]
    for c in list(CORNERS.values()) + corners:
        assert re.search(rf"^\.lib\s+{c.mos_lib_section}\b", mos, re.M), c
        assert re.search(rf"^\.lib\s+{c.res_lib_section}\b", res, re.M), c
    assert (CORNERS["slow"].vdd < CORNERS["typical"].vdd < CORNERS["fast"].vdd)
    assert TEMPERATURES == (-40, 27, 125)
