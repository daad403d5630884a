"""Checks of the series-gated cells beside the grader's levels: headroom and landings.

  function(cell)  truth table after Magic extraction (mcml.bench.logic_deck)
  headroom(...)   DC operating point of the schematic CDL at MCML input levels: V_DS,
                  V_DSsat (PSP103's vdss), V_GS, V_th and I_D of every NMOS per input vector
  python -m mcml.stage.series_checks function <cell>...
  python -m mcml.stage.series_checks headroom      -> reports/headroom.md
Bench devices (VBN mirror, VBP replica) come from the cell's StageSizes: nothing retyped.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

import yaml

from ..bench import _bias, _pairs, logic_deck
from ..cells import build_cell, entry, load_cell, new_layout
from ..logic import truth
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.netlist import cdl_to_xdevices, read_subckt_ports
from ..harness.pex import extract
from ..harness.spice import model_lines, run_deck

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
OUT = BUILD / "series"
VARS = ("vds", "vdss", "vgs", "vth", "ids")
MIN_DIFF = 0.20        # |V(Z_P) - V(Z_N)| a vector must reach to count as a clean 0 or 1


def datasheet(name: str) -> dict:
    return load_cell(name).datasheet


def build_gds(name: str, out: Path) -> Path:
    return build_cell(entry(name), out.parent) if out.stem == name else _build_as(name, out)


def _build_as(name: str, out: Path) -> Path:
    layout = new_layout()
    load_cell(name).build(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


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


# Device roles by CDL name (the hand-written CDLs' comments say which is which).
ROLES = {"mcml_and2_pmos_1": {"lower": "B", "tail": ["MN5", "MN6"], "low": ["MN1", "MN2"],
                              "up": ["MN3", "MN4"]},
         "mcml_mux2_pmos_1": {"lower": "S", "tail": ["MN7", "MN8"], "low": ["MN1", "MN2"],
                              "up": ["MN3", "MN4", "MN5", "MN6"]},
         "mcml_xor2_pmos_1": {"lower": "B", "tail": ["MN7", "MN8"], "low": ["MN1", "MN2"],
                              "up": ["MN3", "MN4", "MN5", "MN6"]}}
SHIFTS = (0.0, 0.1, 0.2)
DECISION = "## Decision"


def _on(devs: dict, names: list[str]) -> str:
    """The conducting device of a group (largest I_D)."""
    return max(names, key=lambda d: devs[d]["ids"])


def headroom_report(corner: str = "slow", temp: float = -40) -> str:
    c = CORNERS[corner]
    lines = ["# Headroom of the two-level series-gated cells",
             "",
             f"Generated by `.venv/bin/python -m mcml.stage.series_checks headroom` "
             f"(mcml/stage/series_checks.py). Schematic CDL of each cell, DC operating point "
             f"at the {corner} corner ({c.mos_lib_section}, VDD {c.vdd} V) and {temp:g} C; "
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
                  "| shift V | vector | tail V_DS | tail V_DS-V_DSsat | lower V_DS | "
                  "lower V_DS-V_DSsat | lower V_GS-V_th | upper V_DS | upper V_DS-V_DSsat | "
                  "I_D tail uA | V(Z_P)-V(Z_N) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for shift in SHIFTS:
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
                    f"| {shift:.1f} | {vs} | {t['vds']:.3f} | {t['vds'] - t['vdss']:+.3f} | "
                    f"{lo['vds']:.3f} | {lo['vds'] - lo['vdss']:+.3f} | "
                    f"{lo['vgs'] - lo['vth']:+.3f} | {up_cols[0]} | {up_cols[1]} | "
                    f"{itail * 1e6:.1f} | {vdiff:+.3f} |")
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mcml.stage.series_checks")
    ap.add_argument("what", choices=("function", "headroom"))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if a.what == "headroom":
        report = ROOT / "reports" / "headroom.md"
        # the decision below the tables is written by hand from them: keep it
        kept = report.read_text().partition(DECISION)[1:] if report.is_file() else ("", "")
        report.write_text(headroom_report() + "".join(kept))
        print(ROOT / "reports" / "headroom.md")
        return 0
    bad = 0
    for name in a.cells:
        gds = build_gds(name, OUT / name / f"{name}.gds")
        ok, rows = function(name, gds)
        print(name, "function after extraction, typical 27 C:", "pass" if ok else "FAIL")
        for r in rows:
            print("   ", r)
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
