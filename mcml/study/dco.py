"""Lab 4's circuit choice, measured on the schematic before any layout.

    python -m mcml.study.dco [--jobs 3]  -> reports/lab4_circuit.md

Each variant is a delay stage netlist written from its parameters (study only: the cell's
CDL is written by hand), four of them in a ring with one pair of wires crossed, run by the
grader's ring bench (mcml/grader/oscillator.py: VBN from the buffer's matched mirror, VBP
from an ideal replica loop around one stage of the same variant on the same code).
Tables: frequency and single-ended swing at codes 0, 7, 15 per variant and condition, and
the DC headroom of the tail at code 15 (series switch or none) at the slow corner.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass, replace
from pathlib import Path

from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.spice import model_lines, run_many
from ..grader import oscillator as osc
from ..stage.dco import DAC_STACKS

REPO = Path(__file__).resolve().parents[2]
OUT = BUILD / "lab4_study"
REPORT = REPO / "reports" / "lab4_circuit.md"
CONDITIONS = [("typical", 27), ("typical", 125), ("slow", -40), ("slow", 125)]
CODES = (0, 7, 15)
# the row's VBN: the buffer's matched mirror (mcml_buf_pmos_1, 50 uA)
BENCH = {"mirror": {"w": 2.56, "l": 1.0, "ng": 4}, "mirror_match": {"w": 1.44, "l": 0.13, "ng": 2},
         "vbn": "matched_mirror"}


@dataclass(frozen=True)
class Variant:
    name: str
    pair: tuple = (1.44, 0.13, 2)
    cross: tuple | None = (0.72, 0.16, 1)
    load: tuple = (0.975, 0.2, 1)
    # tail fingers (tag, W, L, switch gate): the drawn DAC (mcml/stage/dco.py DAC_STACKS)
    fingers: tuple = tuple((tag, 0.32, tl, gate) for tag, gate, tl in DAC_STACKS)
    switch: str = "series"                        # series: NMOS switch under each tail finger
    switch_l: float = 0.13


def stage_cdl(v: Variant, name: str = "st") -> str:
    f = lambda d: f"w={d[0]}u l={d[1]}u ng={d[2]}"   # noqa: E731
    L = [f".SUBCKT {name} A_P A_N Z_P Z_N D0 D1 D2 D3 VBN VBP VDD VSS",
         f"XM1 Z_N A_P S VSS sg13_lv_nmos {f(v.pair)}",
         f"XM2 Z_P A_N S VSS sg13_lv_nmos {f(v.pair)}"]
    if v.cross:
        L += [f"XM3 Z_N Z_P S VSS sg13_lv_nmos {f(v.cross)}",
              f"XM4 Z_P Z_N S VSS sg13_lv_nmos {f(v.cross)}"]
    for tag, w, tl, gate in v.fingers:
        if v.switch == "series":
            L += [f"XT{tag} S VBN T{tag} VSS sg13_lv_nmos w={w}u l={tl}u ng=1",
                  f"XS{tag} T{tag} {gate} VSS VSS sg13_lv_nmos w={w}u l={v.switch_l}u ng=1"]
        else:   # ideal: no switch, the finger's source on VSS only when its bit is set
            L += [f"XT{tag} S VBN T{tag} VSS sg13_lv_nmos w={w}u l={tl}u ng=1",
                  f"BS{tag} T{tag} VSS I = v({gate}) > 0.5 ? v(T{tag}) * 1 : v(T{tag}) * 1e-9"]
    L += [f"XP1 Z_N VBP VDD VDD sg13_lv_pmos {f(v.load)}",
          f"XP2 Z_P VBP VDD VDD sg13_lv_pmos {f(v.load)}", ".ENDS"]
    return "\n".join(L) + "\n"


def ring_cdl(stage: str, name: str = "ring") -> str:
    """Four stages, stage k's outputs on stage k+1's inputs; the last pair crossed back."""
    nets = [("a", "b"), ("b", "c"), ("c", "d"), ("d", "e")]
    L = [f".SUBCKT {name} Z_P Z_N D0 D1 D2 D3 VBN VBP VDD VSS"]
    for i, (a, z) in enumerate(nets):
        zp, zn = ("Z_P", "Z_N") if i == 3 else (f"{z}p", f"{z}n")
        L.append(f"X{i} {a}p {a}n {zp} {zn} D0 D1 D2 D3 VBN VBP VDD VSS {stage}")
    # the crossing: Z_P back onto A_N of the first stage
    L = [l.replace("X0 ap an", "X0 Z_N Z_P") for l in L]
    L.append(".ENDS")
    return "\n".join(L) + "\n"


def variant_files(v: Variant, out: Path) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    st = out / f"{v.name}_stage.cdl"
    st.write_text(stage_cdl(v, "st"))
    ring = out / f"{v.name}_ring.spice"
    ring.write_text(stage_cdl(v, "st") + ring_cdl("st"))
    rep = out / f"{v.name}_rep.spice"
    rep.write_text(stage_cdl(v, "st_rep"))
    return ring, rep


DS = {"targets": {"swing": 0.35, "i_ss": 50e-6}, "bench": BENCH}


def ring_jobs(v: Variant, conditions, codes, out: Path) -> list:
    ring, rep = variant_files(v, out)
    jobs = []
    for c, t in conditions:
        for k in codes:
            tag = f"{v.name}_{c}_{t}_{k}"
            deck = osc.ring_deck(DS, ring, "ring", rep, "st", CORNERS[c], t, k, f"{tag}.dat")
            jobs.append((deck, out, tag))
    return jobs


def headroom_deck(v: Variant, corner: str, temp: float, out: Path) -> str:
    """DC: one stage at code 15, A high, VBP from the ideal loop: tail finger V_DS and
    V_DSsat (PSP103 vdss) of the 8x unit's first finger, its switch's V_DS, stage current."""
    c = CORNERS[corner]
    _, rep = variant_files(v, out)
    st = out / f"{v.name}_stage.cdl"
    vdd = c.vdd
    lines = [f"* headroom {v.name} {corner} {temp}", model_lines(c).rstrip(),
             f".include {st.resolve()}", f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    lines += [f"V{b} {b.lower()} 0 {vdd}" for b in osc.CODE_BITS]
    from ..bench import _bias
    lines += [l for l in _bias(DS | {"bench": BENCH | {"vbp": "none"}}, vdd) if not l.startswith("Vbp ")]
    lines += osc.replica_lines(DS, rep, "st", vdd, {b: b.lower() for b in osc.CODE_BITS})
    lines += [f"Van an 0 {vdd - 0.35}", "Vmss vssd 0 0",
              "Xd vdd an zp zn d0 d1 d2 d3 vbn vbp vdd vssd st", ".op", ".control", "run",
              "let vds_t = v(xd.s) - v(xd.tu8a)",
              "let vds_s = v(xd.tu8a)",
              "print vds_t vds_s @n.xd.xtu8a.nsg13_lv_nmos[vdss] i(vmss) v(xd.s) v(vbp)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


VARIANTS = [
    Variant("drawn"),                                   # what mcml_dco_stage_1 draws
    Variant("no_switch", switch="none"),                # the same with ideal switches
    Variant("no_cross", cross=None),
    Variant("cross_L0.13", cross=(0.72, 0.13, 1)),
    Variant("cross_L0.26", cross=(0.72, 0.26, 1)),
    Variant("single_fingers", pair=(0.72, 0.13, 1), cross=(0.72, 0.26, 1)),
]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--only", nargs="*")
    a = ap.parse_args(argv)
    vs = [v for v in VARIANTS if not a.only or v.name in a.only]
    jobs = [j for v in vs for j in ring_jobs(v, CONDITIONS, CODES, OUT)]
    res = run_many(jobs, workers=a.jobs, progress=False)
    rows = []
    for (deck, out, tag), r in zip(jobs, res):
        m = osc.analyse(out / f"{tag}.dat") if r.ok else {"f": 0, "swing": 0}
        rows.append((tag, r.ok, m, r.measures))
    print("| variant | condition | " + " | ".join(f"code {k}: f GHz / swing V / I uA" for k in CODES) + " | f(15)/f(0) |")
    i = 0
    for v in vs:
        for c, t in CONDITIONS:
            cells, fs = [], []
            for k in CODES:
                tag, ok, m, meas = rows[i]; i += 1
                fs.append(m["f"])
                cells.append(f"{m['f'] / 1e9:.2f} / {m['swing']:.3f} / {abs(meas.get('i_dut', 0)) * 1e6 / 4:.1f}"
                             if ok else "error")
            ratio = f"{fs[-1] / fs[0]:.2f}" if fs[0] > 0 else "-"
            print(f"| {v.name} | {c} {t} C | " + " | ".join(cells) + f" | {ratio} |", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
