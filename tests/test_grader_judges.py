"""The swing level's judgement on rows of measurements (no simulation needed)."""
from mcml.grader.performance import judge_swing

DS = {"targets": {"swing": 0.35, "i_ss": 50e-6}, "tolerance": {"swing": 0.10, "i_ss": 0.10}}


def rows(swing=0.35, i_ss=50e-6):
    return [{"corner": "typical", "temp": t, "swing": swing, "i_ss": i_ss} for t in (-40, 27, 125)]


def test_on_target_passes():
    ok, detail = judge_swing(DS, rows())
    assert ok and "over 3 conditions" in detail


def test_edges_of_tolerance():
    assert judge_swing(DS, rows(swing=0.35 * 0.901))[0]
    assert not judge_swing(DS, rows(swing=0.35 * 0.899))[0]
    assert not judge_swing(DS, rows(swing=0.35 * 1.101))[0]


def test_tail_current_out_of_tolerance_fails():
    ok, detail = judge_swing(DS, rows(i_ss=44e-6))
    assert not ok and detail.startswith("i_ss 44.000 uA")


def test_missing_measure_fails():
    bad = rows()
    bad[1]["swing"] = None
    ok, detail = judge_swing(DS, bad)
    assert not ok and "swing none at typical 27 C" in detail
