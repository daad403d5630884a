"""`python -m mcml.reports.lab1`: reports/lab1.md from a run, never typed.

It grades the lab 1 reference (the grader's own run: swing, delay, power at each grade
condition, and the wall time of one grade), measures the input capacitance of one MCML
stage (AC bench of the Liberty views, mcml/views/liberty.py) and sets beside it the kit's
sg13g2_buf_1, compared like for like: the kit cell extracted from the kit's GDS by the same
extractor as ours (Magic R+C, mcml/harness/pex.py), simulated at the same load (one MCML
input, C_in) and the same input transition (the 20-80 % time of the edge our DUT receives
from its driver stage, the Liberty's own slew thresholds). Its Liberty value at that slew
and load, and its schematic netlist in the same bench, are shown beside for reference.
Area from the kit's LEF; internal energy and leakage from its Liberty. The CMOS buffer's
power at toggle rate f is leakage + f (E_rise + E_fall + C_load VDD^2); the MCML buffer
draws VDD I_dd whatever f is, so above f* = (P_MCML - P_leak) / E_cycle the MCML one draws
less. A plot of both against f goes to build/reports/lab1_power.png.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .. import kit, labs
from .. import bench
from ..harness import spice
from ..harness.pex import extract
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.lef import read_lef
from ..harness.netlist import read_subckt_ports

REPORTS = Path(__file__).resolve().parents[2] / "reports"
KIT_CELL = "sg13g2_buf_1"
KIT_LEF = ("lef", "sg13g2_stdcell.lef")
KIT_GDS = ("gds", "sg13g2_stdcell.gds")
KIT_SPICE = ("spice", "sg13g2_stdcell.spice")
SLEW_LO, SLEW_HI = 0.2, 0.8     # the kit Liberty's slew thresholds (slew_*_threshold_pct)
# The kit's Liberty at the same process, supply and temperature as a grade condition
# (the kit characterises typ at 25 C, not 27 C); other conditions have no kit Liberty.
KIT_LIBERTY = {("typical", 27): "sg13g2_stdcell_typ_1p20V_25C.lib",
               ("slow", 125): "sg13g2_stdcell_slow_1p08V_125C.lib"}


# --- the kit's Liberty ---------------------------------------------------------------------

def _group(text: str, head: str) -> str:
    """The body of the first `head {` group in text, braces balanced."""
    i = text.index(head)
    i = text.index("{", i) + 1
    depth, j = 1, i
    while depth:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        j += 1
    return text[i:j - 1]


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def _table(body: str, name: str) -> RegularGridInterpolator:
    t = _group(body, f"{name} (")
    i1 = _nums(re.search(r'index_1 \("([^"]*)"\)', t).group(1))
    i2 = _nums(re.search(r'index_2 \("([^"]*)"\)', t).group(1))
    rows = [_nums(r) for r in re.findall(r'"([^"]*)"', t.split("values", 1)[1])]
    return RegularGridInterpolator((i1, i2), np.array(rows), bounds_error=False, fill_value=None)


def kit_buffer(lib_file: str, load_pf: float, slew_ns: float | None = None) -> dict:
    """sg13g2_buf_1 from the kit's Liberty at load_pf on X: delay (mean of rise and fall),
    energy per output rise + fall (Liberty internal energy, library units pJ), leakage (pW).
    The input transition is slew_ns, or without it the buffer's own output transition at
    that load (a chain of equal buffers); held at the table's smallest index below it."""
    text = kit.stdcell("lib", lib_file).read_text()
    cell = _group(text, f"cell ({KIT_CELL})")
    pin = _group(cell, "pin (X)")
    timing, power = _group(pin, "timing ()"), _group(pin, "internal_power ()")
    rise, fall = _table(timing, "cell_rise"), _table(timing, "cell_fall")
    tr, tf = _table(timing, "rise_transition"), _table(timing, "fall_transition")
    smallest = float(rise.grid[0][0])
    slew = smallest
    for _ in range(20 if slew_ns is None else 0):   # fixed point: input slew = own output slew
        new = max(smallest, float((tr([slew, load_pf])[0] + tf([slew, load_pf])[0]) / 2))
        if abs(new - slew) < 1e-6:
            break
        slew = new
    if slew_ns is not None:
        slew = max(smallest, slew_ns)
    at = [slew, load_pf]
    e_int = float(_table(power, "rise_power")(at)[0] + _table(power, "fall_power")(at)[0])
    vdd = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1))
    return {"lib": lib_file, "slew_ns": slew, "slew_clamped": slew == smallest,
            "tpd_ns": float((rise(at)[0] + fall(at)[0]) / 2),
            "e_internal_pj": e_int, "leakage_pw": float(re.search(
                r"cell_leakage_power\s*:\s*([\d.eE+-]+)", cell).group(1)), "vdd": vdd,
            "cin_pf": float(re.search(r"capacitance\s*:\s*([\d.eE+-]+)",
                                      _group(cell, "pin (A)")).group(1))}


def kit_deck(netlist: Path, corner, temp: float, slew_s: float, load_f: float) -> str:
    """sg13g2_buf_1 from `netlist`: a rail-to-rail input ramp whose 20-80 % time is slew_s,
    X loaded by load_f; t_PD at 50 % (mean of rise and fall) and the output 20-80 % times."""
    vdd = corner.vdd
    ports = read_subckt_ports(Path(netlist), KIT_CELL)
    nets = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "0"}
    ramp = slew_s / (SLEW_HI - SLEW_LO)
    t1, t2, stop = 0.5e-9, 1.5e-9, 2.5e-9
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    return "\n".join([
        f"* {KIT_CELL} at {corner.name} {temp} C, input 20-80 % {slew_s * 1e12:.1f} ps, "
        f"load {load_f * 1e15:.2f} fF", spice.model_lines(corner).rstrip(),
        f".include {Path(netlist).resolve()}", f".temp {temp}",
        ".option rshunt=1e12   ; Magic leaves resistor bodies on C only",
        f"Vdd vdd 0 {vdd}",
        f"Va a 0 PWL(0 0 {t1} 0 {t1 + ramp} {vdd} {t2} {vdd} {t2 + ramp} 0)",
        f"Xbuf {' '.join(nets[p] for p in ports)} {KIT_CELL}", f"Cload x 0 {load_f}",
        f".tran 0.5p {stop}", ".control", "run",
        f"meas tran tr trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1",
        f"meas tran tf trig v(a) val={vdd / 2} fall=1 targ v(x) val={vdd / 2} fall=1",
        f"meas tran sr trig v(x) val={lo} rise=1 targ v(x) val={hi} rise=1",
        f"meas tran sf trig v(x) val={hi} fall=1 targ v(x) val={lo} fall=1",
        "let tpd = (tr + tf) / 2", "let slew_out = (sr + sf) / 2", "print tpd slew_out",
        ".endc", ".end"]) + "\n"


def dut_input_slews(lab: labs.Lab, netlist: Path, conds: list[tuple[str, float]],
                    run_dir: Path) -> dict:
    """20-80 % time (s) of the edge the DUT's A_P receives in the grader's delay bench
    (from an identical driver stage), mean of its rise and fall, at each condition."""
    ds = lab.datasheet
    jobs = []
    for c, t in conds:
        corner = CORNERS[c]
        hi, lo = corner.vdd, corner.vdd - ds["targets"]["swing"]
        a, b = lo + SLEW_LO * (hi - lo), lo + SLEW_HI * (hi - lo)
        deck = bench.delay_deck(ds, netlist, corner, t).replace("print tpd_lh", "\n".join([
            f"meas tran sin_r trig v(inp) val={a} rise=1 td={bench.T_RISE} "
            f"targ v(inp) val={b} rise=1 td={bench.T_RISE}",
            f"meas tran sin_f trig v(inp) val={b} fall=1 td={bench.T_FALL} "
            f"targ v(inp) val={a} fall=1 td={bench.T_FALL}",
            "let slew_in = (sin_r + sin_f) / 2", "print slew_in", "print tpd_lh"]), 1)
        jobs.append((deck, run_dir / f"{c}_{t}", f"slew_{c}_{t}"))
    out = {}
    for (c, t), res in zip(conds, spice.run_many(jobs)):
        if not res.ok or "slew_in" not in res.measures:
            raise RuntimeError(f"input slew run {c} {t} C failed: {res.reason}")
        out[(c, t)] = res.measures["slew_in"]
    return out


def kit_benched(points: list[tuple[str, float, float, float]], run_dir: Path) -> dict:
    """(corner, temp, slew, load) -> {'extracted': (tpd, slew_out), 'schematic': ...} for
    sg13g2_buf_1 extracted from the kit's GDS by our Magic flow, and its kit netlist."""
    pex = extract(kit.stdcell(*KIT_GDS), KIT_CELL, run_dir / "pex")
    netlists = {"extracted": pex.netlist, "schematic": kit.stdcell(*KIT_SPICE)}
    jobs, keys = [], []
    for c, t, slew, load in points:
        for kind, netlist in netlists.items():
            jobs.append((kit_deck(netlist, CORNERS[c], t, slew, load), run_dir / f"{kind}_{c}_{t}",
                         f"{KIT_CELL}_{kind}"))
            keys.append(((c, t), kind))
    out: dict = {}
    for (cond, kind), res in zip(keys, spice.run_many(jobs)):
        if not res.ok or "tpd" not in res.measures:
            raise RuntimeError(f"{KIT_CELL} {kind} bench {cond} failed: {res.reason}")
        out.setdefault(cond, {})[kind] = (res.measures["tpd"], res.measures["slew_out"])
    return out


# --- our cell ------------------------------------------------------------------------------

def input_caps(lab: labs.Lab, netlist: Path, conds: list[tuple[str, float]], run_dir: Path) -> dict:
    """Input capacitance (F) of one stage's first input pin at each condition, the larger
    of its two logic states, from the Liberty views' AC bench."""
    from ..views.liberty import ac_deck
    ds = lab.datasheet
    ports = read_subckt_ports(netlist, lab.cell)
    pin = ds["pins"]["inputs"][0].lower()
    jobs = [(ac_deck(ds, netlist, ports, CORNERS[c], t), run_dir / f"{c}_{t}", f"cin_{c}_{t}")
            for c, t in conds]
    caps = {}
    for (c, t), res in zip(conds, spice.run_many(jobs)):
        m = res.measures
        if not res.ok or f"cap_1_{pin}" not in m:
            raise RuntimeError(f"input capacitance run {c} {t} C failed: {res.reason}")
        caps[(c, t)] = max(m[f"cap_1_{pin}"], m[f"cap_0_{pin}"])
    return caps


def area_um2(gds: Path, cell: str) -> tuple[float, float]:
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    box = db.Region(layout.cell(cell).begin_shapes_rec(
        layout.layer(*kit.layer("prBoundary.boundary")))).bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def crossover_hz(p_mcml_w: float, k: dict, c_load_f: float) -> tuple[float, float]:
    """(f*, energy per cycle J) of the CMOS buffer driving c_load_f."""
    e_cycle = k["e_internal_pj"] * 1e-12 + c_load_f * k["vdd"] ** 2
    return (p_mcml_w - k["leakage_pw"] * 1e-12) / e_cycle, e_cycle


def plot(points: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(6, 11, 200)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for p, style in zip(points, ("-", "--")):
        label = f"{p['corner']} {p['temp']} C"
        ax.loglog(f, np.full_like(f, p["p_mcml"] * 1e6), "C0" + style, label=f"MCML buffer, {label}")
        ax.loglog(f, (p["kit"]["leakage_pw"] * 1e-12 + f * p["e_cycle"]) * 1e6, "C1" + style,
                  label=f"sg13g2_buf_1, {label}")
        ax.axvline(p["f_star"], color="grey", ls=style, lw=0.8)
    ax.set_xlabel("toggle rate f (Hz): one rising and one falling output edge per cycle")
    ax.set_ylabel("power (uW)")
    ax.set_title("MCML buffer (static) vs CMOS sg13g2_buf_1 at the same load")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=120)
    plt.close(fig)


def report(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mcml.reports.lab1", description=__doc__)
    parser.add_argument("--out", type=Path, default=REPORTS / "lab1.md")
    args = parser.parse_args(argv)
    from ..grader.engine import build_reference_gds, grade
    lab = labs.load_lab("lab1")
    ds = lab.datasheet
    gds = build_reference_gds(lab)
    t0 = time.monotonic()
    verdict = grade("lab1", gds)
    grade_s = time.monotonic() - t0
    if not verdict.passed:
        print(verdict.table(), file=sys.stderr)
        print("lab1 report: the reference does not pass its grade; no report", file=sys.stderr)
        return 1
    rows = verdict.level("delay").evidence["rows"]
    netlist = Path(verdict.level("extraction").evidence["netlist"])
    conds = [(r["corner"], r["temp"]) for r in rows]
    caps = input_caps(lab, netlist, conds, BUILD / "reports" / "lab1" / "cin")
    w, h = area_um2(gds, lab.cell)
    kit_lef = read_lef(kit.stdcell(*KIT_LEF))[KIT_CELL]
    kw, kh = kit_lef.size
    limits = ds["targets"]["max_tpd"]

    L = [f"# Lab 1: {lab.cell} measured, beside the kit's {KIT_CELL}", "",
         "Generated by `.venv/bin/python -m mcml.reports.lab1` from a grader run "
         f"(commit the output, never edit it). Plot: build/reports/lab1_power.png.", "",
         "## One grade", "",
         f"`mcml-grade lab1` on the reference took {grade_s:.0f} s wall time on "
         f"{len(__import__('os').sched_getaffinity(0))} cores "
         "(template, DRC, LVS, extraction, 6 logic and 6 delay simulations in parallel, and "
         "the reference's own delay yardstick, cached under build/grade/ once per source "
         "version: a first grade after a source change runs 6 more simulations).", "",
         "| level | verdict | detail |", "|---|---|---|"]
    L += [f"| {l.name} | {l.status} | {l.detail} |" for l in verdict.levels]
    L += ["", "## At each grade condition (Magic R+C extraction, fan-out of one)", "",
          f"Area: {w:.2f} x {h:.2f} um = {w * h:.2f} um2 (prBoundary). Power = VDD x the DUT's "
          "supply current, all of it static (the tail current). C_in: input capacitance of "
          f"one MCML stage at {ds['pins']['inputs'][0]} (AC, larger of the two logic states): "
          "the load each of our outputs sees.", "",
          "| corner | T (C) | swing (V) | tpd (ps) | max_tpd (ps) | I_SS (uA) | power (uW) | C_in (fF) |",
          "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['corner']} | {r['temp']} | {r['swing']:.3f} | {r['tpd']*1e12:.1f} | "
                 f"{limits[r['corner']]*1e12:.0f} | {r['i_ss']*1e6:.1f} | {r['power']*1e6:.1f} | "
                 f"{caps[(r['corner'], r['temp'])]*1e15:.2f} |")
    L += ["", f"## Beside {KIT_CELL}", "",
          f"Area from the kit's LEF: {kw:.2f} x {kh:.2f} um = {kw * kh:.2f} um2 "
          f"({w * h / (kw * kh):.1f}x smaller for the kit's single-ended buffer; ours is "
          "differential and carries its own taps and bias tracks).",
          "",
          "Delay, like for like: the kit cell extracted from the kit's GDS by the same Magic "
          "R+C flow as ours, in a bench at the same supply and models, its X loaded by our "
          "C_in, its A driven by a rail-to-rail ramp with the same 20-80 % time as the edge "
          "our DUT receives from its driver stage in the grader's bench (the Liberty's own "
          "slew thresholds). Beside it, for reference: the kit's schematic netlist in the "
          "same bench (no layout parasitics) and the kit's Liberty (bilinear in the NLDM table "
          "at that slew and load), which behaves like the schematic. Only the two conditions "
          "with a kit Liberty at that process and supply are compared (the kit characterises "
          "typ at 25 C, slow at 125 C; the benches run at the grade temperature). Energy per "
          "cycle = Liberty rise + fall internal energy + C_in VDD^2; the input pin's own charge "
          "belongs to the driver and is left out.", "",
          "| condition | load (fF) | slew in (ps) | tpd ours (ps) | tpd kit extracted (ps) | "
          "tpd kit schematic (ps) | tpd kit Liberty (ps) | kit Liberty | "
          "E/cycle kit (fJ) | leakage kit (nW) | P ours (uW) | f* (MHz) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    compared = [r for r in rows if (r["corner"], r["temp"]) in KIT_LIBERTY]
    cmp_conds = [(r["corner"], r["temp"]) for r in compared]
    slews = dut_input_slews(lab, netlist, cmp_conds, BUILD / "reports" / "lab1" / "slew")
    benched = kit_benched([(c, t, slews[(c, t)], caps[(c, t)]) for c, t in cmp_conds],
                          BUILD / "reports" / "lab1" / "kit")
    points = []
    for r in compared:
        cond = (r["corner"], r["temp"])
        lib = KIT_LIBERTY[cond]
        c = caps[cond]
        k = kit_buffer(lib, c * 1e12, slews[cond] * 1e9)
        f_star, e_cycle = crossover_hz(r["power"], k, c)
        points.append({"corner": r["corner"], "temp": r["temp"], "p_mcml": r["power"], "kit": k,
                       "e_cycle": e_cycle, "f_star": f_star})
        ext, sch = benched[cond]["extracted"][0], benched[cond]["schematic"][0]
        L.append(f"| {r['corner']} {r['temp']} C | {c*1e15:.2f} | {slews[cond]*1e12:.1f} | "
                 f"{r['tpd']*1e12:.1f} | {ext*1e12:.1f} | {sch*1e12:.1f} | "
                 f"{k['tpd_ns']*1e3:.1f}{' (slew held)' if k['slew_clamped'] else ''} | {lib} | "
                 f"{e_cycle*1e15:.2f} | {k['leakage_pw']*1e-3:.3f} | "
                 f"{r['power']*1e6:.1f} | {f_star/1e6:.0f} |")
    L += ["", "f*: the toggle rate (one rising and one falling output edge per cycle) above which "
          "the MCML buffer draws less power than sg13g2_buf_1 at the same load: f* = "
          "(P_MCML - P_leak,CMOS) / E_cycle,CMOS. "
          + " ".join(f"At {p['corner']} {p['temp']} C that is {p['f_star']/1e9:.2f} GHz, a period "
                     f"of {1e12/p['f_star']:.0f} ps." for p in points),
          "Static CMOS at such rates is an idealisation: its NLDM energy is per edge, and above "
          "about 1 / (2 tpd) an edge no longer completes; the MCML buffer's own limit is set by "
          "its delay and swing, reported above.", ""]
    plot(points, BUILD / "reports" / "lab1_power.png")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(L))
    print(args.out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(report())
