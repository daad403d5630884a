"""`python -m mcml.reports.lab3_flip_flop [--parts P,..] [--conditions C_T,..] [--measured J ..]`:
reports/lab3_flip_flop.md, the extracted flip-flop mcml_dff_pmos_1 measured by the
grader's own sequential functions (mcml/grader/sequential.py: the clocked sequence against
the Verilog model, swing, clock-to-Q, setup and hold by bisection, the highest clock at
which it divides by two) at the named conditions, the wiring capacitance of its nets
(mcml/stage/series_checks.py net_caps) beside the latch's, and the kit's sg13g2_dfrbp_1 in
the same timing benches. A run at fewer conditions than the datasheet's is a measurement,
not a grade: the report says which conditions each part covers.

Parts (each saved as JSON under build/reports/lab3_flip_flop/): timing (clock-to-Q, setup,
hold), toggle (the divide-by-two clock), sequence (function and swing), kit. --measured
merges saved parts (from runs on several cores, or at other conditions) into the report
instead of simulating.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import lab3

CELL = "mcml_dff_pmos_1"
LATCH = "mcml_latch_pmos_1"
PARTS = ("timing", "toggle", "sequence", "kit")


def _conds(conditions: list[str]) -> list:
    from ..harness.corners import CORNERS
    return [(CORNERS[c], int(t)) for c, t in (x.rsplit("_", 1) for x in conditions)]


def measure(part: str, conditions: list[str], jobs: int) -> dict:
    """One part at the conditions ('typical_27', ...) on the extracted flip-flop (the
    kit's part on its spice netlist), as plain data."""
    from .. import labs
    from ..cells import build_cell, entry
    from ..grader import sequential as S
    from ..harness import spice
    from ..harness.common import BUILD
    from ..harness.pex import extract
    lab = labs.load_lab(CELL)
    ds, conds = lab.datasheet, _conds(conditions)
    work = BUILD / "reports" / "lab3_flip_flop"
    res: dict = {"conditions": ",".join(conditions)}
    t = time.time()
    if part == "kit":
        res["kit"] = S.measure_timing(lab, None, work / "kit", jobs, None, conds=conds,
                                      deck=S.kit_flop_deck)
    else:
        net = extract(build_cell(entry(CELL), work), CELL, work / "pex").netlist
        res["netlist"] = str(net)
        if part == "timing":     # the deck given: measure_timing leaves the toggle out
            res["timing"] = S.measure_timing(
                lab, net, work / "timing", jobs, None, conds=conds,
                deck=lambda c, t, test, offs: S.timing_deck(ds, net, c, t, test, offs))
        elif part == "toggle":
            res["toggle"] = S.measure_toggle(ds, net, work / "toggle", conds, lambda decks:
                                             spice.run_many(decks, workers=jobs, progress=False))
        else:
            run = S.run_sequence(lab, net, work / "seq", jobs, None, conds=conds)
            res["function"] = S.judge_function(run)[:2]
            res["swing"] = S.judge_swing(ds, run)[:3]
    res[f"{part}_s"] = time.time() - t
    out = work / f"{part}_{'_'.join(conditions)}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1, default=str))
    print(f"saved {out}")
    return res


def merge(parts: list[dict]) -> dict:
    """Saved parts as one run: timing rows with their toggle clocks, the sequence's
    verdicts (all must pass) and swing rows, the kit's rows, each part's conditions."""
    res: dict = {"timing": [], "kit": [], "swing_rows": [], "function": [], "swing": [],
                 "conditions": {}, "seconds": {}}
    toggles = {}
    for p in parts:
        for part in PARTS:
            if f"{part}_s" in p:
                res["conditions"].setdefault(part, []).append(p["conditions"])
                res["seconds"][part] = res["seconds"].get(part, 0.0) + p[f"{part}_s"]
        res["timing"] += p.get("timing", [])
        res["kit"] += p.get("kit", [])
        for cond, row in zip(p["conditions"].split(","), p.get("toggle", [])):
            toggles[cond] = row
        if "function" in p:
            res["function"].append(p["function"])
            res["swing"].append(p["swing"][:2])
            res["swing_rows"] += p["swing"][2]
    for row in res["timing"]:
        row.update(toggles.get(f"{row['corner']}_{row['temp']}", {}))
    return res


def caps_section() -> list[str]:
    from ..cells import build_cell, entry
    from ..harness.common import BUILD
    from ..stage.series_checks import net_caps
    work = BUILD / "reports" / "lab3_flip_flop" / "caps"
    caps = {n: net_caps(n, build_cell(entry(n), work / n), work / n / "pex") for n in (CELL, LATCH)}
    ff, la = caps[CELL], caps[LATCH]
    pairs = [("MQ_N (master n output, slave's left D)", ff.get("MQ_N"), la.get("Q_N")),
             ("MQ_P (master p output, slave's right D)", ff.get("MQ_P"), la.get("Q_P")),
             ("Q_P (slave n output)", ff.get("Q_P"), la.get("Q_N")),
             ("Q_N (slave p output)", ff.get("Q_N"), la.get("Q_P")),
             ("CLK_P", ff.get("CLK_P"), la.get("CLK_P")), ("CLK_N", ff.get("CLK_N"), la.get("CLK_N"))]
    f = lambda v: "-" if v is None else f"{v * 1e15:.2f}"  # noqa: E731
    out = ["## Wiring capacitance", "",
           "Magic R+C totals per net (wiring and coupling, no junctions or gates; "
           "`series_checks.net_caps`), beside the latch net in the same place (the latch's "
           "n output is Q_N, p is Q_P).", "",
           f"| net of {CELL} | fF | latch net | fF |", "|---|---|---|---|"]
    for (label, a, b), latch_net in zip(pairs, ("Q_N", "Q_P", "Q_N", "Q_P", "CLK_P", "CLK_N")):
        out.append(f"| {label} | {f(a)} | {latch_net} | {f(b)} |")
    return out


def markdown(res: dict, datasheet: dict) -> str:
    """res: merge() of saved parts."""
    from ..grader.sequential import F_TOGGLE_TOP, TOGGLE_STEPS, judge_timing, phase_of
    c = datasheet["conditions"]
    n_all = len(c["corners"]) * len(c["temperatures"])
    rows = res["timing"]
    ok, detail, _ = judge_timing(datasheet, rows)

    def covered(part: str) -> str:
        conds = ",".join(res["conditions"].get(part, [])).split(",")
        conds = [x for x in conds if x]
        return (f"{part} at **{len(conds)} of {n_all}** ({', '.join(conds) or 'none'}; "
                f"{res['seconds'].get(part, 0):.0f} s)")

    verdict = lambda vs: "pass" if vs and all(v[0] for v in vs) else "fail"  # noqa: E731
    out = [f"# Lab 3: {CELL} measured", "",
           "Generated by `python -m mcml.reports.lab3_flip_flop` from the grader's sequential "
           "measurements on the extracted flip-flop (Magic R+C): a measurement at some of the "
           "datasheet's conditions, not a grade: " + "; ".join(covered(p) for p in PARTS)
           + " (run times of each part, one simulation at a time per part, parts on two "
           f"cores). Benches: mcml/bench.py `clocked_deck`, driven and loaded by "
           f"{datasheet['bench']['stage']} held transparent (schematic), VBN matched mirror, "
           "VBP replica.", "",
           "| check | verdict | detail |", "|---|---|---|",
           f"| function | {verdict(res['function'])} | "
           + "; ".join(d for _, d in res["function"]) + " |",
           f"| swing | {verdict(res['swing'])} | " + "; ".join(d for _, d in res["swing"]) + " |",
           f"| timing against the datasheet now | {'pass' if ok else 'fail'} | {detail} |", "",
           "## Per condition", "",
           f"Sequence phases {phase_of(datasheet) * 1e9:g} ns (half the datasheet's clock). "
           "Setup and hold: bisection over the D offset, the crossing difference at the DUT's "
           "pins at the last capturing offset, the worse of D rising and falling. Toggle: D on "
           "Q_N, the highest clock at which Q changes sign before every rising edge, clear of "
           f"the noise margin, by bisection between the datasheet's clock and "
           f"{F_TOGGLE_TOP / 1e9:g} GHz in {TOGGLE_STEPS} steps. A dash: not measured there.", "",
           "| corner | T (C) | swing Q_P (V) | swing Q_N (V) | clk-to-Q (ps) | setup (ps) | "
           "hold (ps) | toggle (GHz) |", "|---|---|---|---|---|---|---|---|"]
    swing_rows = res["swing_rows"]
    sw = {(r["corner"], r["temp"], r["pin"]): r["swing"] for r in swing_rows}
    f = lambda v, d=3: "-" if v is None else f"{v:.{d}f}"  # noqa: E731
    timed = {(r["corner"], r["temp"]): r for r in rows}
    order = {(k, t): i for i, (k, t) in enumerate((k, t) for k in c["corners"]
                                                  for t in c["temperatures"])}
    keys = sorted(set((r["corner"], r["temp"]) for r in swing_rows) | set(timed),
                  key=lambda k: order.get(k, len(order)))
    for k in keys:
        r = timed.get(k, {})
        tog = r.get("f_toggle")
        out.append(f"| {k[0]} | {k[1]} | {f(sw.get((*k, 'Q_P')))} | {f(sw.get((*k, 'Q_N')))} | "
                   f"{lab3._ps(r.get('clk_q'))} | {lab3._ps(r.get('setup'))} | "
                   f"{lab3._ps(r.get('hold'))} | {'-' if tog is None else f'{tog / 1e9:.2f}'} |")
    return "\n".join(out + [""] + kit_section(res) + [""] + caps_section()) + "\n"


def kit_section(res: dict) -> list[str]:
    from ..grader.sequential import KIT_BUF, KIT_FLOP
    ours = {(r["corner"], r["temp"]): r for r in res["timing"]}
    out = [f"## {KIT_FLOP} in the same benches", "",
           f"The kit's flip-flop from its spice netlist (a schematic: not extracted, unlike "
           f"ours) in the same timing benches (`sequential.kit_flop_deck`): the same clock "
           f"and D sources and bisection, each input through one {KIT_BUF}, Q loaded by a "
           f"{KIT_BUF} driving another (fan-out of one, two deep, as ours is loaded by its "
           f"own family's stage), levels at VDD/2, reset held off.", "",
           f"| corner | T (C) | clk-to-Q ours / {KIT_FLOP} (ps) | setup (ps) | hold (ps) |",
           "|---|---|---|---|---|"]
    for k in res["kit"]:
        o = ours.get((k["corner"], k["temp"]), {})
        cell = lambda key: f"{lab3._ps(o.get(key))} / {lab3._ps(k.get(key))}"  # noqa: E731
        out.append(f"| {k['corner']} | {k['temp']} | {cell('clk_q')} | {cell('setup')} | "
                   f"{cell('hold')} |")
    return out


def main(argv=None) -> int:
    from ..cells import load_cell
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parts", default=",".join(PARTS), help=f"of {', '.join(PARTS)}")
    parser.add_argument("--conditions", default="typical_27,slow_125",
                        help="corner_temperature, comma separated")
    parser.add_argument("--measured", type=Path, nargs="+",
                        help="saved parts to merge (no simulation)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=lab3.REPORTS / "lab3_flip_flop.md")
    args = parser.parse_args(argv)
    if args.measured:
        parts = [json.loads(p.read_text()) for p in args.measured]
    else:
        parts = [measure(p, args.conditions.split(","), args.jobs) for p in args.parts.split(",")]
    args.out.write_text(markdown(merge(parts), load_cell(CELL).datasheet))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
