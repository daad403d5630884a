"""Lab 2: the rppd-load reference (its DRC/LVS are in test_cells.py; here CDL vs generator, R_D from the measured
sheet resistance), damaged copies caught, the skeleton failing what it leaves undone, and
the study's fit and pipeline."""
import math
from pathlib import Path

import numpy as np
import pytest

from mcml import bench, labs, sizing
from mcml.harness.common import BUILD
from mcml.harness.lvs import run_lvs
from mcml.study import model, sheet, sweep
from tests.cases import lab2_damaged as dmg
from tests.cases import lab2_skeleton as skel

CELL = dmg.CELL
OUT = BUILD / "tests" / "lab2"
CDL = dmg.LAB / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def gds() -> Path:
    return dmg.good(OUT / f"{CELL}.gds")


def test_lvs_catches_a_cut_vdd_strap(gds):
    bad = dmg.without_vdd_strap(gds, OUT / "no_vdd_strap.gds")
    assert not run_lvs(bad, CDL, CELL, OUT / "lvs_no_strap").match


def test_lvs_catches_a_wrong_resistor_length(gds):
    cdl = dmg.cdl_with_wrong_resistor(OUT / "wrong_r.cdl")
    assert not run_lvs(gds, cdl, CELL, OUT / "lvs_wrong_r").match


def _devices(text: str) -> list[str]:
    return sorted(" ".join(l.split()) for l in text.splitlines() if l[:1] in "MR")


def test_hand_written_cdl_is_what_the_generator_draws():
    from mcml.stage import size_stage_drawn
    from mcml.stage.buffer import buffer_cdl
    cell = labs.load_lab("lab2").graded
    made = buffer_cdl(CELL, cell.sizes())
    assert _devices(CDL.read_text()) == _devices(made)
    # and the comparison can fail: another current draws other devices
    t = cell.raw_datasheet["targets"]
    other = buffer_cdl(CELL, size_stage_drawn(80e-6, t["swing"], t["nm"], "rppd",
                                              cell.graded_conditions()))
    assert _devices(CDL.read_text()) != _devices(other)


def test_resistor_length_gives_r_d_from_the_swing():
    t = labs.load_lab("lab2").datasheet["targets"]
    r_d = sizing.r_d(t["i_ss"], t["swing"])
    f = sheet.load()["rppd"]["typical_27"]
    l = sheet.length_for("rppd", r_d)
    assert abs(f["r_per_um"] * l + f["r_heads"] - r_d) / r_d < 0.005
    # a sheet resistance 10 % off must move the length by about as much
    bad = {"rppd": {"typical_27": {**f, "r_per_um": f["r_per_um"] * 1.1}}}
    assert sheet.length_for("rppd", r_d, fit_data=bad) < 0.93 * l


def test_skeleton_fails_exactly_what_it_leaves_undone():
    from mcml.grader.engine import Grader, NOT_RUN, PASS, FAIL
    g = skel.write(OUT / "skeleton" / f"{CELL}.gds")
    v = Grader(labs.load_lab("lab2"), g, OUT / "skeleton_grade", progress=lambda m: None).run()
    s = v.statuses()
    assert (s["template"], s["drc"], s["lvs"]) == (PASS, PASS, FAIL), v.table()
    assert all(s[n] == NOT_RUN for n in ("extraction", "function", "swing", "delay")), v.table()


# -- the study's fit --------------------------------------------------------------------
TRUE = {"c_mos": 25e-12, "c_in": 18e-12, "c_r_rppd": 2e-19, "tau_p": 8e-12}


def _synthetic(noise=0.0, seed=1, kink=False):
    rng = np.random.default_rng(seed)
    i = np.geomspace(10e-6, 300e-6, 12)
    out = []
    for kind, res, sc in (("cl", "rppd", "cl"), ("res", "rppd", "fo1"), ("pmos", None, "fo1")):
        y = model.model_y(kind, i, 0.35, TRUE["c_mos"], TRUE["c_in"], TRUE["c_r_rppd"],
                          TRUE["tau_p"], 5e-15)
        if kink:    # data the model cannot describe: delay rising with current
            y = y[::-1] * (1 + 3 * (i / i.max()) ** 2)
        tpd = y * model.LN2 * (1 + noise * rng.standard_normal(len(i)))
        out.append({"load": res or "pmos", "scenario": sc, "kind": kind, "res": res,
                    "i": i.tolist(), "tpd": tpd.tolist()})
    return out


def test_fit_recovers_known_parameters():
    r = model.fit(_synthetic(noise=0.01), 0.35, 5e-15)
    for k, v in TRUE.items():
        assert abs(r["values"][k] / v - 1) < 0.10, (k, r["values"][k], v)
        assert r["sigma"][k] < 0.2 * v
    assert model.trustworthy(r)


def test_fit_rejects_data_the_model_cannot_describe():
    r = model.fit(_synthetic(kink=True), 0.35, 5e-15)
    assert not model.trustworthy(r)


def test_study_point_broken_by_lvs_is_not_fitted():
    """A sweep cell that does not match its netlist is stopped before extraction."""
    with pytest.raises(sweep.PointBroken, match="LVS"):
        sweep.build_point("rhigh", 20e-6, OUT / "study_broken",
                          cdl_of=dmg.study_cdl_with_a_missing_tail_half())


def test_study_pmos_load_at_its_i_ss_min():
    """The narrowest PMOS load (I_SSmin, eqs. 1, 3-4) is one real cell with every port,
    and the replica loop holds its swing."""
    i = sweep.i_ss_min_pmos()
    p = sweep.build_point("pmos", i, OUT / "study_pmos")
    assert p.datasheet["bench"]["replica"]["w"] == pytest.approx(sizing.CHOICES.w_min)
    rows = sweep.run(["pmos"], points=1, out=OUT / "study_pmos", i_lo=i, i_hi=i)
    assert len(rows) == 1 and rows[0]["ok"], rows
    assert abs(rows[0]["swing"] / sweep.SWING - 1) < 0.15, rows


def test_study_pipeline_end_to_end():
    """3 points, one load (rhigh: short cells), both scenarios: built, extracted, simulated,
    fitted. Swing held; the delay falls with current."""
    rows = sweep.run(["rhigh"], points=3, out=OUT / "study", i_lo=20e-6, i_hi=150e-6)
    assert all(r["ok"] for r in rows), [r["error"] for r in rows]
    for r in rows:
        assert abs(r["swing"] / sweep.SWING - 1) < 0.15, r
    for sc in ("cl", "fo1"):
        t = [r["tpd"] for r in rows if r["scenario"] == sc]
        assert t == sorted(t, reverse=True), (sc, t)
    from mcml.study.report import series_from_rows
    r = model.fit(series_from_rows(rows), sweep.SWING, sweep.C_L)
    assert all(np.isfinite(v) for v in r["values"].values())


# -- settling and the PMOS load's tau_RD (issue 15) ---------------------------------------
def _levels(tau: float, left: float, dt: float = 0.1e-9) -> dict:
    """Three samples 0.1 ns apart of a level still `left` V from final at the first one."""
    return {f"{k}{j}": 1.2 - left * math.exp(-j * dt / tau) for k in ("za", "zb") for j in range(3)}


def test_settle_residual_passes_a_settled_level():
    res = bench.settle_residual(_levels(tau=20e-12, left=0.01))
    assert res is not None and res < sweep.SETTLED * sweep.SWING


def test_settle_residual_finds_a_slow_level():
    """A level with a 300 ps time constant 50 mV short is not settled (damaged input)."""
    m = _levels(tau=300e-12, left=0.05)
    res = bench.settle_residual(m)
    assert res > sweep.SETTLED * sweep.SWING
    left = 0.05 * math.exp(-2 * 0.1e-9 / 300e-12)      # the true distance at the last sample
    assert res == pytest.approx(left, rel=1e-6)
    m["zb1"] = m["zb0"] - 0.01                          # a level moving both ways
    assert bench.settle_residual(m) == math.inf
    del m["za2"]
    assert bench.settle_residual(m) is None


def test_tau_pmos_fit_recovers_its_shape():
    i = np.geomspace(8e-6, 300e-6, 14)
    tau = model.tau_pmos(i, 12e-12, 15e-6, 1.7)
    f = model.fit_tau_pmos(i, tau, 15e-6)
    assert f["tau0"] == pytest.approx(12e-12) and f["k"] == pytest.approx(1.7)
    flat = model.fit_tau_pmos(i, np.full(len(i), 12e-12), 15e-6)     # no rise below I_SSmin
    assert flat["k"] == pytest.approx(0.0, abs=1e-9)
