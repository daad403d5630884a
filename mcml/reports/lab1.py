"""`python -m mcml.reports.lab1`: reports/lab1.md from a run, never typed.

It grades the lab 1 reference (the grader's own run: swing, delay, power at each grade
condition, and the wall time of one grade), measures the input capacitance of one MCML
stage (AC bench of the Liberty views, mcml/views/liberty.py) and sets beside it the kit's
sg13g2_buf_1: area from the kit's LEF; delay, internal energy and leakage from the kit's
Liberty, looked up at the load our buffer sees (one MCML input). The CMOS buffer's power
at toggle rate f is leakage + f (E_rise + E_fall + C_load VDD^2); the MCML buffer draws
VDD I_dd whatever f is, so above f* = (P_MCML - P_leak) / E_cycle the MCML one draws less.
A plot of both against f goes to build/reports/lab1_power.png.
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
from ..harness import spice
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.lef import read_lef
from ..harness.netlist import read_subckt_ports

REPORTS = Path(__file__).resolve().parents[2] / "reports"
KIT_CELL = "sg13g2_buf_1"
KIT_LEF = ("lef", "sg13g2_stdcell.lef")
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


def kit_buffer(lib_file: str, load_pf: float) -> dict:
    """sg13g2_buf_1 from the kit's Liberty at load_pf on X: delay (mean of rise and fall),
    energy per output rise + fall (Liberty internal energy, library units pJ), leakage (pW).
    The input transition is the buffer's own output transition at that load (a chain of
    equal buffers), held at the table's smallest index where it falls below it."""
    text = kit.stdcell("lib", lib_file).read_text()
    cell = _group(text, f"cell ({KIT_CELL})")
    pin = _group(cell, "pin (X)")
    timing, power = _group(pin, "timing ()"), _group(pin, "internal_power ()")
    rise, fall = _table(timing, "cell_rise"), _table(timing, "cell_fall")
    tr, tf = _table(timing, "rise_transition"), _table(timing, "fall_transition")
    smallest = float(rise.grid[0][0])
    slew = smallest
    for _ in range(20):   # fixed point: input slew = own output slew
        new = max(smallest, float((tr([slew, load_pf])[0] + tf([slew, load_pf])[0]) / 2))
        if abs(new - slew) < 1e-6:
            break
        slew = new
    at = [slew, load_pf]
    e_int = float(_table(power, "rise_power")(at)[0] + _table(power, "fall_power")(at)[0])
    vdd = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1))
    return {"lib": lib_file, "slew_ns": slew, "slew_clamped": slew == smallest,
            "tpd_ns": float((rise(at)[0] + fall(at)[0]) / 2),
            "e_internal_pj": e_int, "leakage_pw": float(re.search(
                r"cell_leakage_power\s*:\s*([\d.eE+-]+)", cell).group(1)), "vdd": vdd,
            "cin_pf": float(re.search(r"capacitance\s*:\s*([\d.eE+-]+)",
                                      _group(cell, "pin (A)")).group(1))}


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
          "Kit delay, internal energy and leakage from its Liberty at the same process and supply, "
          "looked up (bilinear in the NLDM table) at load = our C_in. Input transition = the "
          "kit buffer's own output transition at that load (a chain of equal buffers), held at "
          "the table's smallest index when below it. Energy per cycle = Liberty rise + fall "
          "internal energy + C_in VDD^2; the input pin's own charge belongs to the driver and is "
          "left out. Only the two conditions with a kit Liberty at that PVT are compared (the kit "
          "characterises typ at 25 C, slow at 125 C).", "",
          "| condition | kit Liberty | load (fF) | slew in (ps) | tpd kit (ps) | tpd ours (ps) | "
          "E/cycle kit (fJ) | leakage kit (nW) | P ours (uW) | f* (MHz) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    points = []
    for r in rows:
        lib = KIT_LIBERTY.get((r["corner"], r["temp"]))
        if not lib:
            continue
        c = caps[(r["corner"], r["temp"])]
        k = kit_buffer(lib, c * 1e12)
        f_star, e_cycle = crossover_hz(r["power"], k, c)
        points.append({"corner": r["corner"], "temp": r["temp"], "p_mcml": r["power"], "kit": k,
                       "e_cycle": e_cycle, "f_star": f_star})
        L.append(f"| {r['corner']} {r['temp']} C | {lib} | {c*1e15:.2f} | {k['slew_ns']*1e3:.1f}"
                 f"{' (held)' if k['slew_clamped'] else ''} | {k['tpd_ns']*1e3:.1f} | "
                 f"{r['tpd']*1e12:.1f} | {e_cycle*1e15:.2f} | {k['leakage_pw']*1e-3:.3f} | "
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
