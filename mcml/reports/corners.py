"""`python -m mcml.reports.corners LAB` (make corners LAB=lab1): the extracted reference of a
lab at every combination of cornerMOSlv.lib (tt, ss, ff, sf, fs, at the supply each states)
and cornerRES.lib (typ, bcs, wcs) sections and every temperature (mcml/harness/corners.py),
on the grader's own fan-out-of-one bench: swing, delay, power, I_SS into
reports/<lab>_corners.csv and .md. check_rows() is what the tests hold a table to."""
from __future__ import annotations

import argparse
import csv
import os
import sys
import time
from pathlib import Path

from .. import bench, labs
from ..harness import spice
from ..harness.common import BUILD
from ..harness.corners import MOS_SUPPLY, RES_SECTIONS, TEMPERATURES, corner_matrix

REPORTS = Path(__file__).resolve().parents[2] / "reports"
COLUMNS = ("corner", "mos_lib", "res_lib", "vdd_V", "temp_C", "swing_V", "tpd_ps",
           "tpd_lh_ps", "tpd_hl_ps", "i_ss_uA", "power_uW", "error")


def reference_netlist(lab: labs.Lab, run_dir: Path) -> Path:
    """The lab's reference, rebuilt from its PCell and Magic-extracted (R and C)."""
    from ..grader.engine import build_reference_gds
    from ..harness.pex import extract
    gds = build_reference_gds(lab, run_dir)
    return extract(gds, lab.cell, run_dir / "pex").netlist


def measure_corners(lab: labs.Lab, netlist: Path, run_dir: Path, jobs=None) -> list[dict]:
    conds = [(c, t) for c in corner_matrix() for t in TEMPERATURES]
    decks = [(bench.delay_deck(lab.datasheet, netlist, c, t), run_dir / f"{c.name}_{t}",
              f"corner_{c.name}_{t}") for c, t in conds]
    results = spice.run_many(decks, workers=jobs, progress=True)
    rows = []
    for (c, t), res in zip(conds, results):
        m = res.measures
        scaled = lambda key, k: "" if m.get(key) is None else f"{m[key] * k:.4g}"
        rows.append({"corner": c.name, "mos_lib": c.mos_lib_section, "res_lib": c.res_lib_section,
                     "vdd_V": f"{c.vdd:.2f}", "temp_C": t, "swing_V": scaled("swing", 1),
                     "tpd_ps": scaled("tpd", 1e12), "tpd_lh_ps": scaled("tpd_lh", 1e12),
                     "tpd_hl_ps": scaled("tpd_hl", 1e12), "i_ss_uA": scaled("i_ss", 1e6),
                     "power_uW": scaled("power", 1e6), "error": "" if res.ok else res.reason})
    return rows


MEASURED = ("swing_V", "tpd_ps", "tpd_lh_ps", "tpd_hl_ps", "i_ss_uA", "power_uW")


def check_rows(rows: list[dict]) -> list[str]:
    """What is wrong with a corners table: a combination of MOS section, RES section and
    temperature missing or repeated, a supply other than the MOS section's, a failed run
    or a measure missing or not a positive number. Empty when the table is whole."""
    problems = []
    want = {(m, r, str(t)) for m in MOS_SUPPLY for r in RES_SECTIONS for t in TEMPERATURES}
    seen: dict[tuple, int] = {}
    for i, row in enumerate(rows, 1):
        key = (row.get("mos_lib"), row.get("res_lib"), str(row.get("temp_C")))
        seen[key] = seen.get(key, 0) + 1
        if key not in want:
            problems.append(f"row {i}: {key} is not a corner of the matrix")
            continue
        try:
            vdd = float(row.get("vdd_V", ""))
        except ValueError:
            vdd = None
        if vdd is None or abs(vdd - MOS_SUPPLY[key[0]]) > 1e-9:
            problems.append(f"row {i}: {key} at VDD {row.get('vdd_V')!r}, "
                            f"{key[0]} states {MOS_SUPPLY[key[0]]} V")
        if row.get("error"):
            problems.append(f"row {i}: {key} failed: {row['error']}")
        for col in MEASURED:
            try:
                ok = float(row.get(col, "")) > 0
            except ValueError:
                ok = False
            if not ok:
                problems.append(f"row {i}: {key} {col} is {row.get(col)!r}")
    problems += [f"{k} missing" for k in sorted(want - set(seen))]
    problems += [f"{k} appears {n} times" for k, n in sorted(seen.items()) if n > 1]
    return problems


def read_csv(path: Path) -> list[dict]:
    with Path(path).open(newline="") as f:
        return list(csv.DictReader(f))


def _spread(rows: list[dict]) -> list[str]:
    """Per cornerRES section: the range of swing and t_PD over MOS corners and temperatures."""
    out = ["| RES | swing min..max (V) | tpd min..max (ps) | power min..max (uW) |",
           "|---|---|---|---|"]
    for res in RES_SECTIONS:
        sel = [r for r in rows if r["res_lib"] == res and not r["error"]]
        if not sel:
            continue
        rng = lambda col: (f"{min(float(r[col]) for r in sel):.4g}.."
                           f"{max(float(r[col]) for r in sel):.4g}")
        out.append(f"| {res} | {rng('swing_V')} | {rng('tpd_ps')} | {rng('power_uW')} |")
    return out


def markdown(lab: labs.Lab, rows: list[dict], seconds: float, jobs: int) -> str:
    ds = lab.datasheet
    head = ("corner", "MOS", "RES", "VDD (V)", "T (C)", "swing (V)", "tpd (ps)", "I_SS (uA)",
            "power (uW)")
    keys = ("corner", "mos_lib", "res_lib", "vdd_V", "temp_C", "swing_V", "tpd_ps", "i_ss_uA",
            "power_uW")
    lines = [f"# {lab.name}: {lab.cell} at every process corner",
             "",
             f"Generated by `make corners LAB={lab.name}` (`python -m mcml.reports.corners "
             f"{lab.name}`) in {seconds:.0f} s with {jobs} parallel simulations; the same "
             f"numbers are in {lab.name}_corners.csv. Every cornerMOSlv.lib section (at the "
             "supply it states) x every cornerRES.lib section x every temperature.",
             "Extraction: Magic R+C (mcml/harness/pex.py: extresist with its double-counted "
             "coupling removed) of the reference rebuilt from its PCell; the grader's "
             "fan-out-of-one bench (mcml/bench.py: VBN mirror, VBP replica loop); power is "
             "VDD x the DUT's supply current. The grade itself covers only "
             f"{', '.join(ds['conditions']['corners'])}; these rows are information, not a verdict.",
             "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        cells = [str(r[k]) if r[k] != "" else "failed" for k in keys]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Spread over the MOS corners and temperatures, per resistor corner:", ""]
    lines += _spread(rows)
    bad = [r for r in rows if r["error"]]
    if bad:
        lines += ["", "Failed runs:"] + [f"- {r['corner']} {r['temp_C']} C: {r['error']}" for r in bad]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mcml.reports.corners", description=__doc__)
    parser.add_argument("lab", nargs="?", default="lab1", help="a lab, or 'all' for every lab")
    parser.add_argument("--jobs", type=int, default=None, help="parallel simulations")
    parser.add_argument("--out", type=Path, default=REPORTS)
    args = parser.parse_args(argv)
    names = labs.lab_names() if args.lab == "all" else [args.lab]
    try:
        chosen = [labs.load_lab(n) for n in names]
    except labs.LabError as err:
        print(f"corners: {err}", file=sys.stderr)
        return 2
    jobs = args.jobs or len(os.sched_getaffinity(0)) or 1
    status = 0
    for lab in chosen:
        status = max(status, run_lab(lab, jobs, args.out))
    return status


def run_lab(lab: labs.Lab, jobs: int, out: Path) -> int:
    t0 = time.monotonic()
    run_dir = BUILD / "corners" / lab.name
    netlist = reference_netlist(lab, run_dir)
    rows = measure_corners(lab, netlist, run_dir / "spice", jobs)
    seconds = time.monotonic() - t0
    out.mkdir(parents=True, exist_ok=True)
    csv_path, md_path = out / f"{lab.name}_corners.csv", out / f"{lab.name}_corners.md"
    with csv_path.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        w.writerows(rows)
    md_path.write_text(markdown(lab, rows, seconds, jobs))
    print(md_path.read_text())
    problems = check_rows(read_csv(csv_path))
    for p in problems:
        print(f"corners {lab.name}: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
