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

Below the PMOS load's I_SSmin (the narrowest load at the design V_SG) the paper scales the
load two ways (000_09eb028cc732efb4.txt, discussion after eq. 19 and Fig. 3); so does the
sweep: 'pmos' keeps the narrowest load and the replica loop raises VBP (gate voltage),
'pmos_l' keeps the design V_SG and draws the narrowest load longer (length, eqs. 3-4).

Every point is settled before it is measured: bench.settle_residual estimates how far each
output level still was from its final value, and a point that had not settled to within
SETTLED of the swing is simulated again with every time of the bench stretched (x2, x4,
x8). A settled point whose swing still misses is a drawn R that misses R_D: reported with
its measured R = swing / I_SS, never fitted.

Scenarios (000_09eb028cc732efb4.txt, section on the three scenarios):
  'cl'  resistor load driving a fixed C_L on each output (eq. 17)
  'fo1' the stage driving an identical stage (eq. 19, N = 1), the bench's fan-out of one
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import bench, sizing, stage
from ..cells import new_layout
from ..harness import spice
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.lvs import run_lvs
from ..harness.netlist import read_subckt_ports
from ..harness.pex import extract, net_totals

# ngspice's OpenMP threads spin while waiting: two ngspice on two cores ran 40x slower
# (42 s instead of 1 s a deck) until they were told to sleep instead
os.environ.setdefault("OMP_WAIT_POLICY", "passive")

SWING, NM = 0.35, 0.10          # held at every point (lab 1 and lab 2 targets)
SWING_TOL = 0.15                # a point whose swing is further off is not fitted
C_L = 5e-15                     # F, scenario (a): fixed load per output
I_MAX = 300e-6
POINTS = 12
TRAN_STEP = 2e-12               # the bench's 1 ps moved tpd by < 0.1 % and takes 2x longer
EXTRACTION = ("Magic, devices + C with coupling C, no wire R (mcml/harness/pex.py extract("
              "resistance=False): the C-only netlist that the R+C extraction is checked "
              "against per net)")
LOADS = ("pmos", "pmos_l", "rppd", "rhigh")
PMOS_LOADS = ("pmos", "pmos_l")
SETTLED = 0.01                  # of the swing: the level may still be this far from final
STRETCHES = (1, 2, 4, 8)        # bench time scales tried until a point settles
# The bench's replica loop (bench.AMP_POLE_RC, a 1 ns pole, gain 100) rang at +-20 mV on VBP
# once the switching kicked it at the slow low-current PMOS points: here its capacitor is
# LOOP_C, so its one pole dominates the replica's own (VBP is a DC bias; the transient
# starts from the loop's operating point)
LOOP_C = 200e-12
BELOW_PMIN = 3                  # PMOS points below I_SSmin (each way of scaling the load)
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


def l_for_r(r_target: float) -> float:
    """Length (um, on the grid) of the narrowest triode load with R = r_target at the
    design V_SG (eqs. 3-4 solved for L_p): the 'pmos_l' way below I_SSmin."""
    from scipy.optimize import brentq
    c, ch = sizing.load_fit(), sizing.CHOICES
    r = lambda l: sizing.r_triode(ch.w_min, l, ch.vsg, c["ucox_p"], c["vtp"], c["rdsw_p"]) - r_target
    if r(ch.l_p) >= 0:          # the design length already gives R_D (at or above I_SSmin)
        return ch.l_p
    l = brentq(r, ch.l_p, 50 * ch.l_p)
    return round(round(l / sizing.GRID) * sizing.GRID, 3)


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
    sz = stage.size_stage_drawn(i_ss, SWING, NM, "pmos" if load in PMOS_LOADS else load,
                                graded=None, pmos_over=False)
    if load == "pmos_l":     # the narrowest load, lengthened to R_D at the design V_SG
        w, l, ng = sz.load_size
        sz = replace(sz, load_size=(w, max(l, l_for_r(sizing.r_d(i_ss, SWING))), ng))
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
    if load in PMOS_LOADS:
        lw, ll, lng = sz["load"]
        pw, pl, png = sz["pair"]
        bias = {"vbp": "replica", "replica": {"w": lw, "l": ll, "ng": lng},
                "replica_pair": {"w": pw, "l": pl, "ng": png}}
    ds = {"kind": "combinational", "cell": name,
          "pins": {"inputs": ["A_P", "A_N"], "outputs": ["Z_P", "Z_N"]},
          "targets": {"i_ss": i_ss, "swing": SWING, "nm": NM},
          "bench": {"mirror": {"w": round(sz["tail"][0] * sz["halves"], 3),
                               "l": sizing.CHOICES.l_tail, "ng": 2 * sz["halves"]}, **bias}}
    dev = (f"W={sz['load'][0]:g}u L={sz['load'][1]:g}u ng={sz['load'][2]}" if load in PMOS_LOADS
           else f"w={sz['res'][1]:g}u l={sz['res'][2]:g}u")
    return Point(load, i_ss, name, netlist, ports, ds, dev)


def deck(p: Point, scenario: str, corner: str = "typical", temp: float = 27,
         stretch: float = 1) -> str:
    text = bench.delay_deck(p.datasheet, p.netlist, CORNERS[corner], temp, stretch=stretch)
    text = text.replace(f".tran {bench.T_STEP}", f".tran {TRAN_STEP}")
    if p.load in PMOS_LOADS:
        camp = f"Camp vbp 0 {bench.AMP_POLE_RC[1]}"
        assert camp in text, "the bench's replica loop changed"
        text = text.replace(camp, f"Camp vbp 0 {LOOP_C}")
    # VBP where the replica loop held it (the load's gate, for its tau_RD): before the fall
    t_fall = bench.T_FALL * stretch
    text = text.replace("if after1 > 0", f"meas tran vbp_op avg v(vbp) from={t_fall - bench.SETTLE[0]} "
                        f"to={t_fall - bench.SETTLE[1]}\nif after1 > 0", 1)
    if scenario == "cl":      # the identical load stages replaced by a fixed C_L per output
        kept = [l for l in text.splitlines() if not l.startswith(("Xld1 ", "Xld2 "))]
        at = kept.index(next(l for l in kept if l.startswith(".tran")))
        kept[at:at] = [f"Clp zp 0 {C_L}", f"Cln zn 0 {C_L}"]
        text = "\n".join(kept) + "\n"
    elif scenario != "fo1":
        raise ValueError(scenario)
    return text


def point_currents(load: str, points: int, i_lo: float | None, i_hi: float) -> list[float]:
    """I_SS of each point of one load. The PMOS load starts at its own I_SSmin (the
    narrowest load at the design V_SG); in a full sweep (i_lo None) both PMOS ways add
    BELOW_PMIN points between the pair's I_SSmin and it."""
    i_p = i_ss_min_pmos()
    below = [float(f"{i:.4g}") for i in np.geomspace(i_ss_min(), i_p, BELOW_PMIN + 1)[:-1]]
    if load == "pmos":
        return (below if i_lo is None else []) + currents(points, max(i_lo or i_p, i_p), i_hi)
    if load == "pmos_l":
        return below if i_lo is None else currents(points, i_lo, i_hi)
    return currents(points, i_lo, i_hi)


def load_tau(p: Point, vbp: float, out: Path) -> dict:
    """tau_RD of a triode PMOS load measured on its own, as the paper's Fig. 3 does: the
    drawn device (W, L, ng of the extracted cell's load) with its gate at the VBP the
    replica loop held, source at VDD. R_D = swing / I at V_SD = swing (eq. 1, large
    signal); C_RD = the drain's capacitance (AC, gate and source AC-grounded) averaged over
    the two output levels, V_SD = 0 and V_SD = swing. tau_RD = R_D * C_RD."""
    lw, ll, lng = (p.datasheet["bench"]["replica"][k] for k in ("w", "l", "ng"))
    vdd, f = CORNERS["typical"].vdd, 1e8
    dev = f"sg13_lv_pmos w={lw}u l={ll}u ng={lng} m=1"
    text = "\n".join([
        f"* load tau_RD: {p.cell}", spice.model_lines(CORNERS["typical"]).rstrip(), ".temp 27",
        f"Vdd vdd 0 {vdd}", f"Vg g 0 {vbp}",
        f"Vd0 d0 0 DC {vdd} AC 1", f"XM0 d0 g vdd vdd {dev}",
        f"Vd1 d1 0 DC {vdd - SWING} AC 1", f"XM1 d1 g vdd vdd {dev}",
        ".control", "op", f"let r_d = {SWING} / abs(i(vd1))", "print r_d",
        f"ac lin 1 {f} {f}",
        f"let c0 = abs(imag(i(vd0))) / (2 * pi * {f})",
        f"let c1 = abs(imag(i(vd1))) / (2 * pi * {f})",
        "let c_rd = (c0 + c1) / 2", "print c_rd", ".endc", ".end"]) + "\n"
    r = spice.run_deck(text, out / p.cell, "load_tau")
    if not r.ok or "r_d" not in r.measures or "c_rd" not in r.measures:
        return {"tau_rd": None, "r_load": None, "c_rd": None}
    m = r.measures
    return {"tau_rd": m["r_d"] * m["c_rd"], "r_load": m["r_d"], "c_rd": m["c_rd"]}


def run(loads=LOADS, points: int = POINTS, out: Path = OUT, i_lo: float | None = None,
        i_hi: float = I_MAX, workers: int | None = None) -> list[dict]:
    """Every (load, I_SS, scenario) simulated until settled; rows with tpd, swing, i_ss,
    power, the bench stretch it settled at, measured R (and tau_RD for PMOS loads)."""
    from concurrent.futures import ThreadPoolExecutor
    out.mkdir(parents=True, exist_ok=True)
    todo = [(load, i) for load in loads for i in point_currents(load, points, i_lo, i_hi)]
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
    pending = [(p, sc) for p in pts for sc in (("fo1",) if p.load in PMOS_LOADS else ("cl", "fo1"))]
    final = {}
    for stretch in STRETCHES:     # unsettled points again, with a longer bench
        jobs = [(deck(p, sc, stretch=stretch), out / p.cell, f"{sc}_x{stretch}") for p, sc in pending]
        results = spice.run_many(jobs, workers=workers, progress=True)
        still = []
        for key, r in zip(pending, results):
            res = bench.settle_residual(r.measures) if r.ok else None
            final[key[0].cell, key[1]] = (key[0], r, stretch, res)
            if r.ok and (res is None or res > SETTLED * SWING):
                still.append(key)
        pending = still
        if not pending:
            break
    for (_, sc), (p, r, stretch, res) in final.items():
        m = r.measures
        row = {"load": p.load, "scenario": sc, "i_ss_target": p.i_ss, "device": p.device,
               "stretch": stretch, "settle_mV": None if res is None else res * 1e3,
               **{k: m.get(k) for k in ("tpd", "tpd_lh", "tpd_hl", "swing", "i_ss", "power")}}
        ok, err = r.ok and "tpd" in m, r.reason
        if ok and (res is None or res > SETTLED * SWING):
            ok, err = False, (f"not settled at {stretch}x the bench's times: "
                              f"{'?' if res is None else f'{res * 1e3:.1f} mV'} from final")
        if m.get("swing") and m.get("i_ss"):
            row["r_meas"] = m["swing"] / m["i_ss"]         # the drawn load, as simulated
            row["r_target"] = sizing.r_d(p.i_ss, SWING)
        if ok and abs(m["swing"] / SWING - 1) > SWING_TOL:
            ok, err = False, (f"layout limit: settled swing {m['swing']:.3f} V, drawn load "
                              f"R = {row['r_meas'] / 1e3:.1f} kohm against R_D = "
                              f"{row['r_target'] / 1e3:.1f} kohm")
        # Magic's wiring C on one output (device C is in the models): a part of C_MOS that
        # eq. 19 takes as proportional to I_SS
        row["c_wire_zp"] = net_totals(p.netlist.read_text(), p.cell).get("Z_P")
        if p.load in PMOS_LOADS and m.get("vbp_op") is not None:
            row["vbp"] = m["vbp_op"]
            row |= load_tau(p, m["vbp_op"], out)
        rows.append({**row, "ok": ok, "error": err})
    return rows
