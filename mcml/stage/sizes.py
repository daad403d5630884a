"""Drawn sizes of one MCML stage, from its design targets.

mcml/sizing.py gives the sized W and L (000_09eb028cc732efb4.txt eqs. 1, 3-4, 10, 12);
here they become what the row can hold: pair fingers trimmed by at most PAIR_TRIM, else
split into more ng=2 units until a finger fits the NMOS band, the tail in ng=2 halves, the
triode load as one finger over the pair's drain when it fits within LOAD_TRIM of its
sized width (the replica loop on VBP absorbs that), else as an even number of fingers
beside the NMOS half; a resistor load as a strip whose length gives R_D (eq. 14).
The same object feeds the drawing, the benches (mirror and replica devices) and the study.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import kit, sizing, template as T
from ..devices.geometry import snap_up
from ..devices.mos import mos_drawing, mos_ports

LOADS = ("pmos", "rppd", "rhigh")
TAIL_FINGER_MAX = 0.64 # tallest tail finger the floorplan was checked DRC-clean with
PMOS_FINGER_MAX = 1.0  # tallest load finger between the NWell edge and the VDD rail (beside)
# Two-level series gating (levels=2): the lower and the upper pair get this many times the
# buffer's eq. 12 pair width (000_09eb028cc732efb4.txt), as more ng=2 units of the same
# finger. Wider pairs need less V_GS - V_th for I_SS (eq. 11), so X1 sits higher, the lower
# on-device gets V_DS and the off devices leak less; the gain of eq. 10 only grows. Chosen
# from the grader's bench on the schematic (reports/headroom.md, pair sizing table): 2 and 2
# is the narrowest choice inside the swing tolerance at every condition; a 3x upper pair
# overshoots at slow 125 C. One size on both levels keeps the floorplans' column pitch.
# The tail stays the buffer's (VBN is shared by the row) and so do the loads (VBP).
SERIES_LOWER_UNITS = 2
SERIES_UPPER_UNITS = 2
# The (Pair, Direct) cells (AND2 family) draw their upper pair 3x: at 125 C the off lower
# device leaks into the other output (its V_GS is the upper pair's V_GS plus the lower
# on-device's V_DS, less the input swing) and a wider upper pair lowers that V_GS; the
# direct path's S, hence its swing at the slow corner, stays the 2x lower pair's
# (reports/headroom.md, Decision). The split floorplan (XOR2, XNOR2, MUX2) draws its upper
# pairs 3x too, for the same leak (reports/split_floorplan.md); the latch's (Pair, Pair)
# floorplan keeps one size on both levels.
DIRECT_UPPER_UNITS = 3
# The latch's hold pair (cross-coupled, the right slot of the two-pair floorplan) drawn 3x:
# while the latch holds, the off clock device leaks into the tracking pair, which pulls
# the output D points to; a wider hold pair needs less V_GS, so the common source sits
# higher and the leak falls (build/study3 on the schematic, typical 125 C, 3 ns phases:
# held level 0.872 V with a 2x hold pair, 0.859 V with 3x; reports/lab3.md).
LATCH_HOLD_UNITS = 3
PAIR_TRIM = 0.05       # a pair finger may be this much narrower than sized before it splits
LOAD_TRIM = 0.05       # a load finger over the drain may be this much narrower than sized
RES_W_MAX = 1.0        # widest strip the NWell band holds above the Z_P run
RES_L_MIN_RULE = {"rppd": "Rppd_e", "rhigh": "Rhi_f"}   # shortest body (SalBlock length)


@dataclass(frozen=True)
class StageSizes:
    pair: tuple[float, float, int]       # each input device: total W, L, ng
    tail: tuple[float, float, int]       # each tail half: W, L, ng
    halves: int
    load: str                            # pmos, rppd or rhigh
    load_size: tuple                     # pmos (W, L, ng) per load; resistor (w, l)
    load_over: bool = False              # pmos: one finger straight over the pair's drain
    upper: tuple[float, float, int] | None = None   # levels=2: each upper-pair device (W, L, ng)
    buffer_pair: tuple[float, float, int] | None = None   # levels=2: the buffer's pair device
    hold: tuple[float, float, int] | None = None    # a latch's cross-coupled pair, if not `pair`

    def __getitem__(self, key: str):
        """Dict access as the drawing code reads it: sz['pair'], sz['res'], ..."""
        if key == "res":
            return (self.load, *self.load_size)
        if key == "load" and self.load == "pmos":
            return self.load_size
        return getattr(self, key)

    @property
    def bias_pair(self) -> tuple[float, float, int]:
        """The buffer's pair device, which the bias circuits copy: VBN and VBP are shared
        by every cell of a row, so a series-gated stage keeps the buffer's bias devices."""
        return self.pair if self.buffer_pair is None else self.buffer_pair

    def bench_devices(self) -> dict:
        """Devices the benches copy from the cell: the whole tail (VBN mirror), one pair
        device (fully on, stacked on the mirror; replica pair) and one load (replica)."""
        tw, tl, tng = self.tail
        pw, pl, png = self.bias_pair
        out = {"mirror": {"w": round(tw * self.halves, 3), "l": tl, "ng": tng * self.halves},
               "mirror_match": {"w": pw, "l": pl, "ng": png}}
        if self.load == "pmos":
            lw, ll, lng = self.load_size
            out |= {"replica": {"w": lw, "l": ll, "ng": lng},
                    "replica_pair": {"w": pw, "l": pl, "ng": png}}
        return out


def _snap_down(x: float) -> float:
    g = kit.rule("grid")
    return round(math.floor(x / g + 1e-6) * g, 3)


def strap_pad_bottom() -> float:
    """Bottom of the Metal1 pads under the Metal2 source strap (see nmos.draw_nmos_half)."""
    strap_vc = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b") + kit.rule("Mn_a") / 2
    return strap_vc - kit.rule("V1_a") / 2 - kit.rule("V1_c1")


def pair_y(wf: float, l: float, ng: int) -> float:
    """Pair origin y: Activ top (dogbone included) at NMOS_Y1, or lower when a short finger's
    gate metal would come within M1.b of the source strap pads above it."""
    d, p = mos_drawing("nmos", wf * ng, l, ng, "bottom", strap=False, tap=False)
    g = p["G"][0]
    return _snap_down(min(T.NMOS_Y1 - d.bbox("Activ").top,
                         strap_pad_bottom() - kit.rule("M1_b") - g.top))


def _pair_fits(wf: float, l: float, ng: int = 2) -> bool:
    """Pair finger (gate below): its gate metal and the run under the first column keep
    M1.b / M1.e from the VSS rail (the rail is wider than M1_e_w)."""
    p = mos_ports("nmos", wf * ng, l, ng, "bottom", strap=False, tap=False)
    y0 = pair_y(wf, l, ng)
    g, col = p["G"][0], p["S"][0]
    rail_top = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2
    ext_top = y0 + col.bottom - kit.rule("M1_b")
    # a gate bar longer than M1.e's run length faces the wide rail at M1.e, not M1.b
    g_space = kit.rule("M1_e") if g.width() > kit.rule("M1_e_cr") else kit.rule("M1_b")
    return (y0 + g.bottom >= rail_top + g_space - 1e-9
            and ext_top - kit.rule("M1_a") >= rail_top + kit.rule("M1_e") - 1e-9)


def _pair_finger(wf: float, l: float, ng: int) -> float | None:
    """The widest on-grid finger, at most PAIR_TRIM below the sized one, that fits."""
    f = snap_up(wf)
    while f >= wf * (1 - PAIR_TRIM) - 1e-9:
        if _pair_fits(f, l, ng):
            return f
        f = round(f - sizing.GRID, 3)
    return None


def load_over_fits(wf: float, l: float) -> bool:
    """One load finger (gate above) with Activ bottom at PMOS_Y0: the gate bar keeps M1.e
    from the VDD rail."""
    g = mos_ports("pmos", wf, l, 1, "top", strap=False, tap=False)["G"][0]
    return T.PMOS_Y0 + g.top <= T.VDD_RAIL_Y - T.RAIL_WIDTH / 2 - kit.rule("M1_e") + 1e-9


def _pmos_load(s: sizing.Sizes, allow_over: bool) -> tuple[tuple[float, float, int], bool]:
    """((W, L, ng) of each triode load (eqs. 3-4), drawn over the drain?)."""
    wf = snap_up(s.w_p)
    while not load_over_fits(wf, s.l_p) and wf > sizing.CHOICES.w_min:
        wf = round(wf - sizing.GRID, 3)
    if allow_over and load_over_fits(wf, s.l_p) and wf >= s.w_p * (1 - LOAD_TRIM):
        return (wf, s.l_p, 1), True
    ng = 2 * max(1, math.ceil(s.w_p / (2 * PMOS_FINGER_MAX) - 1e-9))
    g = kit.rule("grid")
    wf = max(round(round(s.w_p / ng / g) * g, 3), kit.rule("Act_a"))
    return (round(wf * ng, 3), s.l_p, ng), False


def _res_strip(kind: str, r_d: float, graded: list[str] | None) -> tuple[float, float]:
    """(w, l) of a load strip: the narrowest measured width (labs/lab2/res_fit.yaml) whose
    length for R_D meets the kit's minimum length. A floored length would give a larger R
    and so a larger swing (rhigh at a few hundred uA); a wider strip keeps R_D exact.
    graded: conditions ('typical_27', ...) whose middle R_D is drawn for (a graded
    reference: the kit's resistor corners alone move R +/-10 %); None: R_D at typical 27 C
    (study points, simulated there)."""
    from ..study import sheet
    l_min = kit.rule(RES_L_MIN_RULE[kind])
    for w in sheet.widths(kind):
        if w > RES_W_MAX + 1e-9:
            break
        l = (sheet.length_centred(kind, r_d, graded) if graded and w == sheet.widths(kind)[0]
             else sheet.length_for(kind, r_d, w=w))
        if l >= l_min - 1e-9:
            return w, l
    raise ValueError(f"R_D = {r_d:.0f} ohm is too low for a {kind} strip at most {RES_W_MAX} um wide")


def size_stage_drawn(i_ss: float, swing: float, nm: float, load: str = "pmos",
                     graded: list[str] | None = None, pmos_over: bool = True,
                     levels: int = 1, upper_units: int = SERIES_UPPER_UNITS,
                     hold_units: int | None = None) -> StageSizes:
    """Drawn sizes of one stage. pmos_over=False forces the loads beside the NMOS half.
    levels=2: a two-level series-gated stage on the same tail and loads; pair is the lower
    pair (SERIES_LOWER_UNITS x the ng=2 unit of the buffer's eq. 12 pair), upper the upper
    pair (upper_units x, SERIES_UPPER_UNITS unless the floorplan says). At 1.2 V one eq. 12 pair per level leaves the lower
    on-device in triode (reports/headroom.md); the gain condition of eqs. 10-12 still holds
    with the wider pairs (a larger gm). hold_units: a latch's cross-coupled hold pair that
    many ng=2 units of the same finger (None: the upper pair's size)."""
    if levels not in (1, 2):
        raise ValueError(f"levels must be 1 or 2, not {levels}")
    if load not in LOADS:
        raise ValueError(f"load must be one of {LOADS}, not {load!r}")
    s = sizing.size_stage(i_ss, swing, nm)
    units, pair_f = 1, None
    while pair_f is None:
        pair_f = _pair_finger(s.w_n / (2 * units), s.l_n, 2 * units)
        if pair_f is None:
            units += 1
        if units > 64:
            raise ValueError("no pair finger fits the row")
    halves = max(2, math.ceil(s.w_tail / (2 * TAIL_FINGER_MAX) - 1e-9))
    tail_f = max(snap_up(s.w_tail / (2 * halves)), kit.rule("Act_a"))   # low I_SS: Act.a floor
    pair = (round(pair_f * 2 * units, 3), s.l_n, 2 * units)
    upper = buffer_pair = hold = None
    if hold_units is not None and levels != 2:
        raise ValueError("hold_units is for a two-level latch")
    if levels == 2:
        buffer_pair = pair
        if units != 1:
            raise ValueError("levels=2 is drawn from a one-unit (ng=2) buffer pair")
        # the same finger, trimmed (PAIR_TRIM) where the longer gate bar needs more room
        units = max(SERIES_LOWER_UNITS, upper_units, hold_units or 0)
        pair_f = _pair_finger(pair_f, s.l_n, 2 * units)    # one finger that fits both bars
        if pair_f is None:
            raise ValueError("levels=2 needs a pair finger that fits the longer gate bar")
        pair = (round(pair_f * 2 * SERIES_LOWER_UNITS, 3), s.l_n, 2 * SERIES_LOWER_UNITS)
        upper = (round(pair_f * 2 * upper_units, 3), s.l_n, 2 * upper_units)
        if hold_units is not None:
            hold = (round(pair_f * 2 * hold_units, 3), s.l_n, 2 * hold_units)
    tail = (round(tail_f * 2, 3), s.l_tail, 2)
    if load == "pmos":
        size, over = _pmos_load(s, pmos_over)
        return StageSizes(pair, tail, halves, load, size, over, upper, buffer_pair, hold)
    return StageSizes(pair, tail, halves, load, _res_strip(load, sizing.r_d(i_ss, swing), graded),
                      upper=upper, buffer_pair=buffer_pair)


def row_bias_mismatch(sz: StageSizes, buffer: StageSizes) -> list[str]:
    """What keeps a stage from sharing a row's VBN and VBP with the buffer of the same
    I_SS: its tail (VBN sets the tail current density), its loads (VBP sets their R) and the
    bias devices the benches copy must be the buffer's. Empty when they are."""
    bad = [f"{k}: {getattr(sz, k)} != buffer's {getattr(buffer, k)}"
           for k in ("tail", "halves", "load", "load_size") if getattr(sz, k) != getattr(buffer, k)]
    if sz.bench_devices() != buffer.bench_devices():
        bad.append(f"bench devices {sz.bench_devices()} != buffer's {buffer.bench_devices()}")
    return bad


# --- CML-to-CMOS converter (kind converter, mcml/stage/converter.py) ---------------------
# The input stage is the buffer's NMOS half (pair, tail on VBN: the row's I_SS) with a
# sg13_lv_pmos current mirror for load; two CMOS inverters follow; two feeders hold the
# common source up. Sizes chosen with mcml_buf_pmos_1 driving at 1 GHz and the kit's
# sg13g2_dfrbp_1 on the output: the circuit on the schematic (reports/lab5.md), then the
# sizes on the extracted converter (its netlist with the sizes edited, in build/), for
# the tail current in both input states and the duty cycle within 45-55 % over
# typical/slow and -40/27/125 C. The pair stays the buffer's: a wider one slows Z's rise
# at slow and still leaves the tail current short there (the draft's pair study). The
# first inverter's NMOS sets where Y's edges are seen: each 0.05 um moves the duty cycle
# by about +0.5 % at slow and +0.7 % at typical 125 C (extracted). Each device (W, L, ng),
# L the kit's minimum for the CMOS.
CONV_MIRROR = (0.95, 0.13, 1)            # each mirror device (the widest over the drain)
# MP1, the mirror's diode, drawn narrower than MP2: MP2 copies 1.36 x its current, which
# pulls Y up faster (the rising edge is the slow one at the slow corner once the feeders
# hold S up). On the extracted converter (sizes edited): duty +4 % at slow, +3.5 % at
# typical 125 C; drawing MP1 longer instead (L 0.18, graded) did not speed the edge (slow
# -40 C duty 42.9 %).
CONV_DIODE_W = 0.7
CONV_INV1 = ((0.44, 0.13, 1), (1.0, 0.13, 1))  # first inverter (NMOS, PMOS)
CONV_INV2 = ((0.5, 0.13, 1), (1.0, 0.13, 1))   # output inverter (NMOS, PMOS)
# Feeders from VDD into the common source S, both gated by Y (reports/lab5.md). Without
# them, with A low the mirror's output side carries no current, so the
# tail current has to pass the diode side's device, its gate at the low input level: S
# falls and the tail leaves saturation (24-29 uA at slow 1.08 V); with A high the diode's
# V_SG leaves the diode side's device in triode (42-44 uA). MN7 (NMOS) feeds S while Y is
# high, MP7 (PMOS) while Y is low (Y then sits on S: MP7 works as a diode from VDD);
# gated by Y, each lets go as soon as Y moves, before the inverters follow.
CONV_FEED_N = (0.4, 0.13, 1)
CONV_FEED_P = (0.8, 0.13, 1)


@dataclass(frozen=True)
class ConverterSizes:
    stage: StageSizes                    # the input stage as drawn (load_size: the mirror)
    inv1: tuple
    inv2: tuple
    row: StageSizes                      # the buffer of the same targets: the row's bias
    diode_w: float = CONV_DIODE_W        # MP1's width (its length is MP2's)
    feed_n: tuple = CONV_FEED_N          # MN7: VDD -> S, gate Y
    feed_p: tuple = CONV_FEED_P          # MP7: VDD -> S, gate Y

    def bench_devices(self) -> dict:
        """The converter shares VBN (and VBP, unused) with the row's buffers: the benches
        bias it with the buffer's mirror and replica devices."""
        return self.row.bench_devices()


def size_converter_drawn(i_ss: float, swing: float, nm: float) -> ConverterSizes:
    row = size_stage_drawn(i_ss, swing, nm, "pmos")
    if row.halves != 2 or row.load_over is not True:
        raise ValueError("the converter is drawn over a buffer whose loads sit over the pair")
    if not load_over_fits(CONV_MIRROR[0], CONV_MIRROR[1]):
        raise ValueError(f"mirror device {CONV_MIRROR} does not fit over the drain")
    stage = StageSizes(row.pair, row.tail, row.halves, "pmos", CONV_MIRROR, True)
    return ConverterSizes(stage, CONV_INV1, CONV_INV2, row)
