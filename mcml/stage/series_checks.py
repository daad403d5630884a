"""Checks of the series-gated cells beside the grader's levels: headroom and landings.

  function(cell)  truth table after Magic extraction (mcml.bench.logic_deck)
  headroom(...)   DC operating point of the schematic CDL at MCML input levels: V_DS,
                  V_DSsat (PSP103's vdss), V_GS, V_th and I_D of every NMOS per input vector
  python -m mcml.stage.series_checks function <cell>...
  net_caps(cell)  extracted capacitance per net, inner nets named as in the hand CDL
  python -m mcml.stage.series_checks caps <cell>...
  sizing(...)     the grader's fan-out-of-one swing, tail current and delay of the
                  schematic AND2 with other pair widths (the levels=2 choice in sizes.py)
  python -m mcml.stage.series_checks headroom      -> reports/headroom.md
  rate(cell, ...) the grader's swing on the extracted cell at several bit times (the
                  rate a datasheet states its swing at: conditions.bit_time)
  python -m mcml.stage.series_checks rate <cell>... [--bit-times 1,1.5,2] [--jobs N]
Bench devices (VBN mirror, VBP replica) come from the cell's StageSizes: nothing retyped.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

import yaml

import re

from ..bench import _bias, _pairs, delay_deck, logic_deck
from ..cells import load_cell, write_cell
from ..logic import truth
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.netlist import cdl_to_xdevices, read_subckt_ports
from ..harness.pex import extract
from ..harness.spice import model_lines, run_deck, run_many

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
OUT = BUILD / "series"
VARS = ("vds", "vdss", "vgs", "vth", "ids")
MIN_DIFF = 0.20        # |V(Z_P) - V(Z_N)| a vector must reach to count as a clean 0 or 1


def datasheet(name: str) -> dict:
    return load_cell(name).datasheet


def expected(ds: dict, vec: dict[str, int]) -> int:
    return next(iter(truth(ds, vec).values()))


def vectors(ds: dict) -> list[dict[str, int]]:
    ins = _pairs(ds["pins"]["inputs"])
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]


def function(name: str, gds: Path, corner: str = "typical", temp: float = 27,
             out: Path | None = None) -> tuple[bool, list[str]]:
    out = Path(out or OUT / name)
    ds = datasheet(name)
    pex = extract(gds, name, out / "pex")
    vecs = vectors(ds)
    res = run_deck(logic_deck(ds, pex.netlist, CORNERS[corner], temp, vecs),
                   out / f"logic_{corner}_{temp:g}", "logic")
    if not res.ok:
        return False, [f"ngspice: {res.reason}"]
    ok, rows = True, []
    for i, vec in enumerate(vecs):
        vd, want = res.measures.get(f"vd_z_{i}"), expected(ds, vec)
        good = vd is not None and (vd > 0) == bool(want) and abs(vd) >= MIN_DIFF
        ok &= good
        rows.append(f"{vec}: V(Z_P)-V(Z_N) = {vd if vd is None else f'{vd:+.3f}'} V, "
                    f"want {want}: {'ok' if good else 'WRONG'}")
    return ok, rows


def headroom(name: str, corner: str, temp: float, lower: str, shift: float = 0.0,
             out: Path | None = None) -> list[tuple]:
    """Per input vector: (vector, {device: {var: value}}). The lower pair's input `lower`
    is applied `shift` volts below the MCML levels (an ideal level shifter)."""
    out = Path(out or OUT / name / f"headroom_{corner}_{temp:g}_{shift:g}")
    ds = datasheet(name)
    cdl = CELLS / name / f"{name}.cdl"
    c = CORNERS[corner]
    vdd, lo = c.vdd, c.vdd - ds["targets"]["swing"]
    ports = read_subckt_ports(cdl, name)
    devs = [line.split()[0] for line in cdl.read_text().splitlines() if line[:2].upper() == "MN"]
    out.mkdir(parents=True, exist_ok=True)
    schematic = out / "schematic.spice"
    schematic.write_text(cdl_to_xdevices(cdl.read_text()))
    rows = []
    for vec in vectors(ds):
        lines = [f"* headroom {name} {corner} {temp} C, {lower} shifted {shift} V",
                 model_lines(c).rstrip(), f".include {schematic}", f".temp {temp}",
                 f"Vdd vdd 0 {vdd}", *_bias(ds, vdd)]
        nets = {"VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0", "Z_P": "zp", "Z_N": "zn"}
        for n, b in vec.items():
            p, q = (vdd, lo) if b else (lo, vdd)
            s = shift if n == lower else 0.0
            lines += [f"V{n}p {n.lower()}p 0 {p - s}", f"V{n}n {n.lower()}n 0 {q - s}"]
            nets[f"{n}_P"], nets[f"{n}_N"] = f"{n.lower()}p", f"{n.lower()}n"
        lines += ["Xdut " + " ".join(nets[p] for p in ports) + f" {name}", ".control", "op"]
        for d in devs:
            for v in VARS:
                lines += [f"let {d.lower()}_{v} = @n.xdut.x{d.lower()}.nsg13_lv_nmos[{v}]",
                          f"print {d.lower()}_{v}"]
        lines += ["let vdiff = v(zp) - v(zn)", "print vdiff", ".endc", ".end"]
        tag = "".join(str(b) for b in vec.values())
        res = run_deck("\n".join(lines), out, f"v{tag}")
        if not res.ok:
            raise RuntimeError(f"{name} {vec}: {res.reason} (see {out})")
        m = res.measures
        rows.append((vec, {d: {v: m[f"{d.lower()}_{v}"] for v in VARS} for d in devs},
                     m["vdiff"]))
    return rows


def _device_nets(lines: list[str], net=lambda n: n) -> list[tuple[str, str, str]]:
    """(drain, gate, source) of every MOS line (CDL M lines, Magic's X lines)."""
    return [tuple(net(n) for n in w[1:4]) for w in (l.split() for l in lines)
            if w and w[0][0].upper() in "MX" and any(x.startswith("sg13_lv") for x in w)]


def net_caps(name: str, gds: Path, out: Path | None = None) -> dict[str, float]:
    """Total extracted capacitance (F) of every net of the cell (Magic R+C,
    mcml.harness.pex.net_totals: wiring and coupling, no device junctions or gates), the
    inner nets Magic leaves unnamed named as in the hand CDL: by the gate nets of the
    devices whose source or drain they are (S: the lower pair and the tail; X1: the lower
    device and its upper pair)."""
    from ..harness.pex import _subckt_lines, net_totals, node_nets
    pex = extract(gds, name, Path(out or OUT / name / "caps"))
    text = pex.netlist.read_text()
    nodes = node_nets(text, name)
    ex = _device_nets(_subckt_lines(text, name)[1], lambda n: nodes.get(n, n).rstrip("#"))
    cdl = _device_nets((CELLS / name / f"{name}.cdl").read_text().splitlines())

    def gates(devs, n):
        return frozenset(g for d, g, s in devs if n in (d, s))
    cdl_sig = {n: gates(cdl, n) for n in {x for d, g, s in cdl for x in (d, s)}}

    def candidates(sig: frozenset, taken: set) -> list[str]:
        """CDL nets whose gate set is sig, an unnamed gate in sig standing for any one"""
        known = {g for g in sig if not g.startswith("a_")}
        return [n for n, c in cdl_sig.items()
                if n not in taken and len(c) == len(sig) and known <= c]

    # a net named in one pass names the gates of the next (a flip-flop's two latch
    # outputs gate each other's hold devices); a signature two CDL nets share names none
    named: dict[str, str] = {}
    while True:
        ren = [tuple(named.get(x, x) for x in dev) for dev in ex]
        taken = set(named.values()) | {x for dev in ren for x in dev}
        found = {}
        for n in {x for d, g, s in ren for x in (d, s)} - set(named):
            if n.startswith("a_"):
                cand = candidates(gates(ren, n), taken)
                if len(cand) == 1:
                    found[n] = cand[0]
        twice = {v for v in found.values() if list(found.values()).count(v) > 1}
        found = {n: v for n, v in found.items() if v not in twice}
        if not found:
            break
        named.update(found)
    return {named.get(n, n): c for n, c in net_totals(text, name).items()}


# Device roles by CDL name (the hand-written CDLs' comments say which is which).
ROLES = {"mcml_and2_pmos_1": {"lower": "B", "tail": ["MN5", "MN6"], "low": ["MN1", "MN2"],
                              "up": ["MN3", "MN4"]},
         "mcml_mux2_pmos_1": {"lower": "S", "tail": ["MN7", "MN8"], "low": ["MN1", "MN2"],
                              "up": ["MN3", "MN4", "MN5", "MN6"]},
         "mcml_xor2_pmos_1": {"lower": "B", "tail": ["MN7", "MN8"], "low": ["MN1", "MN2"],
                              "up": ["MN3", "MN4", "MN5", "MN6"]}}
# the other cells of each family: the same devices by the same CDL names
SIZING_ROLES = ROLES | {n: ROLES["mcml_and2_pmos_1"] for n in
                        ("mcml_nand2_pmos_1", "mcml_or2_pmos_1", "mcml_nor2_pmos_1")} \
    | {"mcml_xnor2_pmos_1": ROLES["mcml_xor2_pmos_1"]}
SHIFTS = (0.0, 0.1, 0.2)
# (lower pair, upper pair) device sizes (W um, ng) tried in the sizing table: the buffer's
# pair (1.44 um, ng=2) on both levels, the chosen levels=2 sizes, and wider upper pairs.
SIZING_CELL = "mcml_and2_pmos_1"
SIZINGS = (((1.44, 2), (1.44, 2)), ((2.8, 4), (2.8, 4)), ((1.44, 2), (4.2, 6)),
           ((2.8, 4), (4.2, 6)), ((4.2, 6), (4.2, 6)))
DECISION = "## Decision"


def rate(name: str, bit_times_ns: list[float], jobs: int = 3) -> list[dict]:
    """Worst pin swing of the extracted cell over every arc and datasheet condition, with
    the delay bench run at each bit time (ns per input level)."""
    from ..bench import BIT_TIME
    from ..grader.function import conditions
    ds = datasheet(name)
    out = OUT / name / "rate"
    net = extract(write_cell(name, out / f"{name}.gds"), name, out / "pex").netlist
    runs = [(bt, arc, c, t) for bt in bit_times_ns for arc in _pairs(ds["pins"]["inputs"])
            for c, t in conditions(ds)]
    res = run_many([(delay_deck(ds, net, c, t, arc, stretch=bt * 1e-9 / BIT_TIME),
                     out / f"{bt:g}ns_{arc}_{c.name}_{t}", "delay") for bt, arc, c, t in runs],
                   workers=jobs, progress=False)
    rows = []
    for bt in bit_times_ns:
        got = [(arc, c, t, r.measures) for (b, arc, c, t), r in zip(runs, res) if b == bt]
        bad = [f"{arc} {c.name} {t}" for arc, c, t, m in got if "swing_p" not in m]
        if bad:
            raise RuntimeError(f"{name} at {bt:g} ns per bit: no swing at {bad}")
        pins = [(min(m["swing_p"], m["swing_n"]), max(m["swing_p"], m["swing_n"]),
                 f"{arc} {c.name} {t:g} C") for arc, c, t, m in got]
        lo, hi = min(pins), max(pins, key=lambda p: p[1])
        rows.append({"bit_time_ns": bt, "min": lo[0], "min_at": lo[2], "max": hi[1],
                     "max_at": hi[2], "tpd_max": max(m["tpd"] for *_, m in got)})
    return rows


def _on(devs: dict, names: list[str]) -> str:
    """The conducting device of a group (largest I_D)."""
    return max(names, key=lambda d: devs[d]["ids"])


def _resized(cdl: str, devs: dict[str, tuple[float, int]]) -> str:
    """The CDL with the named devices' W and ng replaced (a study netlist, not for LVS)."""
    out = []
    for line in cdl.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in devs:
            w, ng = devs[name]
            line = re.sub(r"W=\S+", f"W={w}u", re.sub(r"ng=\d+", f"ng={ng}", line))
        out.append(line)
    return "\n".join(out) + "\n"


def sizing(lower: tuple[float, int], upper: tuple[float, int], name: str = SIZING_CELL,
           jobs: int = 3) -> list[dict]:
    """The grader's delay bench (every arc, every datasheet condition) on the schematic CDL
    with the lower and upper pairs resized; bias devices as the cell's (the buffer's)."""
    from ..grader.function import conditions
    ds = datasheet(name)
    role = SIZING_ROLES[name]
    devs = {d: lower for d in role["low"]} | {d: upper for d in role["up"]}
    tag = f"{lower[0]}x{lower[1]}_{upper[0]}x{upper[1]}"
    out = OUT / name / f"sizing_{tag}"
    out.mkdir(parents=True, exist_ok=True)
    net = out / "schematic.spice"
    net.write_text(cdl_to_xdevices(_resized((CELLS / name / f"{name}.cdl").read_text(), devs)))
    runs = [(arc, c, t) for arc in _pairs(ds["pins"]["inputs"]) for c, t in conditions(ds)]
    res = run_many([(delay_deck(ds, net, c, t, arc), out / f"{arc}_{c.name}_{t}", "delay")
                    for arc, c, t in runs], workers=jobs, progress=False)
    rows = []
    for (arc, c, t), r in zip(runs, res):
        if not r.ok:
            raise RuntimeError(f"{name} {tag} {arc} {c.name} {t}: {r.reason}")
        rows.append({"arc": arc, "corner": c.name, "temp": t,
                     **{k: r.measures[k] for k in ("swing", "i_ss", "tpd")}})
    return rows


def sizing_report() -> str:
    ds = datasheet(SIZING_CELL)
    t, tol = ds["targets"], ds["tolerance"]
    lo, hi = t["swing"] * (1 - tol["swing"]), t["swing"] * (1 + tol["swing"])
    lines = [f"## Pair sizing of {SIZING_CELL} (schematic)", "",
             "The grader's fan-out-of-one bench (mcml/bench.py delay_deck) on the schematic "
             "CDL with the lower and upper pairs resized, every arc at typical and slow, "
             "-40/27/125 C; tail, loads and bias devices (VBN mirror, VBP replica) stay "
             f"the buffer's. Swing tolerance {lo:.3f} to {hi:.3f} V. "
             "`worst at` names the condition of the swing farthest from the target.", "",
             "| lower W/ng | upper W/ng | swing min V | swing max V | worst at | "
             "I_SS uA | tpd ps | in tolerance |", "|---|---|---|---|---|---|---|---|"]
    for lower, upper in SIZINGS:
        rows = sizing(lower, upper)
        sw = [r["swing"] for r in rows]
        worst = max(rows, key=lambda r: abs(r["swing"] - t["swing"]))
        ok = all(lo <= v <= hi for v in sw) and all(
            abs(r["i_ss"] - t["i_ss"]) <= tol["i_ss"] * t["i_ss"] for r in rows)
        lines.append(f"| {lower[0]} / {lower[1]} | {upper[0]} / {upper[1]} | {min(sw):.3f} | "
                     f"{max(sw):.3f} | {worst['arc']} {worst['corner']} {worst['temp']} C | "
                     f"{min(r['i_ss'] for r in rows) * 1e6:.1f} to "
                     f"{max(r['i_ss'] for r in rows) * 1e6:.1f} | "
                     f"{min(r['tpd'] for r in rows) * 1e12:.0f} to "
                     f"{max(r['tpd'] for r in rows) * 1e12:.0f} | {'yes' if ok else 'no'} |")
    return "\n".join(lines) + "\n\n"


def headroom_report(corner: str = "slow", temps: tuple = (-40, 125)) -> str:
    c = CORNERS[corner]
    lines = ["# Headroom of the two-level series-gated cells",
             "",
             f"Generated by `.venv/bin/python -m mcml.stage.series_checks headroom` "
             f"(mcml/stage/series_checks.py). Schematic CDL of each cell (its drawn sizes: "
             f"levels=2 in mcml/stage/sizes.py), DC operating point "
             f"at the {corner} corner ({c.mos_lib_section}, VDD {c.vdd} V) and "
             f"{' and '.join(f'{t:g}' for t in temps)} C (shifted inputs at {temps[0]:g} C only); "
             "VBN from the matched mirror and VBP from the replica loop of mcml/bench.py; "
             "inputs at MCML levels (high = VDD, low = VDD - 0.35 V). For the conducting "
             "device of each level: V_DS and V_DS - V_DSsat (V_DSsat = PSP103 `vdss`), "
             "with V_GS - V_th beside it; negative V_DS - V_DSsat means the device has left "
             "saturation. `shift` moves the lower pair's inputs that far below the MCML "
             "levels (an ideal level shifter). I_D(tail) is both tail halves; "
             "I_D(stack) the current reaching the outputs through the conducting path.",
             ""]
    for name, role in ROLES.items():
        lines += [f"## {name} (lower pair on {role['lower']})", "",
                  "| T C | shift V | vector | tail V_DS | tail V_DS-V_DSsat | lower V_DS | "
                  "lower V_DS-V_DSsat | lower V_GS-V_th | upper V_DS | upper V_DS-V_DSsat | "
                  "I_D tail uA | V(Z_P)-V(Z_N) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for temp, shift in [(temps[0], s) for s in SHIFTS] + [(t, 0.0) for t in temps[1:]]:
            for vec, devs, vdiff in headroom(name, corner, temp, role["lower"], shift):
                t = devs[role["tail"][0]]
                lo = devs[_on(devs, role["low"])]
                up = devs[_on(devs, role["up"])]
                # the direct slot has no upper device in the path: its upper cells stay blank
                direct = up["ids"] < 0.5 * lo["ids"]
                itail = sum(devs[d]["ids"] for d in role["tail"])
                vs = " ".join(f"{k}={v}" for k, v in vec.items())
                up_cols = ("-", "-") if direct else (f"{up['vds']:.3f}",
                                                     f"{up['vds'] - up['vdss']:+.3f}")
                lines.append(
                    f"| {temp:g} | {shift:.1f} | {vs} | {t['vds']:.3f} | {t['vds'] - t['vdss']:+.3f} | "
                    f"{lo['vds']:.3f} | {lo['vds'] - lo['vdss']:+.3f} | "
                    f"{lo['vgs'] - lo['vth']:+.3f} | {up_cols[0]} | {up_cols[1]} | "
                    f"{itail * 1e6:.1f} | {vdiff:+.3f} |")
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mcml.stage.series_checks")
    ap.add_argument("what", choices=("function", "headroom", "rate", "caps"))
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--bit-times", default="1,1.5,2", help="rate: ns per bit, comma-separated")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    if a.what == "rate":
        print("| cell | ns per bit | worst pin swing V | at | highest pin swing V | at | t_PD max ps |")
        print("|---|---|---|---|---|---|---|")
        for name in a.cells:
            for r in rate(name, [float(b) for b in a.bit_times.split(",")], a.jobs):
                print(f"| {name} | {r['bit_time_ns']:g} | {r['min']:.3f} | {r['min_at']} | "
                      f"{r['max']:.3f} | {r['max_at']} | {r['tpd_max'] * 1e12:.1f} |", flush=True)
        return 0
    if a.what == "headroom":
        report = ROOT / "reports" / "headroom.md"
        # the decision below the tables is written by hand from them: keep it
        kept = report.read_text().partition(DECISION)[1:] if report.is_file() else ("", "")
        report.write_text(headroom_report() + sizing_report() + "".join(kept))
        print(ROOT / "reports" / "headroom.md")
        return 0
    if a.what == "caps":
        for name in a.cells:
            caps = net_caps(name, write_cell(name, OUT / name / f"{name}.gds"))
            print(name, " ".join(f"{n}={c * 1e15:.2f}" for n, c in
                                 sorted(caps.items(), key=lambda kv: -kv[1])), "fF")
        return 0
    bad = 0
    for name in a.cells:
        gds = write_cell(name, OUT / name / f"{name}.gds")
        ok, rows = function(name, gds)
        print(name, "function after extraction, typical 27 C:", "pass" if ok else "FAIL")
        for r in rows:
            print("   ", r)
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
