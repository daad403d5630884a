"""Swing and delay levels: fan-out-of-one benches on the extracted netlist at every
datasheet condition. Delay: the datasheet's per-corner design limit (targets.max_tpd) and
the reference's delay as a second yardstick."""
from __future__ import annotations

import json
from pathlib import Path

from ..harness import spice
from ..harness.common import BUILD
from .function import conditions
from .shared import file_lock, unique_dir, write_atomic


def measure(lab, netlist: Path, workdir: Path, jobs, progress) -> list[dict]:
    """One fan-out-of-one run per input-to-output arc and condition."""
    from .. import bench
    ds = lab.datasheet
    runs = [(arc, corner, temp) for arc in bench._pairs(ds["pins"]["inputs"])
            for corner, temp in conditions(ds)]
    jobs_list = [(bench.delay_deck(ds, netlist, corner, temp, arc),
                  workdir / f"{arc}_{corner.name}_{temp}", f"delay_{arc}_{corner.name}_{temp}")
                 for arc, corner, temp in runs]
    results = spice.run_many(jobs_list, workers=jobs, progress=progress is not None)
    rows = []
    for (arc, corner, temp), res in zip(runs, results):
        row = {"arc": arc, "corner": corner.name, "temp": temp, "ok": res.ok,
               "error": None if res.ok else res.reason}
        for key in ("tpd", "tpd_lh", "tpd_hl", "swing", "swing_p", "swing_n", "i_ss", "power"):
            row[key] = res.measures.get(key)
        rows.append(row)
    return rows


def _reference_cache(lab) -> Path:
    return BUILD / "grade" / lab.name / f"reference-{lab.fingerprint()}.json"


def reference_rows(lab, jobs, progress) -> list[dict]:
    """The reference cell measured the same way; cached per lab fingerprint. Built once
    under a lock (concurrent grades wait for it, then read it) and written atomically."""
    from .engine import build_reference_gds
    from ..harness.pex import extract
    cache = _reference_cache(lab)
    if cache.is_file():
        return json.loads(cache.read_text())
    with file_lock(cache.with_suffix(".lock")):
        if cache.is_file():          # another grade built it while we waited
            return json.loads(cache.read_text())
        refdir = unique_dir(cache.parent / "reference-runs", lab.cell)
        gds = build_reference_gds(lab, refdir)
        pex = extract(gds, lab.cell, refdir / "pex")
        progress(f"{lab.cell}: measuring the reference for the delay yardstick")
        rows = measure(lab, pex.netlist, refdir / "perf", jobs, progress)
        write_atomic(cache, json.dumps(rows, indent=1))
    return rows


def judge_delay(ds: dict, rows: list[dict], ref_rows: list[dict]) -> tuple[bool, str, list[str]]:
    """Delay verdict at every condition: at most the datasheet's design limit for the corner
    (targets.max_tpd, a spec the reference must meet too) and at most (1 + tolerance.delay)
    times the reference's delay at the same condition."""
    limits = ds["targets"].get("max_tpd") or {}
    dtol = ds["tolerance"]["delay"]
    ref = {(r.get("arc"), r["corner"], r["temp"]): r.get("tpd") for r in ref_rows}
    problems, ratios, margins = [], [], []
    for r in rows:
        where = f"{r.get('arc')} {r['corner']} {r['temp']} C"
        limit = limits.get(r["corner"])
        ref_tpd = ref.get((r.get("arc"), r["corner"], r["temp"]))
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


def judge_within(ds: dict, checks, conditions: int) -> tuple[bool, str]:
    """Each (key, unit, scale, rows, label) of checks: every row's value of key within the
    datasheet's target and tolerance; label names a row's column said beside a miss."""
    problems, parts = [], []
    for key, unit, scale, items, label in checks:
        target, tol = ds["targets"][key], ds["tolerance"][key]
        lo, hi = target * (1 - tol), target * (1 + tol)
        values = [r[key] for r in items if r[key] is not None]
        for r in items:
            if r[key] is None or not lo <= r[key] <= hi:
                got = "none" if r[key] is None else f"{r[key] * scale:.3f} {unit}"
                at = f"{r[label]} " if label and r[label] else ""
                problems.append(f"{key} {got} at {at}{r['corner']} {r['temp']} C, "
                                f"target {target * scale:.3f} {unit} +/- {tol:.0%}")
        if values:
            parts.append(f"{key} {min(values) * scale:.3f} to {max(values) * scale:.3f} {unit} "
                         f"(target {target * scale:.3f} +/- {tol:.0%})")
    if problems:
        more = f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""
        return False, problems[0] + more
    return True, f"{'; '.join(parts)} over {conditions} conditions"


def judge_swing(ds: dict, rows: list[dict]) -> tuple[bool, str]:
    """Swing and tail current at every condition within the datasheet's tolerance, at the
    rate the datasheet states (bench.bit_time), which the verdict names."""
    from ..bench import bit_time
    ok, detail = judge_within(ds, [("swing", "V", 1.0, rows, None),
                                   ("i_ss", "uA", 1e6, rows, None)], len(rows))
    return ok, f"{detail}, {bit_time(ds) * 1e9:g} ns per bit"


def check_performance(lab, netlist: Path, workdir: Path, jobs, progress, is_reference=False):
    from .engine import FAIL, PASS, LevelResult
    ds = lab.datasheet
    rows = measure(lab, netlist, workdir, jobs, progress)
    ok, swing_detail = judge_swing(ds, rows)
    swing = LevelResult("swing", PASS if ok else FAIL, swing_detail, {"rows": rows})
    if is_reference:
        # Grading the reference itself: its own rows are the yardstick, no second run.
        write_atomic(_reference_cache(lab), json.dumps(rows, indent=1))

    ref_rows = reference_rows(lab, jobs, progress)
    ok, detail, problems = judge_delay(ds, rows, ref_rows)
    delay = LevelResult("delay", PASS if ok else FAIL, detail,
                        {"rows": rows, "problems": problems,
                         "max_tpd": ds["targets"].get("max_tpd")})
    return swing, delay
