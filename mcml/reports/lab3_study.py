"""Why the lab 3 latch is slow and short of swing: measurements for reports/lab3.md.

  loads     total capacitance of each net of the extracted latch, and the Q_P-Q_N
            coupling, beside the extracted buffer's outputs (mcml/harness/pex.net_totals)
  wiring    the extracted latch with the wiring capacitance of one group of nets removed
  nodes     the schematic latch's internal nodes around the opening clock edge: the X
            node of the tracking branch, left floating while the latch held, has to be
            pulled down before Q moves
  hold      the schematic latch with its hold pair 2x and 3x at typical 125 C in 3 ns
            phases (settled): the level held while D points the other way

Every figure comes from a run here; the text around the tables says only what they show.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import labs
from ..cells import build_cell, entry, load_cell
from ..grader import sequential as S
from ..harness import spice
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.netlist import cdl_to_xdevices
from ..harness.pex import _capacitors, _subckt_lines, extract, net_totals, node_nets

CELL = "mcml_latch_pmos_1"
BUFFER = "mcml_buf_pmos_1"
WORK = BUILD / "reports" / "lab3_study"
LOAD_NETS = ("Q_P", "Q_N", "XT", "XH", "CS", "D_P", "CLK_P")


def _extracted(cell: str) -> Path:
    return extract(build_cell(entry(cell), WORK / cell), cell, WORK / cell / "pex").netlist


def _two_pairs_latch() -> Path:
    """The latch as drawn before (the MUX2's two-pair floorplan: | tail | U_t | L | U_h |
    loads |), same sizes, extracted: the floorplan the latch floorplan replaced."""
    from ..cells import new_layout
    from ..stage.series import cross_coupled, draw_series
    cell = load_cell(CELL)
    track = cell.module.SLOTS[0]
    layout = new_layout()
    top = layout.create_cell(CELL)
    draw_series(layout, top, cell.module.LOWER,
                (track, cross_coupled(track.drains[::-1])), cell.sizes())
    gds = WORK / "two_pairs" / f"{CELL}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return extract(gds, CELL, WORK / "two_pairs" / "pex").netlist


def _internal_names(text: str) -> dict[str, str]:
    """Extracted internal nets (Magic's a_<x>_<y>) named as in the CDL, from the devices
    on them: the tail's drain is CS, the clock devices' other ends XT (CLK_P) and XH."""
    cell_lines = _subckt_lines(text, CELL)[1]
    nets = node_nets(text, CELL)
    base = lambda n: nets.get(n, n.split(".")[0])  # noqa: E731
    names = {}
    for line in cell_lines:
        w = line.split()
        if not w or w[0][0] != "X" or len(w) < 6:
            continue
        d, g, s_ = base(w[1]), base(w[2]), base(w[3])
        if g == "VBN":
            names[d if d != "VSS" else s_] = "CS"
        elif g in ("CLK_P", "CLK_N"):
            cs = [n for n in (d, s_) if names.get(n) == "CS"]
            other = s_ if d in cs else d
            if cs or other.startswith("a_"):
                names.setdefault(other, "XT" if g == "CLK_P" else "XH")
    return names


def _wiring(text: str) -> tuple[dict, float]:
    """Total C per net (internal nets named as in the CDL) and the Q_P-Q_N coupling."""
    names = _internal_names(text)
    tot = {names.get(n, n): c for n, c in net_totals(text, CELL).items()}
    nets = node_nets(text, CELL)
    cc = sum(c for a, b, c in _capacitors(_subckt_lines(text, CELL)[1])
             if {nets.get(a, a), nets.get(b, b)} == {"Q_P", "Q_N"})
    return tot, cc


def loads_section() -> list[str]:
    buf = _extracted(BUFFER).read_text()
    drawn = {"latch floorplan (now)": _wiring(_extracted(CELL).read_text()),
             "two-pair floorplan (before)": _wiring(_two_pairs_latch().read_text())}
    btot = net_totals(buf, BUFFER)
    bnets = node_nets(buf, BUFFER)
    bcc = sum(c for a, b, c in _capacitors(_subckt_lines(buf, BUFFER)[1])
              if {bnets.get(a, a), bnets.get(b, b)} == {"Z_P", "Z_N"})
    sz = load_cell(CELL).sizes()
    out = ["### What loads each node", "",
           f"Wiring capacitance per net of the extracted cells (Magic R+C, every capacitor "
           f"with one end on the net; device capacitances are in the models). Drawn sizes: "
           f"clock pair {sz.pair}, tracking pair {sz.upper}, hold pair {sz.hold or sz.upper} "
           f"(W um, L um, ng) each device.", "",
           "| net | " + " | ".join(f"{CELL}, {k} (fF)" for k in drawn) + " |",
           "|---|" + "---|" * len(drawn)]
    for n in LOAD_NETS:
        out.append(f"| {n} | " + " | ".join(
            "-" if n not in tot else f"{tot[n] * 1e15:.2f}" for tot, _ in drawn.values()) + " |")
    out.append("| Q_P to Q_N (coupling) | " + " | ".join(
        f"{cc * 1e15:.2f}" for _, cc in drawn.values()) + " |")
    out += ["", f"{BUFFER} for comparison: Z_P {btot['Z_P'] * 1e15:.2f} fF, Z_N "
            f"{btot['Z_N'] * 1e15:.2f} fF, Z_P to Z_N {bcc * 1e15:.2f} fF, A_P "
            f"{btot['A_P'] * 1e15:.2f} fF (its loads sit over its drains)."]
    return out


def _sch(hold: tuple | None = None) -> Path:
    """The hand CDL as ngspice reads it, the hold pair resized when `hold` says."""
    text = cdl_to_xdevices(load_cell(CELL).cdl.read_text())
    if hold:
        w, ng = hold
        text = re.sub(r"(?m)^(XMN[56] .*?) w=\S+ (l=\S+) ng=\S+", rf"\1 w={w}u \2 ng={ng}", text)
    path = WORK / f"latch_sch_{'x'.join(map(str, hold)) if hold else 'cdl'}.spice"
    path.write_text(text)
    return path


def _swing_and_clkq(ds, results, corner: str = "typical",
                    temp: float = 27) -> tuple[float | None, float | None]:
    seq, cq = results
    run = {"expected": S.verilog_sequence(load_cell(CELL).verilog, CELL, ds, S.SEQUENCE, ["Q"],
                                          WORK / "model", 1e-9),
           "phases": S.SEQUENCE,
           "rows": [{"corner": corner, "temp": temp, "ok": seq.ok, "error": seq.reason,
                     "i_ss": seq.measures.get("i_ss"),
                     "levels": [{f"Q_{p.upper()}": seq.measures.get(f"v_q{p}_{i}") for p in "pn"}
                                for i in range(len(S.SEQUENCE))]}]}
    sw = [r["swing"] for r in S.swings(run) if r["swing"] is not None]
    m = cq.measures
    d = [m[f"tq_{n}"] - m[f"tc_{n}"] for n in (1, 0) if f"tq_{n}" in m and f"tc_{n}" in m]
    return (min(sw) if sw else None), (sum(d) / len(d) if len(d) == 2 else None)


def _without_c(src: Path, nets: set[str], dst: Path) -> Path:
    """src with every capacitor that touches one of `nets` (CDL names) removed."""
    text = src.read_text()
    names = _internal_names(text)
    node = node_nets(text, CELL)
    net_of = lambda n: names.get(node.get(n, n), node.get(n, n))  # noqa: E731
    keep = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "Cc" and len(w) >= 4 and (net_of(w[1]) in nets or net_of(w[2]) in nets):
            continue
        keep.append(line)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(keep) + "\n")
    return dst


def wiring_section(jobs: int) -> list[str]:
    """The grader's benches at typical 125 C (1 ns phases) on the extracted latch with the
    wiring capacitance of one group of nets removed (in the DUT and its first load)."""
    ds = labs.load_lab(CELL).datasheet
    c, t = CORNERS["typical"], 125
    pex = _extracted(CELL)
    groups = {"none (the extraction)": set(), "Q_P, Q_N": {"Q_P", "Q_N"},
              "XT, XH, CS": {"XT", "XH", "CS"}, "D_P, D_N, CLK_P, CLK_N":
              {"D_P", "D_N", "CLK_P", "CLK_N"}, "every net": {"*"}}
    decks = []
    for k, nets in enumerate(groups.values()):
        net = WORK / f"wiring{k}" / f"{CELL}.spice"
        if nets == {"*"}:
            net.parent.mkdir(parents=True, exist_ok=True)
            net.write_text("\n".join(l for l in pex.read_text().splitlines()
                                     if not (l[:1] in "Cc" and len(l.split()) >= 4)) + "\n")
        else:
            _without_c(pex, nets, net)
        decks += [(S.sequence_deck(ds, net, c, t, S.SEQUENCE, 1e-9), net.parent, "seq"),
                  (S.timing_deck(ds, net, c, t, "clk_q", {1: 0, 0: 0}), net.parent, "clkq")]
    res = spice.run_many(decks, workers=jobs, progress=False)
    out = ["", "### Whose wiring costs the time", "",
           "The extracted latch (DUT and first load) at typical 125 C, the sequence in 1 ns "
           "phases and the clock-to-Q deck, with the wiring capacitors touching one group of "
           "nets removed.", "", "| wiring removed on | swing (V) | clock-to-Q (ps) |",
           "|---|---|---|"]
    for k, label in enumerate(groups):
        sw, cq = _swing_and_clkq(ds, res[2 * k: 2 * k + 2], c.name, t)
        out.append(f"| {label} | {'-' if sw is None else f'{sw:.3f}'} | "
                   f"{'-' if cq is None else f'{cq * 1e12:.1f}'} |")
    return out


def nodes_section() -> list[str]:
    ds = labs.load_lab(CELL).datasheet
    deck = S.timing_deck(ds, _sch(), CORNERS["typical"], 27, "clk_q", {1: 0, 0: 0})
    wave = (WORK / "nodes" / "w.txt").resolve()
    probe = (f"wrdata {wave} v(c1clkp)-v(c1clkn) v(c1qp)-v(c1qn) v(xc1dut.xt) v(xc1dut.xh) "
             "v(xc1dut.cs)")
    r = spice.run_deck(deck.replace(".endc", probe + "\n.endc"), WORK / "nodes", "nodes")
    if not r.ok:
        return ["", f"(internal nodes: the run failed: {r.reason})"]
    d = np.loadtxt(wave)
    tt, cols = d[:, 0], d[:, 1::2]
    edge = S.CLK_EDGES[2]
    out = ["", "### Inside the schematic latch at the opening edge", "",
           f"Clock-to-Q deck (D rose while the latch held; CLK_P rises at {edge * 1e9:g} ns "
           "at the source), typical 27 C, schematic DUT: the clock and Q differences at the "
           "DUT's pins, the tracking branch's X (XT), the hold branch's (XH) and the common "
           "source CS.", "", "| t (ps from the source edge) | V(CLK) | V(Q) | XT | XH | CS |",
           "|---|---|---|---|---|---|"]
    for dt in np.arange(-50e-12, 351e-12, 25e-12):
        i = int(np.searchsorted(tt, edge + dt))
        v = cols[min(i, len(tt) - 1)]
        out.append(f"| {dt * 1e12:.0f} | " + " | ".join(f"{x:.3f}" for x in v) + " |")
    return out


def hold_section(jobs: int) -> list[str]:
    ds = labs.load_lab(CELL).datasheet
    c, t, phase = CORNERS["typical"], 125, 3e-9
    sizes = {"2x (W 2.8 um, ng 4)": (2.8, 4), "3x (W 4.2 um, ng 6)": (4.2, 6)}
    res = spice.run_many([(S.sequence_deck(ds, _sch(h), c, t, S.SEQUENCE, phase),
                           WORK / f"hold{k}", "seq") for k, h in enumerate(sizes.values())],
                         workers=jobs, progress=False)
    expected = S.verilog_sequence(load_cell(CELL).verilog, CELL, ds, S.SEQUENCE, ["Q"],
                                  WORK / "model3", phase)
    out = ["", "### The hold pair's strength", "",
           "Schematic latch, typical 125 C, the sequence in 3 ns phases (settled): the low "
           "output's level at the end of phases where the latch is transparent, and where it "
           "holds while D points the other way (the off clock device leaks into the tracking "
           "pair, which pulls the wrong output).", "",
           "| hold pair | low level, transparent (V) | low level, holding against D (V) | "
           "swing (V) |", "|---|---|---|---|"]
    for label, r in zip(sizes, res):
        lo_t, lo_h = [], []
        for i, ((clk, d), exp) in enumerate(zip(S.SEQUENCE, expected)):
            if exp["Q"] is None:
                continue
            low = r.measures.get(f"v_q{'n' if exp['Q'] else 'p'}_{i}")
            if low is None:
                continue
            (lo_t if clk else lo_h if d != exp["Q"] else []).append(low)
        run = {"expected": expected, "phases": S.SEQUENCE,
               "rows": [{"corner": c.name, "temp": t, "ok": r.ok, "error": r.reason,
                         "i_ss": None, "levels": [{f"Q_{p.upper()}": r.measures.get(f"v_q{p}_{i}")
                                                   for p in "pn"} for i in range(len(S.SEQUENCE))]}]}
        sw = [x["swing"] for x in S.swings(run) if x["swing"] is not None]
        f = lambda v: "-" if not v else f"{max(v):.3f}"  # noqa: E731
        out.append(f"| {label} | {f(lo_t)} | {f(lo_h)} | "
                   f"{'-' if not sw else f'{min(sw):.3f}'} |")
    return out


def study_section(jobs: int = 3) -> str:
    WORK.mkdir(parents=True, exist_ok=True)
    out = ["", "## Why the latch was slow and short of swing", "",
           "Generated by `python -m mcml.reports.lab3 --study` (mcml/reports/lab3_study.py) "
           "on the latch as drawn now.", ""]
    out += loads_section() + wiring_section(jobs) + nodes_section() + hold_section(jobs)
    return "\n".join(out) + "\n"
