"""A replica-bias circuit for VBP, on the schematic (issue 11, the replica-bias step; no
layout yet): what the ideal loop of the benches would become in silicon.

    python -m mcml.study.replica_bias [--jobs 3]   -> reports/lab4_replica_bias.md

Circuit (bias_cdl, study netlist): a replica half circuit of the delay stage (one load on
VBP, the pair device and the cross device with their gates at VDD, and a copy of the
stage's tail DAC on the same code bits) whose output REP must sit at VREF; the reference
VREF = VDD - I_ref * R_ref, I_ref a copy of the buffer's tail on VBN (50 uA) through an
rppd resistor; a two-stage amplifier of sg13_lv devices: an NMOS pair (VREF on the
mirror's diode side, REP on the output side) with a PMOS mirror load and a tail on VBN,
then an NMOS common-source stage pulling VBP down against a diode-connected PMOS, the
first stage's output loaded by an NMOS gate capacitor (the dominant pole).
Measured: the replica's DC swing VDD - V(REP) and the swing of the ring in oscillation,
each with the ideal loop and with this circuit, typical and slow, -40/27/125 C; the
loop's settling after a code step (0 -> 15 at t = 0) and that it does not ring.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from ..cells import load_cell
from ..grader import oscillator as osc
from ..harness.common import BUILD
from ..harness.corners import CORNERS
from ..harness.netlist import cdl_to_xdevices
from ..harness.spice import model_lines, run_many

REPO = Path(__file__).resolve().parents[2]
OUT = BUILD / "lab4_replica_bias"
REPORT = REPO / "reports" / "lab4_replica_bias.md"
STAGE = "mcml_dco_stage_1"
BLOCK = "mcml_dco4_1"
# reference resistor (rppd, w 0.5 um): R for I_ref * R = 0.34 V at typical 27 C, so that
# the kit's res_wcs (+10 % sheet) at the slow corner stays inside the 0.35 V +/- 10 %
R_REF = (0.5, 12.4)
C_COMP = (6.0, 6.0)      # NMOS gate capacitor on the first stage's output, W x L um


def bias_cdl(name: str = "rbias") -> str:
    """The study netlist (X devices, ngspice): ports D0 D1 D2 D3 VBN VBP VDD VSS."""
    st = load_cell(STAGE).sizes()
    (pw, pl, png), (xw, xl), (lw, ll, lng) = st.pair, st.cross, st.load
    L = [f".SUBCKT {name} D0 D1 D2 D3 VBN VBP VDD VSS",
         "* replica half circuit: load on VBP, pair and cross devices on, the DAC on the code",
         f"XMPR REP VBP VDD VDD sg13_lv_pmos w={lw}u l={ll}u ng={lng}",
         f"XMNR REP VDD RS VSS sg13_lv_nmos w={pw}u l={pl}u ng={png}",
         f"XMXR REP VDD RS VSS sg13_lv_nmos w={xw}u l={xl}u ng=1"]
    for tag, gate, tl in st.stacks:
        L += [f"XT{tag} RS VBN T{tag} VSS sg13_lv_nmos w={st.finger}u l={tl}u ng=1",
              f"XS{tag} T{tag} {gate} VSS VSS sg13_lv_nmos w={st.finger}u l={st.switch_l}u ng=1"]
    w, l = R_REF
    cw, cl = C_COMP
    L += ["* reference: the buffer's tail current through rppd from VDD",
          "XMREF VREF VBN VSS VSS sg13_lv_nmos w=2.56u l=1.0u ng=4",
          f"XRREF VDD VREF VDD rppd w={w}u l={l}u b=0 m=1",
          "* first stage: NMOS pair, PMOS mirror, tail on VBN",
          "XMA1 A1 VREF AT VSS sg13_lv_nmos w=1.0u l=0.5u ng=1",
          "XMA2 O1 REP AT VSS sg13_lv_nmos w=1.0u l=0.5u ng=1",
          "XMAT AT VBN VSS VSS sg13_lv_nmos w=0.64u l=1.0u ng=1",
          "XMPA1 A1 A1 VDD VDD sg13_lv_pmos w=1.0u l=0.5u ng=1",
          "XMPA2 O1 A1 VDD VDD sg13_lv_pmos w=1.0u l=0.5u ng=1",
          f"XMC VSS O1 VSS VSS sg13_lv_nmos w={cw}u l={cl}u ng=1",
          "* second stage: NMOS pulls VBP down against a diode-connected PMOS",
          "XMB VBP O1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
          "XMPB VBP VBP VDD VDD sg13_lv_pmos w=0.3u l=1.0u ng=1",
          ".ENDS"]
    return "\n".join(L) + "\n"


def _files(out: Path) -> tuple[Path, Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    ds = load_cell(BLOCK).datasheet
    ring = osc.schematic_netlist(ds, out)
    rep = osc.stage_replica_netlist(load_cell(STAGE).cdl, STAGE, out)
    bias = out / "rbias.spice"
    bias.write_text(bias_cdl())
    return ring, rep, bias


def dc_deck(bias: Path, corner: str, temp: float, code: int) -> str:
    c = CORNERS[corner]
    vdd = c.vdd
    from ..bench import _bias
    ds = load_cell(BLOCK).datasheet
    lines = [f"* replica bias DC {corner} {temp} code {code}", model_lines(c).rstrip(),
             f".include {bias.resolve()}", f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    lines += [f"V{b} {b.lower()} 0 {v}" for b, v in osc.code_levels(code, vdd).items()]
    bd = {"targets": ds["targets"], "bench": {k: v for k, v in ds["bench"].items()
                                               if k in ("mirror", "mirror_match", "vbn")} | {"vbp": "none"}}
    lines += [l for l in _bias(bd, vdd) if not l.startswith("Vbp ")]
    lines += ["Xb d0 d1 d2 d3 vbn vbp vdd 0 rbias", ".op", ".control", "run",
              f"let swing = {vdd} - v(xb.rep)", f"let vref_drop = {vdd} - v(xb.vref)",
              "let vbp_v = v(vbp)", "let o1_v = v(xb.o1)",
              "print swing vref_drop vbp_v o1_v", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(bias: Path, corner: str, temp: float) -> str:
    """Code 0 -> 15 at 10 ns: VBP's settling and ringing (the replica alone, no ring)."""
    c = CORNERS[corner]
    vdd = c.vdd
    from ..bench import _bias
    ds = load_cell(BLOCK).datasheet
    lines = [f"* replica bias step {corner} {temp}", model_lines(c).rstrip(),
             f".include {bias.resolve()}", f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    lines += [f"V{b} {b.lower()} 0 PWL(0 0 10n 0 10.05n {vdd})" for b in osc.CODE_BITS]
    bd = {"targets": ds["targets"], "bench": {k: v for k, v in ds["bench"].items()
                                               if k in ("mirror", "mirror_match", "vbn")} | {"vbp": "none"}}
    lines += [l for l in _bias(bd, vdd) if not l.startswith("Vbp ")]
    lines += ["Xb d0 d1 d2 d3 vbn vbp vdd 0 rbias",
              "* the VBP track of a row: 48 delay stages' loads, two gates each",
              "Cvbp vbp 0 0.2p",
              ".tran 10p 2u", ".control", "run", "wrdata step.dat v(vbp) v(xb.rep)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CONDITIONS = [(c, t) for c in ("typical", "slow") for t in (-40, 27, 125)]
DC_CODES = (0, 7, 14, 15)
RING_CODES = (0, 15)
LAB1_CODE = 14       # base 2 + D1 2 + D2 4 + D3 8 = 16 units: the buffer's 50 uA


def lab1_deck(mode: str, bias: Path, corner: str, temp: float, out: Path) -> str:
    """Lab 1's fan-out-of-one bench on mcml_buf_pmos_1's hand CDL, VBP from the bench's
    ideal loop (mode 'ideal') or from the replica-bias circuit at LAB1_CODE ('cell')."""
    from .. import bench
    cell = load_cell("mcml_buf_pmos_1")
    ds = cell.datasheet
    net = out / "mcml_buf_pmos_1_sch.spice"
    net.write_text(cdl_to_xdevices(cell.cdl.read_text()))
    if mode == "cell":
        ds = ds | {"bench": ds["bench"] | {"vbp": "replica_cell",
                                           "vbp_cell": {"netlist": str(bias.resolve()),
                                                        "subckt": "rbias", "code": LAB1_CODE}}}
    return bench.delay_deck(ds, net, CORNERS[corner], temp)


def main(argv=None) -> int:
    import numpy as np
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    ring, rep, bias = _files(OUT)
    ds = load_cell(BLOCK).datasheet
    jobs = []
    for c, t in CONDITIONS:
        for k in DC_CODES:
            jobs.append((dc_deck(bias, c, t, k), OUT / "dc", f"dc_{c}_{t}_{k}"))
        for k in RING_CODES:
            for mode in ("ideal", "cell"):
                tag = f"ring_{mode}_{c}_{t}_{k}"
                jobs.append((osc.ring_deck(ds, ring, BLOCK, rep, STAGE, CORNERS[c], t, k, f"{tag}.dat",
                                           vbp_mode=mode, vbp_cell=(bias, "rbias")), OUT / "ring", tag))
        for mode in ("ideal", "cell"):
            jobs.append((lab1_deck(mode, bias, c, t, OUT), OUT / "lab1" / f"{mode}_{c}_{t}", "delay"))
    for c, t in (("typical", 27), ("slow", -40), ("slow", 125)):
        jobs.append((step_deck(bias, c, t).replace("step.dat", f"step_{c}_{t}.dat"), OUT / "step",
                     f"step_{c}_{t}"))
    res = {(d.name if name == "delay" else name): r
           for (_, d, name), r in zip(jobs, run_many(jobs, workers=a.jobs, progress=True))}
    lines = ["# Lab 4: a replica-bias circuit for VBP (schematic, no layout yet)", "",
             "Generated by `python -m mcml.study.replica_bias` (mcml/study/replica_bias.py; its",
             "docstring describes the circuit). Schematic only: the cell (kind `bias`) is not",
             "drawn, so nothing here is extracted.", "",
             "## Replica DC swing VDD - V(REP) (V) and VBP (V), by code", "",
             "| condition | " + " | ".join(f"code {k}: swing / VBP" for k in DC_CODES) + " |",
             "|---|" + "---|" * len(DC_CODES)]
    swing_dc = {}
    for c, t in CONDITIONS:
        cells = []
        for k in DC_CODES:
            m = res[f"dc_{c}_{t}_{k}"].measures
            swing_dc[(c, t, k)] = m.get("swing")
            cells.append(f"{m.get('swing', float('nan')):.4f} / {m.get('vbp_v', float('nan')):.3f}"
                         if res[f"dc_{c}_{t}_{k}"].ok else "error")
        lines.append(f"| {c} {t} C | " + " | ".join(cells) + " |")
    lines += ["", "## Ring (mcml_dco4_1 hand CDL): frequency GHz / swing V, ideal loop against the circuit", "",
              "| condition | " + " | ".join(f"code {k} ideal | code {k} circuit" for k in RING_CODES) + " |",
              "|---|" + "---|---|" * len(RING_CODES)]
    ring_sw = {}
    for c, t in CONDITIONS:
        cells = []
        for k in RING_CODES:
            for mode in ("ideal", "cell"):
                tag = f"ring_{mode}_{c}_{t}_{k}"
                m = osc.analyse(OUT / "ring" / f"{tag}.dat") if res[tag].ok else {"f": 0, "swing": 0}
                ring_sw[(mode, c, t, k)] = m["swing"]
                cells.append(f"{m['f'] / 1e9:.3f} / {m['swing']:.3f}")
        lines.append(f"| {c} {t} C | " + " | ".join(cells) + " |")
    lines += ["", "## Lab 1 buffer (hand CDL, fan-out-of-one bench): swing V, ideal loop against the circuit at code "
              f"{LAB1_CODE}", "", "| condition | ideal | circuit |", "|---|---|---|"]
    lab1 = {}
    for c, t in CONDITIONS:
        row = []
        for mode in ("ideal", "cell"):
            r = res[f"{mode}_{c}_{t}"]
            lab1[(mode, c, t)] = r.measures.get("swing")
            row.append(f"{r.measures['swing']:.4f}" if r.ok and "swing" in r.measures else f"error: {r.reason[:60]}")
        lines.append(f"| {c} {t} C | " + " | ".join(row) + " |")

    def drift(vals):
        vals = [v for v in vals if v]
        return (max(vals) - min(vals)) / np.mean(vals) * 100 if len(vals) > 1 else float("nan")
    lines += ["", "## Swing drift from -40 to 125 C ((max - min) / mean over the three temperatures)", "",
              "| what | corner | ideal loop % | circuit % |", "|---|---|---|---|"]
    for corner in ("typical", "slow"):
        for k in RING_CODES:
            lines.append(f"| ring swing, code {k} | {corner} | "
                         f"{drift([ring_sw[('ideal', corner, t, k)] for t in (-40, 27, 125)]):.1f} | "
                         f"{drift([ring_sw[('cell', corner, t, k)] for t in (-40, 27, 125)]):.1f} |")
        lines.append(f"| replica DC swing, code 15 (circuit) | {corner} | - | "
                     f"{drift([swing_dc[(corner, t, 15)] for t in (-40, 27, 125)]):.1f} |")
        lines.append(f"| lab 1 buffer swing | {corner} | "
                     f"{drift([lab1[('ideal', corner, t)] for t in (-40, 27, 125)]):.1f} | "
                     f"{drift([lab1[('cell', corner, t)] for t in (-40, 27, 125)]):.1f} |")
    lines += ["", "## Loop settling after a code step 0 -> 15 (VBP, 0.2 pF of row load on it)", "",
              "| condition | VBP before V | VBP after V | settled to 1 % of the step after | overshoot % |",
              "|---|---|---|---|---|"]
    for c, t in (("typical", 27), ("slow", -40), ("slow", 125)):
        d = np.loadtxt(OUT / "step" / f"step_{c}_{t}.dat")
        tt, v = d[:, 0], d[:, 1]
        before = v[tt < 10e-9][-1]
        after = v[-1]
        step = after - before
        outside = np.where(np.abs(v - after) > 0.01 * abs(step))[0]
        t_set = tt[outside[-1]] - 10e-9 if len(outside) else 0.0
        over = (np.max((v - after) * np.sign(step)) / abs(step) * 100) if step else 0.0
        lines.append(f"| {c} {t} C | {before:.3f} | {after:.3f} | {t_set * 1e9:.0f} ns | {over:.1f} |")
    lines += ["", "## What this says (written by hand from the tables above)", "",
              "- This first circuit does not hold the swing: the replica's DC swing runs from",
              "  0.03 V (typical 125 C, code 0) to 0.42 V (slow 125 C, code 15) where the ideal loop",
              "  holds 0.35 V, so the lab 1 buffer on it moves by 43 to 56 % from -40 to 125 C",
              "  (ideal loop: 4.4 to 6.7 %) and the ring stops at code 0 at typical 27 and 125 C.",
              "- Why (operating points in build/lab4_replica_bias/dc): at typical, low codes",
              "  need VBP near 0.6 V; the diode-connected PMOS that loads the second stage caps",
              "  it (0.459 V at 27 C, code 0, with the second stage's NMOS nearly off: its gate",
              "  0.396 V). At slow the loop does hold the replica at VREF (within 9 to 13 mV),",
              "  but VREF itself sits 0.39 to 0.405 V below VDD: the rppd at res_wcs (+10 %)",
              "  and the reference NMOS at a larger V_DS than the VBN mirror's. The code step",
              "  overshoots by 49 % at typical 27 C (0.2 pF on VBP): too little phase margin.",
              "- Next: a second stage with a PMOS current-source load (VBP from rail to rail), a",
              "  reference whose current tracks rppd (I = V / R of the same resistor), Miller",
              "  compensation across the",
              "  second stage; then the cell drawn (kind `bias`)."]
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
