"""The replica-bias circuit of lab 4 on the schematic (mcml/study/replica_bias.py): its
judges pass the circuit and reject damaged copies (tests/cases/lab4_rbias_damaged.py)."""
from __future__ import annotations

import pytest

from cases import lab4_rbias_damaged as damaged
from mcml.cells import load_cell
from mcml.harness.spice import run_many
from mcml.study import replica_bias as rb

# the temperature ends at slow, where VBP sits closest to VSS
EXTREMES = [("slow", -40), ("slow", 125)]


def _target():
    ds = load_cell(rb.BUFFER).datasheet
    return ds["targets"]["swing"], ds["tolerance"]["swing"]


def _dc_swings(tmp_path, cdl: str, conditions) -> dict:
    f = rb.files(tmp_path, cdl)
    jobs = [(rb.dc_deck(f, c, t, "cell"), tmp_path / "dc", f"dc_{c}_{t}") for c, t in conditions]
    res = run_many(jobs, workers=2, progress=False)
    return {k: r.measures.get("swing") if r.ok else None for k, r in zip(conditions, res)}


def _loop(tmp_path, cdl: str, corner="typical", temp=-40) -> tuple:
    """(phase margin, settling()) of the circuit at one condition."""
    f = rb.files(tmp_path, cdl)
    ac, step = run_many([(rb.ac_deck(f, corner, temp, rb.C_ROW), tmp_path, "ac"),
                         (rb.step_deck(f, corner, temp, "step.dat"), tmp_path, "step")],
                        workers=2, progress=False)
    return (ac.measures.get("pm") if ac.ok else None,
            rb.settling(tmp_path / "step.dat", rb.STEP[2]) if step.ok else None)


def test_circuit_holds_the_swing_at_the_slow_temperature_ends(tmp_path):
    swings = _dc_swings(tmp_path, damaged.good(), EXTREMES)
    assert rb.judge_swing(swings, *_target()) == [], swings


@pytest.mark.parametrize("damage", [damaged.inputs_swapped, damaged.feedback_cut])
def test_a_broken_loop_fails_the_swing_judge(tmp_path, damage):
    swings = _dc_swings(tmp_path, damage(), EXTREMES)
    assert rb.judge_swing(swings, *_target()), swings


def test_the_loop_settles_and_rings_without_the_dominant_pole(tmp_path):
    """typical -40 C: the largest loop gain at typical, the smallest margin. Each half of
    judge_loop (margin, settling) is shown to fail on the copy without the gate capacitor."""
    key = ("typical", -40)
    pm, settle = _loop(tmp_path / "good", damaged.good())
    assert rb.judge_loop({key: pm}, {key: settle}) == [], (pm, settle)
    pm, settle = _loop(tmp_path / "bad", damaged.no_dominant_pole())
    assert rb.judge_loop({key: pm}, {}), pm
    assert rb.judge_loop({}, {key: settle}), settle


@pytest.mark.slow
def test_circuit_meets_every_judge_at_typical_and_slow(tmp_path):
    """DC swing at -40/27/125 C (typical and slow), the loop's phase margin and VBP's
    settling after the I_SS step at each (the report's transients are left out)."""
    f = rb.files(tmp_path, damaged.good())
    jobs = []
    for c, t in rb.CONDITIONS:
        jobs += [(rb.dc_deck(f, c, t, "cell"), tmp_path / "dc", f"dc_{c}_{t}"),
                 (rb.ac_deck(f, c, t, rb.C_ROW), tmp_path / "ac", f"ac_{c}_{t}"),
                 (rb.step_deck(f, c, t, f"step_{c}_{t}.dat"), tmp_path / "step", f"step_{c}_{t}")]
    res = {r.name: r for r in run_many(jobs, workers=2, progress=False)}
    swings = {(c, t): res[f"dc_{c}_{t}"].measures.get("swing") for c, t in rb.CONDITIONS}
    pms = {(c, t): res[f"ac_{c}_{t}"].measures.get("pm") for c, t in rb.CONDITIONS}
    settles = {(c, t): rb.settling(tmp_path / "step" / f"step_{c}_{t}.dat", rb.STEP[2])
               if res[f"step_{c}_{t}"].ok else None for c, t in rb.CONDITIONS}
    assert rb.judge_swing(swings, *_target()) == [], swings
    assert rb.judge_loop(pms, settles) == [], (pms, settles)


def test_bench_mode_replica_cell_ties_the_circuit_by_port_name(tmp_path):
    """vbp: replica_cell instantiates the circuit by its ports' names, whatever their
    order, and refuses a subcircuit with a port it has no net for (the loop-gain copy's X)."""
    cdl = damaged.good().replace(".SUBCKT rbias VBN VBP VDD VSS", ".SUBCKT rbias VSS VDD VBP VBN")
    f = rb.files(tmp_path, cdl)
    deck = rb.lab1_deck("cell", f, "typical", 27)
    line = next(l for l in deck.splitlines() if l.startswith("Xrbias "))
    assert line.split()[1:] == ["0", "vdd", "vbp", "vbn", "rbias"]
    assert "Bamp" not in deck
    from mcml import bench
    from mcml.harness.corners import CORNERS
    ds = load_cell(rb.BUFFER).datasheet
    ds = ds | {"bench": ds["bench"] | {"vbp": "replica_cell", "vbp_cell": {
        "netlist": str(f["brk"]), "subckt": "rbias_brk"}}}
    with pytest.raises(ValueError, match="X"):
        bench.delay_deck(ds, f["buffer"], CORNERS["typical"], 27)
