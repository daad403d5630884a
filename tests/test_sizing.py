"""The sizing equations (000_09eb028cc732efb4.txt, eqs. 1, 3, 4, 10, 12) and their fit."""
import math

import pytest
import yaml

from mcml import sizing

FIT = sizing.load_fit()


def test_eq10_inverts():
    for swing, nm in ((0.35, 0.1), (0.2, 0.05), (0.4, 0.3)):
        a_v = sizing.gain_from_nm(swing, nm)
        assert sizing.nm_from_gain(swing, a_v) == pytest.approx(nm, rel=1e-12)


def test_eq10_rejects_a_margin_beyond_the_swing():
    with pytest.raises(ValueError):
        sizing.gain_from_nm(0.3, 0.3)


def test_eq12_width_is_linear_in_i_ss():
    widths = [sizing.w_n(i, 0.35, 0.1, FIT["ucox_n"], 0.13) for i in (10e-6, 20e-6, 40e-6, 80e-6)]
    ratios = [b / a for a, b in zip(widths, widths[1:])]
    assert ratios == pytest.approx([2.0, 2.0, 2.0], rel=1e-12)


def test_eq12_grows_with_gain():
    # a larger noise margin asks for more gain, hence a wider pair
    assert sizing.w_n(50e-6, 0.35, 0.15, FIT["ucox_n"], 0.13) > \
        sizing.w_n(50e-6, 0.35, 0.10, FIT["ucox_n"], 0.13)


def test_eqs3_4_invert_for_the_load_width():
    c = dict(ucox_p=FIT["ucox_p"], vtp=FIT["vtp"], rdsw=FIT["rdsw_p"])
    for r_target in (2e3, 7e3, 20e3):
        w = sizing.w_p(r_target, 0.2, 0.95, **c)
        assert sizing.r_triode(w, 0.2, 0.95, **c) == pytest.approx(r_target, rel=1e-9)


def test_eq3_series_resistance_raises_r():
    base = sizing.r_triode(1.0, 0.2, 0.95, 1e-4, 0.5, 0.0)
    assert sizing.r_triode(1.0, 0.2, 0.95, 1e-4, 0.5, 100.0) > base


def test_sizes_are_on_the_grid_and_r_d_follows_eq1():
    s = sizing.size_stage(50e-6, 0.35, 0.1)
    for w in (s.w_n, s.w_p, s.w_tail):
        assert abs(w / sizing.GRID - round(w / sizing.GRID)) < 1e-6
    assert s.r_d == pytest.approx(0.35 / 50e-6)


def test_fit_file_is_complete_and_names_its_command():
    data = yaml.safe_load(sizing.FIT_FILE.read_text())
    assert data["command"] == sizing.FIT_COMMAND
    assert set(data["constants"]) == {"ucox_n", "ucox_p", "vtp", "rdsw_p", "ucox_tail", "vtn_tail"}
    assert data["conditions"]["choices"] == {k: v for k, v in vars(sizing.CHOICES).items()}


def test_fit_regenerates_the_committed_constants(tmp_path):
    """Rerun the fit on the kit's models: the committed constants are what it gives."""
    result = sizing.fit(out=tmp_path / "run")
    fit_file, report = tmp_path / "fit.yaml", tmp_path / "fit.md"
    sizing.write_fit(result, fit_file, report)
    fresh = sizing.load_fit(fit_file)
    for key, value in FIT.items():
        assert fresh[key] == pytest.approx(value, rel=1e-3, abs=1e-12), key
    assert "ucox_n" in report.read_text()


def test_a_missing_fit_file_says_how_to_make_it(tmp_path):
    with pytest.raises(FileNotFoundError, match="--fit"):
        sizing.load_fit(tmp_path / "none.yaml")
