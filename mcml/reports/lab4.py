"""Lab 4's DCO table: a ring of four mcml_dco_stage_1 at every code, typical and slow,
-40/27/125 C, with the ideal replica loop on VBP (mcml/grader/oscillator.py).

    python -m mcml.reports.lab4 [--netlist schematic|extracted] [--jobs 3]
        -> reports/lab4.md, reports/lab4_dco.csv, build/reports/lab4_dco.png

--netlist schematic: the stage's hand CDL; extracted: the stage drawn by its cell.py and
extracted by Magic (R+C, mcml/harness/pex.py), four copies wired by ideal wires (the
abutted block with its crossed pair, mcml_dco4_1, is not drawn yet: its wires are missing
from the figures). The run's judges (oscillation, monotonic, tuning range, swing, start-up
from rest) are printed with the table; the exit status is 0 only when all pass.
"""
from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

from ..cells import build_cell, entry, load_cell
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.netlist import cdl_to_xdevices
from ..harness.spice import run_many
from ..grader import oscillator as osc

REPO = Path(__file__).resolve().parents[2]
STAGE = "mcml_dco_stage_1"
REPORT = REPO / "reports" / "lab4.md"
CSV = REPO / "reports" / "lab4_dco.csv"
PLOT = BUILD / "reports" / "lab4_dco.png"
CORNER_NAMES = ("typical", "slow")
TEMPS = (-40, 27, 125)
CODES = tuple(range(16))
MIN_RATIO = 2.0          # the issue's target: at least 2:1 over the 16 codes, every condition
MIN_SWING = 0.20         # V, single-ended peak to peak in oscillation (lab 5's converter
                         # input stage needs its pair switched: 0.2 V of its 0.35 V levels)
STARTUP = (("typical", 27, 0), ("slow", -40, 0), ("slow", 125, 15))


def ring_netlist(netlist_kind: str, out: Path) -> Path:
    """A ring of four stages (mcml.study.dco.ring_cdl) over the stage's netlist."""
    from ..study.dco import ring_cdl
    cell = load_cell(STAGE)
    out.mkdir(parents=True, exist_ok=True)
    if netlist_kind == "schematic":
        stage_text = cdl_to_xdevices(cell.cdl.read_text())
    else:
        from ..harness.pex import extract
        gds = build_cell(entry(STAGE), out / "gds")
        stage_text = extract(gds, STAGE, out / "pex").netlist.read_text()
    path = out / f"ring_{netlist_kind}.spice"
    path.write_text(stage_text + "\n" + ring_cdl(STAGE, "ring"))
    return path


def run(netlist_kind: str, jobs: int, codes=CODES, corners=CORNER_NAMES, temps=TEMPS) -> dict:
    out = BUILD / "lab4" / netlist_kind
    ring = ring_netlist(netlist_kind, out)
    ds = load_cell(STAGE).datasheet
    rep = osc.stage_replica_netlist(load_cell(STAGE).cdl, STAGE, out)
    jobs_list, keys = [], []
    for c in corners:
        for t in temps:
            for k in codes:
                tag = f"{c}_{t}_{k}"
                jobs_list.append((osc.ring_deck(ds, ring, "ring", rep, STAGE, CORNERS[c], t, k,
                                                f"{tag}.dat"), out / "runs", tag))
                keys.append(("run", c, t, k))
    for c, t, k in STARTUP:
        tag = f"startup_{c}_{t}_{k}"
        jobs_list.append((osc.ring_deck(ds, ring, "ring", rep, STAGE, CORNERS[c], t, k,
                                        f"{tag}.dat", mode="startup"), out / "runs", tag))
        keys.append(("startup", c, t, k))
    results = run_many(jobs_list, workers=jobs)
    rows, starts = [], []
    for (kind, c, t, k), (deck, rdir, tag), r in zip(keys, jobs_list, results):
        m = osc.analyse(rdir / f"{tag}.dat", 0.25 if kind == "startup" else osc.MEASURE_FRACTION) \
            if r.ok else {"f": 0.0, "swing": 0.0}
        row = {"corner": c, "temp": t, "code": k, "f": m["f"], "swing": m["swing"],
               "i_ring": abs(r.measures.get("i_dut", 0.0)), "vbp": r.measures.get("vbp_avg"),
               "ok": r.ok, "reason": r.reason}
        (starts if kind == "startup" else rows).append(row)
    return {"rows": rows, "startup": starts, "netlist": netlist_kind}


def judges(res: dict) -> list[tuple[str, bool, str, list[str]]]:
    rows = res["rows"]
    out = [("oscillates", *osc.judge_oscillates(rows)),
           ("monotonic", *osc.judge_monotonic(rows)),
           ("range", *osc.judge_range(rows, MIN_RATIO)),
           ("swing", *osc.judge_swing(rows, MIN_SWING))]
    ok, detail, bad = osc.judge_oscillates(res["startup"])
    out.append(("startup", ok and all(r["swing"] >= MIN_SWING for r in res["startup"]),
                "from rest (VDD ramped, all nodes at 0 V, no kick): " +
                ", ".join(f"{r['corner']} {r['temp']} C code {r['code']} "
                          f"{r['f'] / 1e9:.2f} GHz {r['swing']:.3f} V" for r in res["startup"]), bad))
    return out


def write_csv(res: dict, path: Path = CSV) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["netlist", "corner", "temp_C", "code", "f_GHz", "swing_V", "i_ring_uA", "vbp_V"])
        for r in res["rows"]:
            w.writerow([res["netlist"], r["corner"], r["temp"], r["code"], f"{r['f'] / 1e9:.4f}",
                        f"{r['swing']:.4f}", f"{r['i_ring'] * 1e6:.2f}",
                        "" if r["vbp"] is None else f"{r['vbp']:.4f}"])


def plot(res: dict, path: Path = PLOT) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for (c, t), rs in sorted(osc._by_condition(res["rows"]).items()):
        ax.plot([r["code"] for r in rs], [r["f"] / 1e9 for r in rs], marker="o",
                linestyle="-" if c == "typical" else "--", label=f"{c} {t} C")
    ax.set_xlabel("DAC code (D3..D0)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"4-stage ring of {STAGE} ({res['netlist']})")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


def markdown(res: dict, verdicts) -> str:
    conds = [(c, t) for c in CORNER_NAMES for t in TEMPS]
    by = {(r["corner"], r["temp"], r["code"]): r for r in res["rows"]}
    head = "| code | " + " | ".join(f"{c} {t} C" for c, t in conds) + " |"
    lines = [head, "|---|" + "---|" * len(conds)]
    for k in CODES:
        cells = []
        for c, t in conds:
            r = by.get((c, t, k))
            cells.append("-" if r is None else f"{r['f'] / 1e9:.3f} / {r['swing']:.3f}")
        lines.append(f"| {k} | " + " | ".join(cells) + " |")
    ratios = osc.tuning_ratios(res["rows"])
    lines.append("| f(15)/f(0) | " + " | ".join(f"{ratios.get((c, t), 0):.2f}" for c, t in conds) + " |")
    ver = "\n".join(f"- **{n}**: {'PASS' if ok else 'FAIL'}: {d}" + ("" if ok else f" ({'; '.join(b[:4])})")
                    for n, ok, d, b in verdicts)
    return f"""# Lab 4: the DCO table

Generated by `make lab4-table` (`python -m mcml.reports.lab4 --netlist {res['netlist']}`):
a ring of four `{STAGE}` ({'the hand CDL' if res['netlist'] == 'schematic' else 'the stage extracted by Magic, R+C, four copies joined by ideal wires'}),
one pair of wires crossed, every code at typical (mos_tt, 1.2 V) and slow (mos_ss, 1.08 V),
-40/27/125 C. VBN from the buffer's matched mirror, VBP from the ideal replica loop around
one stage on the same code (mcml/grader/oscillator.py). Each cell: frequency in GHz /
single-ended peak-to-peak swing in V of the ring's output pins, over the last
{osc.MEASURE_FRACTION:.0%} of a {osc.T_RUN * 1e9:.0f} ns run started by a 50 uA, 50 ps kick.
CSV: `reports/lab4_dco.csv`; plot: `build/reports/lab4_dco.png`.

{chr(10).join(lines)}

## Verdicts (targets of issue 11)
{ver}
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    res = run(a.netlist, a.jobs)
    verdicts = judges(res)
    write_csv(res)
    plot(res)
    REPORT.write_text(markdown(res, verdicts))
    for n, ok, d, b in verdicts:
        print(f"{n:10s} {'PASS' if ok else 'FAIL'}  {d}")
    return 0 if all(v[1] for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
