"""Lab 3, the sequential cells: the latch's damaged copies rejected by LVS, the clocked
sequence against the Verilog model (and able to tell a latch from a flip-flop), the
function after extraction (and the D/CLK swap caught by it), and the swing and timing
judges failing on out-of-limit figures. The latch's own template, DRC and LVS are checked
with every registry cell in test_cells.py."""
from pathlib import Path

import pytest

from mcml import labs
from mcml.cells import load_cell
from mcml.grader import sequential as S
from mcml.harness import spice
from mcml.harness.common import BUILD
from mcml.harness.corners import CORNERS
from mcml.harness.lvs import run_lvs
from mcml.harness.pex import extract
from tests.cases import lab3_damaged as dmg

OUT = BUILD / "tests" / "lab3"
LATCH = dmg.LATCH


@pytest.fixture(scope="module")
def good(worker_id) -> Path:
    return dmg.good(OUT / worker_id / "good" / f"{LATCH}.gds")


def test_lvs_catches_d_and_clock_swapped(good, worker_id):
    bad = dmg.d_clk_swapped(good, OUT / worker_id / "swapped" / f"{LATCH}.gds")
    res = run_lvs(bad, load_cell(LATCH).cdl, LATCH, OUT / worker_id / "lvs_swapped")
    assert not res.match, res.summary()


def test_lvs_catches_a_hold_pair_not_cross_coupled(worker_id):
    bad = dmg.hold_not_cross_coupled(OUT / worker_id / "open" / f"{LATCH}.gds")
    res = run_lvs(bad, load_cell(LATCH).cdl, LATCH, OUT / worker_id / "lvs_open")
    assert not res.match, res.summary()


def _model(verilog: Path, tmp_path: Path) -> list:
    ds = load_cell(LATCH).datasheet
    return [r["Q"] for r in S.verilog_sequence(verilog, LATCH, ds, S.SEQUENCE, ["Q"], tmp_path)]


def test_the_sequence_tells_a_latch_from_a_flip_flop(tmp_path):
    """The latch model follows D while CLK is high and holds while low (checked phase by
    phase from the sequence itself); a flip-flop model of the same pins differs."""
    got = _model(load_cell(LATCH).verilog, tmp_path / "latch")
    q = None
    for (clk, d), bit in zip(S.SEQUENCE, got):
        q = d if clk else q
        assert bit == q
    ff = tmp_path / "ff.v"
    ff.write_text(load_cell(LATCH).verilog.read_text()
                  .replace("always @(CLK_P or D_P)", "always @(posedge CLK_P)"))
    assert _model(ff, tmp_path / "ff") != got


def test_the_sequence_runs_at_the_clock_the_datasheet_states(tmp_path):
    """Each phase is half the datasheet's clock period, in the deck and in the model; a
    datasheet that states no period (or a nonsense one) is refused, not given a default."""
    ds = load_cell(LATCH).datasheet
    phase = S.phase_of(ds)
    assert phase == ds["clock"]["period"] / 2
    waves = S._waves(ds, S.SEQUENCE)
    assert [t for t, _ in waves["CLK"]] == [i * phase for i in range(len(S.SEQUENCE))]
    assert waves["D"][1][0] == (1 + S.D_SKEW) * phase
    netlist = tmp_path / f"{LATCH}.cdl"           # the bench writes its driver file beside it
    netlist.write_text(load_cell(LATCH).cdl.read_text())
    deck = S.sequence_deck(ds, netlist, CORNERS["typical"], 27, S.SEQUENCE)
    assert f"{len(S.SEQUENCE) * phase}" in deck.split(".tran")[1].splitlines()[0]
    for bad in ({"pin": "CLK", "transparent": "high"},
                {"pin": "CLK", "transparent": "high", "period": 0}):
        with pytest.raises(ValueError, match="period"):
            S.phase_of(dict(ds, clock=bad))


def _sequence_at(ds, netlist: Path, out: Path, tmp: Path) -> dict:
    """The clocked sequence at typical 27 C only (the grader runs every condition)."""
    c, t = CORNERS["typical"], 27
    res = spice.run_deck(S.sequence_deck(ds, netlist, c, t, S.SEQUENCE), out, "seq")
    levels = [{f"Q_{p.upper()}": res.measures.get(f"v_q{p}_{i}") for p in "pn"}
              for i in range(len(S.SEQUENCE))]
    exp = S.verilog_sequence(load_cell(LATCH).verilog, LATCH, ds, S.SEQUENCE, ["Q"], tmp)
    return {"expected": exp, "phases": S.SEQUENCE,
            "rows": [{"corner": c.name, "temp": t, "ok": res.ok, "error": res.reason,
                      "levels": levels, "i_ss": res.measures.get("i_ss")}]}


def test_function_after_extraction_and_the_swap_caught(good, worker_id):
    ds = labs.load_lab(LATCH).datasheet
    base = OUT / worker_id
    pex = extract(good, LATCH, base / "pex_good")
    ok, detail, _ = S.judge_function(_sequence_at(ds, pex.netlist, base / "seq_good",
                                                  base / "model"))
    assert ok, detail
    bad = dmg.d_clk_swapped(good, base / "swapped_f" / f"{LATCH}.gds")
    pex = extract(bad, LATCH, base / "pex_swapped")
    ok, detail, _ = S.judge_function(_sequence_at(ds, pex.netlist, base / "seq_swapped",
                                                  base / "model"))
    assert not ok, detail


def _run(levels: list[tuple[float, float]], i_ss: float) -> dict:
    exp = [{"Q": 1}, {"Q": 0}, {"Q": None}]
    return {"expected": exp, "phases": [(1, 1), (1, 0), (0, 0)],
            "rows": [{"corner": "typical", "temp": 27, "ok": True, "error": None,
                      "levels": [{"Q_P": p, "Q_N": n} for p, n in levels], "i_ss": i_ss}]}


def test_swing_judge_passes_and_fails_on_the_datasheet_tolerance():
    ds = load_cell(LATCH).datasheet
    ok, _, rows = S.judge_swing(ds, _run([(1.2, 0.85), (0.85, 1.2), (0.0, 0.0)], 50e-6))
    assert ok and {r["pin"] for r in rows} == {"Q_P", "Q_N"}
    ok, detail, _ = S.judge_swing(ds, _run([(1.2, 0.85), (0.93, 1.2), (0.0, 0.0)], 50e-6))
    assert not ok and "Q_P" in detail          # Q_P's low level 0.27 V short
    ok, detail, _ = S.judge_swing(ds, _run([(1.2, 0.85), (0.85, 1.2), (0.0, 0.0)], 40e-6))
    assert not ok and "i_ss" in detail


def test_timing_judge_needs_every_figure_within_its_limit():
    ds = {"targets": {"timing": {k: {"typical": 100e-12} for k in ("clk_q", "setup", "hold")}}}
    row = {"corner": "typical", "temp": 27, "clk_q": 90e-12, "setup": 20e-12, "hold": -5e-12}
    assert S.judge_timing(ds, [row])[0]
    assert not S.judge_timing(ds, [dict(row, setup=120e-12)])[0]
    assert not S.judge_timing(ds, [dict(row, hold=None, hold_error="no capture")])[0]
    assert not S.judge_timing({"targets": {}}, [row])[0]       # no limit stated


def test_the_grader_rejects_the_swapped_latch_at_lvs(good, worker_id):
    """mcml-grade picks the sequential levels from the datasheet's kind; the D/CLK swap
    fails LVS and every simulated level after it is not run (so none passes)."""
    from mcml.grader.engine import FAIL, NOT_RUN, SEQUENTIAL_LEVELS, grade
    bad = dmg.d_clk_swapped(good, OUT / worker_id / "swapped_g" / f"{LATCH}.gds")
    v = grade(LATCH, bad, OUT / worker_id / "grade_swapped", jobs=1, progress=lambda m: None)
    assert tuple(l.name for l in v.levels) == SEQUENTIAL_LEVELS
    assert v.level("lvs").status == FAIL
    assert {v.level(n).status for n in ("extraction", "function", "swing", "timing")} == {NOT_RUN}
    assert not v.passed
