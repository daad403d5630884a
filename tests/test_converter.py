"""Kind `converter` (mcml_c2c_1): the damaged converters (input pair swapped; output stage
on the diode side) rejected by LVS and, simulated after extraction, by the function judge;
every judge of the converter levels passes in-limit figures and fails each out-of-limit
one; the grader knows the kind.
The converter's own template, DRC and LVS are checked with every registry cell in
test_cells.py; the full grade of the reference is reports/lab5.md."""
from pathlib import Path

import pytest

from mcml import labs
from mcml.cells import load_cell
from mcml.grader import converter as C
from mcml.grader.engine import LEVELS_BY_KIND, Grader
from mcml.harness.common import BUILD
from mcml.harness.corners import CORNERS
from mcml.harness.lvs import run_lvs
from mcml.harness.pex import extract
from tests.cases import converter_damaged as dmg

OUT = BUILD / "tests" / "converter"
CELL = dmg.CONVERTER


def ds() -> dict:
    return load_cell(CELL).datasheet


def test_the_grader_has_converter_levels():
    levels = LEVELS_BY_KIND["converter"]
    assert levels[:4] == ("template", "drc", "lvs", "extraction")
    assert {"function", "swing", "duty", "delay", "capture"} <= set(levels)
    g = Grader(labs.load_lab(CELL), Path("x.gds"), OUT / "unused")
    assert g.levels == levels


def test_lvs_rejects_the_input_pair_swapped(worker_id):
    bad = dmg.pair_swapped(OUT / worker_id / "swapped" / f"{CELL}.gds")
    res = run_lvs(bad, load_cell(CELL).cdl, CELL, OUT / worker_id / "lvs_swapped")
    assert not res.match, res.summary()


def test_lvs_rejects_the_output_stage_on_the_diode_side(worker_id):
    bad = dmg.output_from_diode(OUT / worker_id / "diode" / f"{CELL}.gds")
    res = run_lvs(bad, load_cell(CELL).cdl, CELL, OUT / worker_id / "lvs_diode")
    assert not res.match, res.summary()


def _run_at(lab, netlist: Path, out: Path) -> dict:
    c, t = CORNERS["typical"], 27
    return C.run(lab, netlist, out, 1, None, conds=[(c, t)])


@pytest.mark.slow
def test_function_after_extraction_and_the_swap_caught(worker_id):
    """Typical 27 C only (the grader runs every condition): the good converter's Z and
    the flip-flop follow A; the swapped one's Z is the complement, which the function and
    capture judges reject; fed from the diode node, Z is wrong too."""
    lab = labs.load_lab(CELL)
    base = OUT / worker_id
    good = dmg.good(base / "good" / f"{CELL}.gds")
    pex = extract(good, CELL, base / "pex_good")
    run = _run_at(lab, pex.netlist, base / "conv_good")
    for judge in (C.judge_function, C.judge_capture):
        ok, detail, _ = judge(run)
        assert ok, detail
    ok, detail, _ = C.judge_duty(lab.datasheet, run)
    assert ok, detail
    bad = dmg.pair_swapped(base / "swapped_f" / f"{CELL}.gds")
    pex = extract(bad, CELL, base / "pex_swapped")
    run = _run_at(lab, pex.netlist, base / "conv_swapped")
    ok, detail, _ = C.judge_function(run)
    assert not ok and "model says" in detail
    assert not C.judge_capture(run)[0]
    bad = dmg.output_from_diode(base / "diode_f" / f"{CELL}.gds")
    pex = extract(bad, CELL, base / "pex_diode")
    run = _run_at(lab, pex.netlist, base / "conv_diode")
    ok, detail, _ = C.judge_function(run)
    assert not ok, detail


def test_judges_pass_figures_inside_the_limits():
    r = dmg.rows()
    for judge, args in ((C.judge_function, (r,)), (C.judge_capture, (r,)),
                        (C.judge_swing, (ds(), r)), (C.judge_duty, (ds(), r)),
                        (C.judge_delay, (ds(), r))):
        ok, detail, problems = judge(*args)
        assert ok and not problems, detail


def _bits(flip_at: int, values: list[float], swap: tuple[float, float]) -> list[float]:
    out = list(values)
    out[flip_at] = swap[0] if out[flip_at] == swap[1] else swap[1]
    return out


def test_function_fails_on_a_wrong_bit():
    good = dmg.rows()["rows"][0]["z"]
    ok, detail, _ = C.judge_function(dmg.rows(z=_bits(3, good, (good[0], good[2]))))
    assert not ok and "bit 3" in detail


def test_capture_fails_on_a_wrong_or_missing_q():
    good = dmg.rows()["rows"][0]["q"]
    assert not C.judge_capture(dmg.rows(q=_bits(5, good, (1.2, 0.0))))[0]
    assert not C.judge_capture(dmg.rows(q=[None] * len(good)))[0]


@pytest.mark.parametrize("duty", [0.44, 0.56])
def test_duty_fails_outside_its_limits(duty):
    ok, detail, _ = C.judge_duty(ds(), dmg.rows(duty=[0.50, duty, 0.50]))
    assert not ok and "duty cycle" in detail
    assert not C.judge_duty(ds(), dmg.rows(duty=None))[0]


def test_swing_fails_short_of_the_rails_or_off_the_tail_current():
    z = dmg.rows()["rows"][0]["z"]
    high = next(k for k, b in enumerate(C.DATA) if b)
    low = next(k for k, b in enumerate(C.DATA) if not b)
    short_high = list(z)
    short_high[high] = 1.2 * 0.85
    assert not C.judge_swing(ds(), dmg.rows(z=short_high))[0]
    short_low = list(z)
    short_low[low] = 1.2 * 0.15
    assert not C.judge_swing(ds(), dmg.rows(z=short_low))[0]
    for i_ss in (-44e-6, -56e-6):
        ok, detail, _ = C.judge_swing(ds(), dmg.rows(i=[i_ss] * len(C.DATA)))
        assert not ok and "tail current" in detail
    assert not C.judge_swing(ds(), dmg.rows(i=[None] * len(C.DATA)))[0]


def test_the_data_is_balanced():
    """The tail current is the mean over the data bits: as many ones as zeros."""
    assert 2 * sum(C.DATA) == len(C.DATA)


def test_delay_fails_over_the_corner_limit():
    limit = ds()["targets"]["max_tpd"]["typical"]
    ok, detail, _ = C.judge_delay(ds(), dmg.rows(tpd_hl=limit * 1.01))
    assert not ok and "exceeds" in detail
    assert not C.judge_delay(ds(), dmg.rows(tpd_lh=None))[0]


def test_the_bench_references_the_kit_flip_flop_and_the_buffer(tmp_path):
    """The deck includes the kit's own stdcell netlist (not a copy) and the driver's
    hand-written CDL, and instantiates the flip-flop on Z."""
    d = ds()
    net = tmp_path / "dut.spice"
    net.write_text(f".subckt {CELL} A_P A_N Z VBN VBP VDD VSS\n.ends\n")
    deck = C.deck(d, net, CORNERS["typical"], 27, tmp_path)
    assert f".include {C.flop_netlist()}" in deck
    assert str(C.flop_netlist()).startswith(str(Path(__import__("os").environ["PDK_ROOT"])))
    assert "sg13g2_dfrbp_1" in deck and " z vdd vdd 0 sg13g2_dfrbp_1" in deck
    assert "mcml_buf_pmos_1_sch" in deck


def _devices(text: str) -> list[tuple]:
    """Device lines as (nets, model, W, L, ng), names and case aside, sorted."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "Mm":
            params = dict(p.lower().split("=") for p in w if "=" in p)
            out.append((tuple(w[1:5]), w[5], float(params["w"].rstrip("u")),
                        float(params["l"].rstrip("u")), int(params["ng"])))
    return sorted(out)


def test_hand_written_cdl_is_what_the_generator_draws():
    import dataclasses
    from mcml.stage.converter import converter_cdl
    cell = load_cell(CELL)
    sz = cell.sizes()
    assert _devices(cell.cdl.read_text()) == _devices(converter_cdl(CELL, sz))
    # and the comparison can fail: another first inverter draws other devices
    other = dataclasses.replace(sz, inv1=((0.5, 0.13, 1), sz.inv1[1]))
    assert _devices(cell.cdl.read_text()) != _devices(converter_cdl(CELL, other))
