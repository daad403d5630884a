"""Swing and delay levels: fan-out-of-one benches on the extracted netlist at every
datasheet condition. Delay: the datasheet's per-corner design limit (targets.max_tpd) and
the reference's delay as a second yardstick."""
from __future__ import annotations

import json
from pathlib import Path

from ..harness import spice
from ..harness.common import BUILD
from .function import conditions


def measure(lab, netlist: Path, workdir: Path, jobs, progress) -> list[dict]:
    from .. import bench
    ds = lab.datasheet
    conds = list(conditions(ds))
    jobs_list = [(bench.delay_deck(ds, netlist, corner, temp),
                  workdir / f"{corner.name}_{temp}", f"delay_{corner.name}_{temp}")
                 for corner, temp in conds]
    results = spice.run_many(jobs_list, workers=jobs, progress=progress is not None)
    rows = []
    for (corner, temp), res in zip(conds, results):
        row = {"corner": corner.name, "temp": temp, "ok": res.ok,
               "error": None if res.ok else res.reason}
        for key in ("tpd", "tpd_lh", "tpd_hl", "swing", "i_ss", "power"):
            row[key] = res.measures.get(key)
        rows.append(row)
    return rows


def reference_rows(lab, jobs, progress) -> list[dict]:
    """The reference cell measured the same way; cached per lab fingerprint."""
    from .engine import build_reference_gds
    from ..harness.pex import extract
    cache = BUILD / "grade" / lab.name / f"reference-{lab.fingerprint()}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    refdir = BUILD / "grade" / lab.name / "reference-run"
    gds = build_reference_gds(lab, refdir)
    pex = extract(gds, lab.cell, refdir / "pex")
    progress(f"{lab.cell}: measuring the reference for the delay yardstick")
    rows = measure(lab, pex.netlist, refdir / "perf", jobs, progress)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(rows, indent=1))
    return rows


def judge_delay(ds: dict, rows: list[dict], ref_rows: list[dict]) -> tuple[bool, str, list[str]]:
    """Delay verdict at every condition: at most the datasheet's design limit for the corner
    (targets.max_tpd, a spec the reference must meet too) and at most (1 + tolerance.delay)
    times the reference's delay at the same condition."""
    limits = ds["targets"].get("max_tpd") or {}
    dtol = ds["tolerance"]["delay"]
    ref = {(r["corner"], r["temp"]): r.get("tpd") for r in ref_rows}
    problems, ratios, margins = [], [], []
    for r in rows:
        where = f"{r['corner']} {r['temp']} C"
        limit = limits.get(r["corner"])
        ref_tpd = ref.get((r["corner"], r["temp"]))
        if limit is None:
            problems.append(f"{where}: the datasheet states no max_tpd for this corner")
        if r["tpd"] is None or ref_tpd is None:
            problems.append(f"{where}: no delay measured")
            continue
        r["tpd_ref"], r["tpd_max"] = ref_tpd, limit
        if limit is not None:
            margins.append(r["tpd"] / limit)
            if r["tpd"] > limit:
                problems.append(f"{where}: {r['tpd']*1e12:.1f} ps exceeds the spec "
                                f"{limit*1e12:.1f} ps")
        ratio = r["tpd"] / ref_tpd
        ratios.append(ratio)
        if ratio > 1 + dtol:
            problems.append(f"{where}: {r['tpd']*1e12:.1f} ps is {ratio:.2f}x the "
                            f"reference's {ref_tpd*1e12:.1f} ps")
    if problems:
        more = f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""
        return False, problems[0] + more, problems
    tpds = [r["tpd"] for r in rows]
    return True, (f"{min(tpds)*1e12:.1f} to {max(tpds)*1e12:.1f} ps, at most "
                  f"{max(margins):.0%} of max_tpd, {max(ratios):.2f}x the reference "
                  f"(limit {1 + dtol:.2f}x)"), []


def check_performance(lab, netlist: Path, workdir: Path, jobs, progress):
    from .engine import FAIL, PASS, LevelResult
    ds = lab.datasheet
    rows = measure(lab, netlist, workdir, jobs, progress)
    target, tol = ds["targets"]["swing"], ds["tolerance"]["swing"]
    lo, hi = target * (1 - tol), target * (1 + tol)
    swing_bad = [r for r in rows if r["swing"] is None or not lo <= r["swing"] <= hi]
    swings = [r["swing"] for r in rows if r["swing"] is not None]
    swing_detail = (f"{min(swings):.3f} to {max(swings):.3f} V over {len(rows)} conditions, "
                    f"target {target:.3f} V +/- {tol:.0%}") if swings else "no swing measured"
    if swing_bad:
        first = swing_bad[0]
        swing_detail += f"; out at {first['corner']} {first['temp']} C ({first['swing']})"
    swing = LevelResult("swing", FAIL if swing_bad else PASS, swing_detail, {"rows": rows})

    ref_rows = reference_rows(lab, jobs, progress)
    ok, detail, problems = judge_delay(ds, rows, ref_rows)
    delay = LevelResult("delay", PASS if ok else FAIL, detail,
                        {"rows": rows, "problems": problems,
                         "max_tpd": ds["targets"].get("max_tpd")})
    return swing, delay
