"""Damaged copies of a corners table (rows as read from reports/<lab>_corners.csv), each
built by code from the good one: the check must find every one of them."""
from __future__ import annotations

import copy


def row_dropped(rows: list[dict], res_lib: str = "res_wcs") -> list[dict]:
    """The first row of one cornerRES section left out: a combination never run."""
    at = next(i for i, r in enumerate(rows) if r["res_lib"] == res_lib)
    return rows[:at] + rows[at + 1:]


def row_repeated(rows: list[dict]) -> list[dict]:
    """One combination twice, another missing (the count of rows stays the same)."""
    out = copy.deepcopy(rows)
    out[1] = dict(out[0])
    return out


def supply_paired_wrong(rows: list[dict], mos_lib: str = "mos_ss") -> list[dict]:
    """A slow-MOS row run at the nominal supply instead of the one the corner states."""
    out = copy.deepcopy(rows)
    r = next(r for r in out if r["mos_lib"] == mos_lib)
    r["vdd_V"] = "1.20"
    return out


def measure_blank(rows: list[dict], column: str = "tpd_ps") -> list[dict]:
    """A run whose delay was never measured (a meas out of interval)."""
    out = copy.deepcopy(rows)
    out[-1][column] = ""
    return out


def run_failed(rows: list[dict]) -> list[dict]:
    out = copy.deepcopy(rows)
    out[len(out) // 2]["error"] = "timestep too small"
    return out


DAMAGES = {"row_dropped": row_dropped, "row_repeated": row_repeated,
           "supply_paired_wrong": supply_paired_wrong, "measure_blank": measure_blank,
           "run_failed": run_failed}
