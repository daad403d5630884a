"""The I_SS sweep: each point a cell built by a lab's PCell, extracted by Magic, simulated.

Loads: 'pmos' (lab 1's PCell, triode sg13_lv_pmos, VBP from the bench's replica loop),
'rppd' and 'rhigh' (lab 2's PCell). Swing and noise margin are held at every point: the
PCells size from the targets (mcml/sizing.py). Lab 1's floorplan has a fixed finger count,
so above the current its row holds a PMOS-load point is k identical cells at I_SS/k in
parallel (the same devices as one k-times wider stage, with their own wiring). A resistor
load cannot be split that way (k resistors of k*R_D are not one of R_D), so lab 2's PCell
adds fingers instead.

Extraction is Magic's devices + C with coupling, without wire R: R extraction makes the
decks about 20x slower (sub-milliohm tap resistors) and the wire R is small beside R_D.
The resistor's own body capacitance is in the kit's rppd/rhigh model (r3_cmc, to its third
pin), not in the extracted netlist, where Magic leaves the body as a floating node.

Scenarios (000_09eb028cc732efb4.txt, section on the three scenarios):
  'cl'  resistor load driving a fixed C_L on each output (eq. 17)
  'fo1' the stage driving an identical stage (eq. 19, N = 1), the bench's fan-out of one
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import bench, labs, sizing
from ..cells import new_layout
from ..devices.geometry import snap_up
from ..harness import spice
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.netlist import read_subckt_ports
from ..harness.pex import extract

SWING, NM = 0.35, 0.10          # held at every point (lab 1 and lab 2 targets)
C_L = 5e-15                     # F, scenario (a): fixed load per output
I_MAX = 300e-6
POINTS = 12
TRAN_STEP = 2e-12               # the bench's 1 ps moved tpd by < 0.1 % and takes 2x longer
LOADS = ("pmos", "rppd", "rhigh")
OUT = BUILD / "lab2" / "study"


def i_ss_min() -> float:
    """Lowest I_SS with the pair still sized by eq. 12: below it the pair would be narrower
    than the narrowest device we draw, so it stays wider, its overdrive falls towards weak
    inversion and the gain (and so the noise margin) is no longer the one asked."""
    w1 = sizing.w_n(1e-6, SWING, NM, sizing.load_fit()["ucox_n"], sizing.CHOICES.l_n)
    return sizing.CHOICES.w_min / w1 * 1e-6


def i_ss_min_pmos() -> float:
    """I_SSmin for the minimum PMOS load: the largest triode R (narrowest W at the design
    V_SG, eqs. 3-4) sets the smallest current that still drops the swing (eq. 1)."""
    c, ch = sizing.load_fit(), sizing.CHOICES
    r_max = sizing.r_triode(ch.w_min, ch.l_p, ch.vsg, c["ucox_p"], c["vtp"], c["rdsw_p"])
    return SWING / r_max


def currents(n: int = POINTS, lo: float | None = None, hi: float = I_MAX) -> list[float]:
    lo = lo or i_ss_min()
    return [float(f"{i:.4g}") for i in np.geomspace(lo, hi, n)]


@dataclass
class Point:
    load: str
    i_ss: float
    cell: str
    netlist: Path = None
    ports: list = None
    datasheet: dict = None
    copies: int = 1


def _name(load: str, i_ss: float) -> str:
    return f"study_{load}_{i_ss * 1e6:.4g}u".replace(".", "p")


def _pmos_units(pcell, i_ss: float) -> int:
    """Fewest parallel lab-1 cells whose fingers are drawn as sized (not trimmed)."""
    for k in range(1, 65):
        s = sizing.size_stage(i_ss / k, SWING, NM)
        lay = pcell.layout_sizes(i_ss / k, SWING, NM)
        # lab 1 trims a finger its row cannot hold: a split whose fingers are not trimmed
        if abs(lay["pair"][0] - snap_up(s.w_n / 2) * 2) < 1e-6 and abs(lay["load"][0] - s.w_p) < 1e-6:
            return k
    raise ValueError(f"no lab 1 split holds the sizing at {i_ss}")


def build_point(load: str, i_ss: float, out: Path) -> Point:
    """Build, extract and describe one sweep point (its bench datasheet included)."""
    name = _name(load, i_ss)
    d = out / name
    d.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    if load == "pmos":
        lab = labs.load_lab("lab1")
        k = _pmos_units(lab.pcell_module, i_ss)
        unit = name + "_unit"
        lab.pcell_module.build(layout, unit, i_ss=i_ss / k, swing=SWING, nm=NM)
        sz = lab.pcell_module.layout_sizes(i_ss / k, SWING, NM)
        tail_w, tail_ng = sz["tail"][0] * 2 * k, 4 * k
        pw, pl, png = sz["pair"]
        lw, ll, lng = sz["load"]
        bias = {"vbp": "replica", "replica": {"w": lw * k, "l": ll, "ng": lng * k},
                "replica_pair": {"w": pw * k, "l": pl, "ng": png * k}}
        gds = d / f"{unit}.gds"
        layout.write(str(gds))
        pex = extract(gds, unit, d / "pex", resistance=False)
        netlist = d / f"{name}.spice"
        lines = [f".include {pex.netlist.resolve()}", f".subckt {name} {' '.join(pex.ports)}"]
        lines += [f"Xu{j} {' '.join(pex.ports)} {unit}" for j in range(k)]
        netlist.write_text("\n".join(lines + [".ends", ""]))
    else:
        lab = labs.load_lab("lab2")
        k = 1
        lab.pcell_module.build(layout, name, i_ss=i_ss, swing=SWING, nm=NM, load=load)
        sz = lab.pcell_module.layout_sizes(i_ss, SWING, NM, load)
        tail_w, tail_ng = sz["tail"][0] * sz["halves"], 2 * sz["halves"]
        bias = {"vbp": "none"}
        gds = d / f"{name}.gds"
        layout.write(str(gds))
        netlist = extract(gds, name, d / "pex", resistance=False).netlist
    ds = {"lab": "lab2-study", "cell": name,
          "pins": {"inputs": ["A_P", "A_N"], "outputs": ["Z_P", "Z_N"]},
          "targets": {"i_ss": i_ss, "swing": SWING, "nm": NM},
          "bench": {"mirror": {"w": round(tail_w, 3), "l": sizing.CHOICES.l_tail,
                               "ng": tail_ng}, **bias}}
    return Point(load, i_ss, name, netlist, read_subckt_ports(netlist, name), ds, k)


def deck(p: Point, scenario: str, corner: str = "typical", temp: float = 27) -> str:
    text = bench.delay_deck(p.datasheet, p.netlist, CORNERS[corner], temp)
    text = text.replace(f".tran {bench.T_STEP}", f".tran {TRAN_STEP}")
    if scenario == "cl":      # the identical load stages replaced by a fixed C_L per output
        kept = [l for l in text.splitlines() if not l.startswith(("Xld1 ", "Xld2 "))]
        at = kept.index(next(l for l in kept if l.startswith(".tran")))
        kept[at:at] = [f"Clp zp 0 {C_L}", f"Cln zn 0 {C_L}"]
        text = "\n".join(kept) + "\n"
    elif scenario != "fo1":
        raise ValueError(scenario)
    return text


def run(loads=LOADS, points: int = POINTS, out: Path = OUT, i_lo: float | None = None,
        i_hi: float = I_MAX, workers: int | None = None) -> list[dict]:
    """Every (load, I_SS, scenario) simulated; rows with tpd, swing, i_ss, power."""
    from concurrent.futures import ThreadPoolExecutor
    out.mkdir(parents=True, exist_ok=True)
    # the PMOS load starts at its own I_SSmin: below it the narrowest load cannot drop the swing
    todo = [(load, i) for load in loads for i in
            currents(points, max(i_lo or i_ss_min(), i_ss_min_pmos()) if load == "pmos" else i_lo,
                     i_hi)]
    def safe(a):    # a point whose cell does not build or extract is reported, not fatal
        try:
            return build_point(a[0], a[1], out)
        except Exception as err:
            return (a, str(err).splitlines()[0])

    with ThreadPoolExecutor(max_workers=workers or 2) as pool:   # Magic runs one core each
        pts = list(pool.map(safe, todo))
    rows = [{"load": a[0], "scenario": "build", "i_ss_target": a[1], "copies": 0, "ok": False,
             "error": err} for a, err in (p for p in pts if isinstance(p, tuple))]
    pts = [p for p in pts if not isinstance(p, tuple)]
    jobs, keys = [], []
    for p in pts:
        for sc in (("cl", "fo1") if p.load != "pmos" else ("fo1",)):
            jobs.append((deck(p, sc), out / p.cell, f"{sc}"))
            keys.append((p, sc))
    results = spice.run_many(jobs, workers=workers, progress=True)
    for (p, sc), r in zip(keys, results):
        m = r.measures
        rows.append({"load": p.load, "scenario": sc, "i_ss_target": p.i_ss, "copies": p.copies,
                     "ok": r.ok and "tpd" in m, "error": r.reason,
                     **{k: m.get(k) for k in ("tpd", "tpd_lh", "tpd_hl", "swing", "i_ss", "power")}})
    return rows
