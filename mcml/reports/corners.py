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
# a converter (kind converter) on its grader's bench (mcml/grader/converter.py)
CONVERTER_COLUMNS = ("corner", "mos_lib", "res_lib", "vdd_V", "temp_C", "duty_min_pct",
                     "duty_max_pct", "tpd_lh_ps", "tpd_hl_ps", "tail_a1_uA", "tail_a0_uA",
                     "tail_uA", "z_high_min_V", "z_low_max_V", "captured", "error")
CONVERTER_MEASURED = ("duty_min_pct", "duty_max_pct", "tpd_lh_ps", "tpd_hl_ps", "tail_a1_uA",
                      "tail_a0_uA", "tail_uA", "z_high_min_V")


def measured_columns(lab: labs.Lab) -> tuple[str, ...]:
    """The columns check_rows holds a lab's table to, by its reference's kind."""
    return CONVERTER_MEASURED if lab.kind == "converter" else MEASURED


def measure_converter(lab: labs.Lab, netlist: Path, run_dir: Path, jobs=None) -> list[dict]:
    """The converter's grader bench (clock then data into the kit flip-flop) at every corner
    of the matrix and every temperature."""
    from ..grader import converter as C
    conds = [(c, t) for c in corner_matrix() for t in TEMPERATURES]
    run = C.run(lab, netlist, run_dir, jobs, True, conds=conds)
    rows = []
    for (c, t), r in zip(conds, run["rows"]):
        s = C.summary(r, run["expected"])
        num = lambda v, k: "" if v is None else f"{v * k:.4g}"  # noqa: E731
        duty = r["duty"] or []
        rows.append({"corner": c.name, "mos_lib": c.mos_lib_section, "res_lib": c.res_lib_section,
                     "vdd_V": f"{c.vdd:.2f}", "temp_C": t,
                     "duty_min_pct": num(min(duty), 100) if duty else "",
                     "duty_max_pct": num(max(duty), 100) if duty else "",
                     "tpd_lh_ps": num(r["tpd_lh"], 1e12), "tpd_hl_ps": num(r["tpd_hl"], 1e12),
                     "tail_a1_uA": num(s["tail_a1"], 1e6), "tail_a0_uA": num(s["tail_a0"], 1e6),
                     "tail_uA": num(s["tail"], 1e6), "z_high_min_V": num(s["z_high_min"], 1),
                     "z_low_max_V": num(s["z_low_max"], 1),
                     "captured": f"{s['captured']}/{len(run['expected'])}",
                     "error": r["error"] or ""})
    return rows


def check_rows(rows: list[dict], measured: tuple[str, ...] = MEASURED) -> list[str]:
    """What is wrong with a corners table: a combination of MOS section, RES section and
    temperature missing or repeated, a supply other than the MOS section's, a failed run
    or a measure (`measured`) missing or not a positive number. Empty when the table is
    whole."""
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
        for col in measured:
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


def _spread(rows: list[dict], cols: dict[str, str] | None = None) -> list[str]:
    """Per cornerRES section: the range of each column in `cols` (column: heading) over MOS
    corners and temperatures."""
    cols = cols or {"swing_V": "swing", "tpd_ps": "tpd", "power_uW": "power"}
    units = {"V": "V", "ps": "ps", "uW": "uW", "uA": "uA", "pct": "%"}
    out = ["| RES | " + " | ".join(f"{h} min..max ({units[c.rsplit('_', 1)[1]]})"
                                   for c, h in cols.items()) + " |",
           "|---|" + "---|" * len(cols)]
    for res in RES_SECTIONS:
        sel = [r for r in rows if r["res_lib"] == res and not r["error"]]
        if not sel:
            continue
        rng = lambda col: (f"{min(float(r[col]) for r in sel):.4g}.."
                           f"{max(float(r[col]) for r in sel):.4g}")
        out.append(f"| {res} | " + " | ".join(rng(c) for c in cols) + " |")
    return out


def converter_markdown(lab: labs.Lab, rows: list[dict], seconds: float, jobs: int) -> str:
    ds = lab.datasheet
    t = ds["targets"]
    head = ("corner", "MOS", "RES", "VDD (V)", "T (C)", "duty min (%)", "duty max (%)",
            "tpd rise (ps)", "tpd fall (ps)", "tail A=1 (uA)", "tail A=0 (uA)", "tail (uA)",
            "Z high min (V)", "Z low max (V)", "captured")
    keys = CONVERTER_COLUMNS[:-1]
    lines = [f"# {lab.name}: {lab.cell} at every process corner", "",
             f"Generated by `make corners LAB={lab.name}` (`python -m mcml.reports.corners "
             f"{lab.name}`) in {seconds:.0f} s with {jobs} parallel simulations; the same "
             f"numbers are in {lab.name}_corners.csv. Every cornerMOSlv.lib section (at the "
             "supply it states) x every cornerRES.lib section x every temperature.",
             "Extraction: Magic R+C of the reference rebuilt from its PCell; the grader's "
             f"converter bench (mcml/grader/converter.py: driven by {ds['bench']['driver']} at "
             f"{t['rate'] / 1e9:g} GHz, Z into the kit's {ds['bench']['flop']}). Tail: the "
             "DUT's VSS current in quiet windows, by input state and their mean. The grade "
             f"itself covers only {', '.join(ds['conditions']['corners'])}; these rows are "
             "information, not a verdict.",
             "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        lines.append("| " + " | ".join(str(r[k]) if r[k] != "" else "failed" for k in keys) + " |")
    lines += ["", "Spread over the MOS corners and temperatures, per resistor corner:", ""]
    lines += _spread(rows, {"duty_min_pct": "duty low", "duty_max_pct": "duty high",
                            "tpd_lh_ps": "tpd rise", "tpd_hl_ps": "tpd fall",
                            "tail_uA": "tail"})
    bad = [r for r in rows if r["error"]]
    if bad:
        lines += ["", "Failed runs:"] + [f"- {r['corner']} {r['temp_C']} C: {r['error']}" for r in bad]
    return "\n".join(lines) + "\n"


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
    parser.add_argument("--part", choices=("all", "reference", "oscillator"), default="all",
                        help="a lab with a ring DCO: its reference's table, the DCO's, or both")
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
        status = max(status, run_lab(lab, jobs, args.out, args.part))
    return status


OSC_CODES = (0, 15)


def run_oscillator(lab: labs.Lab, cell: str, jobs: int, out: Path) -> int:
    """A ring DCO of the lab (kind oscillator) at every corner and temperature, codes 0
    and 15, on the extraction its grader sweeps (mcml/grader/oscillator.py): frequency,
    swing and the tuning ratio into reports/<lab>_dco_corners.md and .csv."""
    from ..cells import build_cell, entry, load_cell
    from ..grader import oscillator as osc
    t0 = time.monotonic()
    ds = load_cell(cell).datasheet
    run_dir = BUILD / "corners" / lab.name / cell
    net = osc.sweep_netlist(build_cell(entry(cell), run_dir / "gds"), cell, run_dir)
    stage = ds["bench"]["stage"]
    rep = osc.stage_replica_netlist(load_cell(stage).cdl, stage, run_dir)
    conds = [(c, t, k) for c in corner_matrix() for t in TEMPERATURES for k in OSC_CODES]
    decks = [(osc.ring_deck(ds, net, cell, rep, stage, c, t, k, f"{c.name}_{t}_{k}.dat"),
              run_dir / "runs", f"{c.name}_{t}_{k}") for c, t, k in conds]
    results = spice.run_many(decks, workers=jobs, progress=True)
    f = {}
    for (c, t, k), (_, d, tag), r in zip(conds, decks, results):
        f[(c.name, t, k)] = osc.analyse(d / f"{tag}.dat") if r.ok else {"f": 0.0, "swing": 0.0}
    rows = []
    for c in corner_matrix():
        for t in TEMPERATURES:
            lo, hi = f[(c.name, t, OSC_CODES[0])], f[(c.name, t, OSC_CODES[1])]
            rows.append({"corner": c.name, "mos_lib": c.mos_lib_section, "res_lib": c.res_lib_section,
                         "vdd_V": f"{c.vdd:.2f}", "temp_C": t, "f_code0_GHz": f"{lo['f'] / 1e9:.4f}",
                         "f_code15_GHz": f"{hi['f'] / 1e9:.4f}",
                         "ratio": f"{hi['f'] / lo['f']:.3f}" if lo["f"] else "",
                         "swing_min_V": f"{min(lo['swing'], hi['swing']):.4f}"})
    seconds = time.monotonic() - t0
    cols = list(rows[0])
    with (out / f"{lab.name}_dco_corners.csv").open("w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=cols)
        w.writeheader()
        w.writerows(rows)
    ratios = [float(r["ratio"]) for r in rows if r["ratio"]]
    md = [f"# {lab.name}: {cell} at every process corner",
          "", f"Generated by `make corners LAB={lab.name}` in {seconds:.0f} s with {jobs} parallel "
          f"simulations; the same numbers are in {lab.name}_dco_corners.csv. The ring at codes "
          f"{OSC_CODES[0]} and {OSC_CODES[1]}, every cornerMOSlv.lib section (at its supply) x every "
          "cornerRES.lib section x every temperature, on the extraction the grader sweeps "
          "(Magic, devices and C with coupling) with the ring bench's ideal replica loop on VBP. "
          "Information, not a verdict (the grade covers typical and slow at every code).",
          "", "| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    md += ["| " + " | ".join(str(r[k]) for k in cols) + " |" for r in rows]
    md += ["", f"Tuning ratio f(15)/f(0): {min(ratios):.2f} to {max(ratios):.2f} over "
               f"{len(ratios)} of {len(rows)} rows; smallest swing "
               f"{min(float(r['swing_min_V']) for r in rows):.3f} V."]
    (out / f"{lab.name}_dco_corners.md").write_text("\n".join(md) + "\n")
    print("\n".join(md))
    return 0 if len(ratios) == len(rows) else 1


def run_lab(lab: labs.Lab, jobs: int, out: Path, part: str = "all") -> int:
    from ..cells import load_cell
    status = 0
    if part != "oscillator":
        status = run_reference(lab, jobs, out)
    for cell in lab.cells[1:] if part != "reference" else ():   # a lab's ring DCO: its own table
        if load_cell(cell).kind == "oscillator":
            status = max(status, run_oscillator(lab, cell, jobs, out))
    return status


def run_reference(lab: labs.Lab, jobs: int, out: Path) -> int:
    t0 = time.monotonic()
    run_dir = BUILD / "corners" / lab.name
    netlist = reference_netlist(lab, run_dir)
    converter = lab.kind == "converter"
    rows = (measure_converter if converter else measure_corners)(lab, netlist,
                                                                 run_dir / "spice", jobs)
    seconds = time.monotonic() - t0
    out.mkdir(parents=True, exist_ok=True)
    csv_path, md_path = out / f"{lab.name}_corners.csv", out / f"{lab.name}_corners.md"
    with csv_path.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=CONVERTER_COLUMNS if converter else COLUMNS)
        w.writeheader()
        w.writerows(rows)
    md_path.write_text((converter_markdown if converter else markdown)(lab, rows, seconds, jobs))
    print(md_path.read_text())
    problems = check_rows(read_csv(csv_path), measured_columns(lab))
    for p in problems:
        print(f"corners {lab.name}: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
