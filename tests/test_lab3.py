"""Lab 3, the sequential cells: the latch's and flip-flop's damaged copies rejected by
LVS, both in rows under the kit's DRC, the clocked sequence against the Verilog model (and
able to tell a latch from a flip-flop), the function after extraction (and the D/CLK swap
caught by it), the divide-by-two bench and judge, and the swing and timing judges failing
on out-of-limit figures. The cells' own template, DRC and LVS are checked with every
registry cell in test_cells.py."""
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
FLIP_FLOP = dmg.FLIP_FLOP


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


# --- the flip-flop ------------------------------------------------------------------------

def test_the_flip_flop_on_one_clock_phase_fails_lvs(worker_id):
    """Both latches on the same phase: template and DRC pass (it is drawn well), LVS names
    the slave's clock devices in one line, and nothing simulated runs."""
    from mcml.grader.engine import FAIL, NOT_RUN, PASS, grade
    bad = dmg.flip_flop_same_phase(OUT / worker_id / "ff_phase" / f"{FLIP_FLOP}.gds")
    v = grade(FLIP_FLOP, bad, OUT / worker_id / "grade_ff_phase", jobs=1,
              progress=lambda m: None)
    assert v.level("template").status == PASS and v.level("drc").status == PASS
    lvs = v.level("lvs")
    assert lvs.status == FAIL and lvs.detail and "\n" not in lvs.detail, lvs.detail
    assert {v.level(n).status for n in ("extraction", "function", "swing", "timing")} == {NOT_RUN}


def test_latch_and_flip_flop_in_rows_drc_clean(worker_id):
    """Alone, 3 x 3 with itself (N / FS rows) and beside the kit's cells, as the shipped
    cells are in test_views.py (whose damaged row shows the deck catching a cut)."""
    import sys
    sys.path.insert(0, str(Path(__file__).parent))
    from cases import views_rows as rows
    from mcml.cells import entry
    from mcml.harness.drc import run_drc
    layout, top, where = rows.library_layout([entry(LATCH), entry(FLIP_FLOP)])
    gds = rows.write(layout, OUT / worker_id / "rows" / "lab3_rows.gds")
    res = run_drc(gds, top.name, OUT / worker_id / "rows" / "drc")
    assert res.clean, rows.marker_cells(res.report, where)


def test_the_flip_flop_model_changes_only_on_rising_edges(tmp_path):
    """Nothing is expected before the first rising edge (the circuit starts anywhere); after
    it Q is D at the last rising edge; the latch's model on the same sequence differs."""
    ds = load_cell(FLIP_FLOP).datasheet
    got = [r["Q"] for r in S.verilog_sequence(load_cell(FLIP_FLOP).verilog, FLIP_FLOP, ds,
                                              S.SEQUENCE, ["Q"], tmp_path / "ff")]
    q, seen = None, False
    for i, ((clk, _), bit) in enumerate(zip(S.SEQUENCE, got)):
        if i and clk and not S.SEQUENCE[i - 1][0]:
            q, seen = S.SEQUENCE[i - 1][1], True      # D moves D_SKEW after the edge
        assert bit == (q if seen else None), (i, bit, q)
    assert got != _model(load_cell(LATCH).verilog, tmp_path / "latch")
    assert {0, 1} <= set(got)


def test_the_toggle_bench_feeds_q_n_back_to_d(tmp_path):
    ds = load_cell(FLIP_FLOP).datasheet
    netlist = tmp_path / f"{FLIP_FLOP}.cdl"
    netlist.write_text(load_cell(FLIP_FLOP).cdl.read_text())
    deck = S.toggle_deck(ds, netlist, CORNERS["typical"], 27, 0.5e-9)
    dut = next(l for l in deck.splitlines() if l.startswith("Xtdut"))
    ports = load_cell(FLIP_FLOP).cdl.read_text().split(".SUBCKT")[1].split()[1:11]
    nets = dict(zip(ports, dut.split()[1:11]))
    assert (nets["D_P"], nets["D_N"]) == (nets["Q_N"], nets["Q_P"])
    assert not any(l.startswith("VtD") for l in deck.splitlines())     # no source on D
    assert ".ic v(tqp)" in deck
    # the supply current is judged per tail: the flip-flop has two
    assert "/ 2" in S.sequence_deck(ds, netlist, CORNERS["typical"], 27, S.SEQUENCE)


def test_divides_needs_alternating_samples_clear_of_the_noise_margin():
    good = {f"q_{k}": (0.3 if k % 2 else -0.3) for k in range(S.TOGGLE_FIRST, S.TOGGLE_CYCLES)}
    assert S.divides(good, 0.1)
    assert not S.divides(dict(good, **{f"q_{S.TOGGLE_FIRST + 1}": 0.3}), 0.1)   # held
    assert not S.divides(dict(good, **{f"q_{S.TOGGLE_FIRST}": -0.05}), 0.1)     # too small
    assert not S.divides({k: v for k, v in good.items() if k != f"q_{S.TOGGLE_CYCLES - 1}"}, 0.1)


def test_timing_judge_needs_a_flip_flops_toggle_clock():
    lim = {k: {"typical": 100e-12} for k in ("clk_q", "setup", "hold")}
    ff = {"clock": {"pin": "CLK", "edge": "rising"},
          "targets": {"timing": dict(lim, f_toggle={"typical": 2e9})}}
    row = {"corner": "typical", "temp": 27, "clk_q": 90e-12, "setup": 20e-12, "hold": -5e-12,
           "f_toggle": 2.5e9}
    assert S.judge_timing(ff, [row])[0]
    ok, detail, _ = S.judge_timing(ff, [dict(row, f_toggle=1.5e9)])
    assert not ok and "f_toggle 1.50 GHz" in detail and "below" in detail
    assert not S.judge_timing(ff, [dict(row, f_toggle=None, f_toggle_error="no")])[0]
    latch = dict(ff, clock={"pin": "CLK", "transparent": "high"})
    assert S.judge_timing(latch, [dict(row, f_toggle=None)])[0]     # a latch does not toggle


def test_net_caps_names_the_flip_flops_master_to_slave_nets(worker_id):
    """series_checks caps: the master's outputs, which gate each other's hold devices, are
    named in a second pass (MQ_N, MQ_P as in the hand CDL)."""
    from mcml.stage.series_checks import net_caps
    gds = dmg.good(OUT / worker_id / "ff_good" / f"{FLIP_FLOP}.gds", FLIP_FLOP)
    caps = net_caps(FLIP_FLOP, gds, OUT / worker_id / "ff_caps")
    assert caps["MQ_N"] > 0 and caps["MQ_P"] > 0


@pytest.mark.parametrize("name, storage", [(FLIP_FLOP, "$dff"), (LATCH, "$dlatch")])
def test_yosys_reads_the_sequential_models(name, storage, tmp_path):
    """Yosys infers the storage the model claims: a flip-flop's is a $dff, a latch's a
    $dlatch (and neither is the other's)."""
    import re
    import subprocess
    cell = load_cell(name)
    out = subprocess.run(["yosys", "-p", f"read_verilog {cell.verilog}; prep -top {name}; stat"],
                         capture_output=True, text=True, check=True).stdout
    found = set(re.findall(r"^\s+\d+\s+(\$d\w+)\s*$", out, re.M))
    assert found == {storage}, found


def test_the_kit_flip_flop_sits_in_the_same_timing_bench():
    """sg13g2_dfrbp_1: the same clock and D waves as ours (one chain per new D value),
    each through a kit buffer, reset held off (RESET_B on VDD), Q loaded two deep."""
    deck = S.kit_flop_deck(CORNERS["typical"], 27, "setup", {1: 50e-12, 0: 80e-12})
    lines = deck.splitlines()
    ffs = [l.split() for l in lines if l.startswith("Xc") and l.endswith(S.KIT_FLOP)]
    assert [f[1:8] for f in ffs] == [[f"c{n}q", f"c{n}qn", f"c{n}clk", f"c{n}d", "vdd", "vdd",
                                       "0"] for n in (1, 0)]
    assert sum(l.endswith(S.KIT_BUF) for l in lines) == 8
    edge = S.capture_edge({"clock": {"pin": "CLK", "edge": "rising"}})[0]
    vd1 = next(l for l in lines if l.startswith("Vc1d "))
    assert f"{edge - 50e-12} 0" in vd1            # D rises 50 ps before the capturing edge
