"""The I_SS sweep: each point a cell built by the stage generator, extracted by Magic, simulated.

Every point is one buffer drawn by mcml/stage (the generator every row cell uses): 'rppd'
and 'rhigh' loads, and 'pmos' (triode sg13_lv_pmos loads sized by eqs. 3-4, always beside
the NMOS half so no point's load is trimmed, VBP from the bench's replica loop). Swing and
noise margin are held at every point (mcml/sizing.py sizes from the targets). Each cell
passes LVS against the netlist of what was meant to be drawn and extracts with all eight
ports before it is simulated: a broken point is reported, never fitted.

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
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import bench, sizing, stage
from ..cells import new_layout
from ..harness import spice
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.lvs import run_lvs
from ..harness.netlist import read_subckt_ports
from ..harness.pex import extract

# ngspice's OpenMP threads spin while waiting: two ngspice on two cores ran 40x slower
# (42 s instead of 1 s a deck) until they were told to sleep instead
os.environ.setdefault("OMP_WAIT_POLICY", "passive")

SWING, NM = 0.35, 0.10          # held at every point (lab 1 and lab 2 targets)
SWING_TOL = 0.15                # a point whose swing is further off is not fitted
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
    device: str = ""


def _name(load: str, i_ss: float) -> str:
    return f"study_{load}_{i_ss * 1e6:.4g}u".replace(".", "p")


class PointBroken(RuntimeError):
    """A sweep cell that does not match its own netlist: it must not feed the fit."""


def build_point(load: str, i_ss: float, out: Path, cdl_of=None) -> Point:
    """Build one sweep cell with the stage generator (mcml/stage: rppd, rhigh or triode
    PMOS loads, sized by eqs. 1, 3-4, 14), check it by LVS against the netlist of what
    was meant to be drawn (cdl_of: another netlist function, for tests), extract it (devices and C, no wire R) and describe its bench."""
    name = _name(load, i_ss)
    d = out / name
    d.mkdir(parents=True, exist_ok=True)
    # R_D at typical 27 C (where the points are simulated); PMOS loads beside the NMOS half
    # at every I_SS, so the load is scaled by eqs. 3-4 alone, never trimmed to fit
    sz = stage.size_stage_drawn(i_ss, SWING, NM, load, graded=None, pmos_over=False)
    layout = new_layout()
    stage.draw_buffer(layout, layout.create_cell(name), sz, pin_access=False)   # never placed
    gds, cdl = d / f"{name}.gds", d / f"{name}.cdl"
    layout.write(str(gds))
    cdl.write_text((cdl_of or stage.buffer_cdl)(name, sz))
    lvs = run_lvs(gds, cdl, name, d / "lvs")
    if not lvs.match:
        raise PointBroken(f"LVS mismatch: {lvs.summary()}")
    netlist = extract(gds, name, d / "pex", resistance=False).netlist
    ports = read_subckt_ports(netlist, name)
    missing = {"A_P", "A_N", "Z_P", "Z_N", "VBN", "VBP", "VDD", "VSS"} - set(ports)
    if missing:
        raise PointBroken(f"extracted netlist lacks ports {sorted(missing)}")
    bias = {"vbp": "none"}
    if load == "pmos":
        lw, ll, lng = sz["load"]
        pw, pl, png = sz["pair"]
        bias = {"vbp": "replica", "replica": {"w": lw, "l": ll, "ng": lng},
                "replica_pair": {"w": pw, "l": pl, "ng": png}}
    ds = {"kind": "combinational", "cell": name,
          "pins": {"inputs": ["A_P", "A_N"], "outputs": ["Z_P", "Z_N"]},
          "targets": {"i_ss": i_ss, "swing": SWING, "nm": NM},
          "bench": {"mirror": {"w": round(sz["tail"][0] * sz["halves"], 3),
                               "l": sizing.CHOICES.l_tail, "ng": 2 * sz["halves"]}, **bias}}
    dev = (f"W={sz['load'][0]:g}u ng={sz['load'][2]}" if load == "pmos"
           else f"w={sz['res'][1]:g}u l={sz['res'][2]:g}u")
    return Point(load, i_ss, name, netlist, ports, ds, dev)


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
    rows = [{"load": a[0], "scenario": "build", "i_ss_target": a[1], "device": "", "ok": False,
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
        ok, err = r.ok and "tpd" in m, r.reason
        if ok and (m.get("swing") is None or abs(m["swing"] / SWING - 1) > SWING_TOL):
            # e.g. a long rppd strip whose body C does not settle within the bench's half
            # period: its t_PD is not the delay at the swing the model assumes
            ok, err = False, f"swing {m.get('swing')} V not within {SWING_TOL:.0%} of {SWING} V"
        rows.append({"load": p.load, "scenario": sc, "i_ss_target": p.i_ss, "device": p.device,
                     "ok": ok, "error": err,
                     **{k: m.get(k) for k in ("tpd", "tpd_lh", "tpd_hl", "swing", "i_ss", "power")}})
    return rows
