"""A replica-bias circuit for VBP, on the schematic (issue 11, the replica-bias step): what
the ideal loop of the benches becomes in silicon.

    python -m mcml.study.replica_bias [--jobs 2]   -> reports/lab4_replica_bias.md

Circuit (CIRCUIT_CDL, ports VBN VBP VDD VSS; the tail current of the row comes in on VBN):
- replica half circuit of the lab 1 buffer as its cells draw it: one triode load on VBP,
  one pair device with its gate at VDD, the two tail halves on VBN; its drain REP sits
  one swing below VDD when VBP is right;
- reference VREF from a ratio of 13 equal rhigh units, 4 from VDD to VREF and 9 to VSS:
  VDD - VREF = 4/13 VDD, which neither temperature nor cornerRES moves (a ratio of one
  resistor type); 4/13 of 1.2 V and 1.08 V is the 0.35 V target +5.5 % and -5.1 % (the
  swing follows the supply; at fast, 1.32 V, it is +16 %, outside the 10 % tolerance);
- amplifier: a symmetrical (current-mirror) OTA of sg13_lv devices, one high-impedance
  node G: NMOS pair (REP on the side that pushes G up, VREF on the other) with a tail on
  VBN, PMOS diodes mirrored 1:1 to G and, through an NMOS mirror (L 2: its output sits
  at G, its diode at V_GS, and DIBL at L 0.5 gave a temperature-dependent offset), 1:1
  from G; G carries an NMOS gate capacitor (the loop's dominant pole);
- VBP from an NMOS source follower on G with a sink on VBN: at slow 125 C VBP must sit
  about 0.03 V above VSS, where an OTA output would be in triode and lose its gain;
  the follower keeps G near 0.3 V there and gives the row's VBP capacitance a low
  impedance (its pole is the loop's second, far above the crossover).
Loop sign: REP high (too little drop) -> G and VBP up -> less V_SG on the load -> more
drop: negative feedback.

Measured: the replica's DC swing VDD - V(REP) and a static lab 1 buffer's DC swing, with
the bench's ideal loop and with this circuit; the lab 1 fan-out-of-one bench's swing in
transient with each; the ring (mcml_dco4_1 hand CDL) at code 15 with each; typical and
slow, -40/27/125 C; the loop gain broken at the OTA's REP input (crossover, phase margin,
DC gain) for 0.05, 0.2 and 1 pF on VBP; settling of VBP after a 40 -> 50 uA step of the
tail reference (I_SS); start-up from rest; the DC at the fast corner and at every
cornerMOSlv x cornerRES at 27 C (shown, not judged). Judged (judge_swing, judge_loop):
DC swing within the buffer's tolerance and drifting at most DRIFT_MAX from -40 to 125 C,
phase margin at least PM_MIN at C_ROW, VBP settled at the end of the step run.
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from ..cells import load_cell
from ..grader import oscillator as osc
from ..harness.common import BUILD
from ..harness.corners import CORNERS, corner_matrix
from ..harness.netlist import cdl_to_xdevices
from ..harness.spice import model_lines, run_many

REPO = Path(__file__).resolve().parents[2]
OUT = BUILD / "lab4_replica_bias"
REPORT = REPO / "reports" / "lab4_replica_bias.md"
STAGE = "mcml_dco_stage_1"
BLOCK = "mcml_dco4_1"
BUFFER = "mcml_buf_pmos_1"
SUBCKT = "rbias"
C_ROW = 0.2e-12            # F: the VBP track of a row (48 stages' loads, two gates each)
C_ROWS_AC = (0.05e-12, 0.2e-12, 1.0e-12)
STEP = (40e-6, 50e-6, 20e-9)   # I_SS before, after, when (s)
T_STEP_RUN = 300e-9

CIRCUIT_CDL = """\
.SUBCKT rbias VBN VBP VDD VSS
* fingers no taller than the library's cells already draw in each band (NMOS 0.72, PMOS 1.0 um)
* replica half circuit of mcml_buf_pmos_1: load on VBP, pair device on, tail halves on VBN
MRL REP VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MRP REP VDD RS VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
MRT1 RS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MRT2 RS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* reference: 4 of 13 equal rhigh units from VDD to VREF, 9 from VREF to VSS
RU1 VDD RT1 VSS rhigh w=0.5u l=3.0u
RU2 RT1 RT2 VSS rhigh w=0.5u l=3.0u
RU3 RT2 RT3 VSS rhigh w=0.5u l=3.0u
RU4 RT3 VREF VSS rhigh w=0.5u l=3.0u
RD1 VREF RB1 VSS rhigh w=0.5u l=3.0u
RD2 RB1 RB2 VSS rhigh w=0.5u l=3.0u
RD3 RB2 RB3 VSS rhigh w=0.5u l=3.0u
RD4 RB3 RB4 VSS rhigh w=0.5u l=3.0u
RD5 RB4 RB5 VSS rhigh w=0.5u l=3.0u
RD6 RB5 RB6 VSS rhigh w=0.5u l=3.0u
RD7 RB6 RB7 VSS rhigh w=0.5u l=3.0u
RD8 RB7 RB8 VSS rhigh w=0.5u l=3.0u
RD9 RB8 VSS VSS rhigh w=0.5u l=3.0u
* symmetrical OTA: REP raises G, VREF lowers it; tail on VBN
MA1 D1 REP AT VSS sg13_lv_nmos W=1.0u L=1.0u ng=2
MA2 D2 VREF AT VSS sg13_lv_nmos W=1.0u L=1.0u ng=2
MAT AT VBN VSS VSS sg13_lv_nmos W=0.32u L=4.0u ng=1
MP1 D1 D1 VDD VDD sg13_lv_pmos W=1.0u L=0.5u ng=1
MP3 G D1 VDD VDD sg13_lv_pmos W=1.0u L=0.5u ng=1
MP2 D2 D2 VDD VDD sg13_lv_pmos W=1.0u L=0.5u ng=1
MP4 M D2 VDD VDD sg13_lv_pmos W=1.0u L=0.5u ng=1
* the NMOS mirror long: its output sits at G, its diode at V_GS (DIBL at L 0.5 gave
* 17 to 25 mV of offset at typical, moving with temperature: scratch runs)
MN5 M M VSS VSS sg13_lv_nmos W=1.0u L=2.0u ng=2
MN6 G M VSS VSS sg13_lv_nmos W=1.0u L=2.0u ng=2
* dominant pole: gate capacitor on G
MCG VSS G VSS VSS sg13_lv_nmos W=4.8u L=5.0u ng=8
* VBP: source follower on G, sink on VBN
MF VDD G VBP VSS sg13_lv_nmos W=2.0u L=0.5u ng=4
MFS VBP VBN VSS VSS sg13_lv_nmos W=0.64u L=1.0u ng=1
.ENDS
"""
# the OTA's input pair: the loop-gain bench cuts the gate of the one on REP
LOOP_INPUTS = ("MA1", "MA2")


def circuit_cdl() -> str:
    return CIRCUIT_CDL


def broken_loop(cdl: str, sub: str = SUBCKT) -> str:
    """The circuit with the OTA's REP input cut out to a new port X (subckt <sub>_brk)."""
    out, cut = [], []
    for line in cdl.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1] == sub:
            line = line.replace(f" {sub} ", f" {sub}_brk ", 1) + " X"
        elif w and w[0].upper() in LOOP_INPUTS and w[2] == "REP":
            w[2] = "X"
            line = " ".join(w)
            cut.append(w[0])
        out.append(line)
    if len(cut) != 1:
        raise ValueError(f"the OTA's inputs {LOOP_INPUTS} have {len(cut)} gates on REP, not one")
    return "\n".join(out) + "\n"


def files(out: Path, cdl: str | None = None) -> dict[str, Path]:
    """The netlists the benches include (the circuit from `cdl`, default CIRCUIT_CDL)."""
    out.mkdir(parents=True, exist_ok=True)
    cdl = cdl or circuit_cdl()
    f = {"bias": out / "rbias.spice", "brk": out / "rbias_brk.spice",
         "buffer": out / f"{BUFFER}_sch.spice"}
    f["bias"].write_text(cdl_to_xdevices(cdl))
    f["brk"].write_text(cdl_to_xdevices(broken_loop(cdl)))
    f["buffer"].write_text(cdl_to_xdevices(load_cell(BUFFER).cdl.read_text()))
    f["ring"] = osc.schematic_netlist(load_cell(BLOCK).datasheet, out)
    f["rep"] = osc.stage_replica_netlist(load_cell(STAGE).cdl, STAGE, out)
    return f


def _bias_lines(mode: str, vdd: float, i_ss=None) -> list[str]:
    """VBN from the buffer's matched mirror; VBP from the ideal loop ('ideal') or left to
    the circuit ('cell'). i_ss: a PWL text for the reference current instead of I_SS."""
    from ..bench import _bias
    ds = load_cell(BUFFER).datasheet
    if mode == "cell":
        ds = ds | {"bench": ds["bench"] | {"vbp": "none"}}
    lines = [l for l in _bias(ds, vdd) if not (mode == "cell" and l.startswith("Vbp "))]
    if i_ss:
        lines = [re.sub(r"^(Iref vdd vbn) \S+$", rf"\1 {i_ss}", l) for l in lines]
    return lines


def _corner(name: str):
    """A named corner of the benches (typical, slow, fast) or of the corner matrix (tt_wcs)."""
    return CORNERS.get(name) or {c.name: c for c in corner_matrix()}[name]


def _head(f: dict, corner: str, temp: float, title: str) -> tuple[list[str], float]:
    c = _corner(corner)
    return [f"* replica bias {title}: {corner} {temp} C", model_lines(c).rstrip(),
            f".include {f['bias'].resolve()}", f".include {f['brk'].resolve()}",
            f".include {f['buffer'].resolve()}", f".temp {temp}",
            # without it the first operating-point try from zero is singular at an rhigh's
            # internal node (gmin stepping then converges to the same point)
            ".option rshunt=1e12", f"Vdd vdd 0 {c.vdd}"], c.vdd


def dc_deck(f: dict, corner: str, temp: float, mode: str) -> str:
    """Operating point: the replica's swing and a static lab 1 buffer's (A high) swing."""
    L, vdd = _head(f, corner, temp, f"DC {mode}")
    swing = load_cell(BUFFER).datasheet["targets"]["swing"]
    L += _bias_lines(mode, vdd)
    rep = "rep" if mode == "ideal" else "xb.rep"
    if mode == "cell":
        L.append(f"Xb vbn vbp vdd 0 {SUBCKT}")
    L += [f"Va_n a_n 0 {vdd - swing}",
          f"Xbuf vdd a_n zp zn vbn vbp vdd 0 {BUFFER}",
          ".op", ".control", "run", f"let swing = {vdd} - v({rep})",
          f"let buf_swing = {vdd} - v(zn)", "let vbp_v = v(vbp)"]
    if mode == "cell":
        L += [f"let vref_drop = {vdd} - v(xb.vref)", "let g_v = v(xb.g)",
              "print swing buf_swing vbp_v vref_drop g_v"]
    else:
        L.append("print swing buf_swing vbp_v")
    return "\n".join(L + [".endc", ".end"]) + "\n"


def ac_deck(f: dict, corner: str, temp: float, c_row: float) -> str:
    """Loop gain T = -V(REP) / V(X), the loop cut at the OTA's REP input (DC closed
    through a large inductor, the test signal through a large capacitor)."""
    L, vdd = _head(f, corner, temp, f"loop gain, {c_row * 1e12:g} pF on VBP")
    L += _bias_lines("cell", vdd)
    L += [f"Xb vbn vbp vdd 0 x {SUBCKT}_brk", f"Cvbp vbp 0 {c_row}",
          "Lbrk xb.rep x 1e6", "Vinj inj 0 dc 0 ac 1", "Cinj x inj 1",
          ".ac dec 40 1e3 1e10", ".control", "run", "let tl = -v(xb.rep) / v(x)",
          "let mag = db(tl)", "let ph = 180 / pi * cph(tl)",
          "meas ac dc_gain find mag at=1e3", "meas ac ph_dc find ph at=1e3",
          "meas ac fc when mag=0", "meas ac ph_fc find ph when mag=0",
          "let pm = 180 + ph_fc - ph_dc", "print dc_gain ph_dc fc ph_fc pm", ".endc", ".end"]
    return "\n".join(L) + "\n"


def step_deck(f: dict, corner: str, temp: float, wave: str) -> str:
    """VBP (0.2 pF of row on it) after the tail reference steps from 40 to 50 uA."""
    a, b, t0 = STEP
    L, vdd = _head(f, corner, temp, "I_SS step")
    L += _bias_lines("cell", vdd, i_ss=f"PWL(0 {a} {t0} {a} {t0 + 0.1e-9} {b})")
    L += [f"Xb vbn vbp vdd 0 {SUBCKT}", f"Cvbp vbp 0 {C_ROW}",
          f".tran 100p {T_STEP_RUN}", ".control", "run", f"wrdata {wave} v(vbp) v(xb.rep)",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def startup_deck(f: dict, corner: str, temp: float, wave: str) -> str:
    """From rest: VDD and the tail reference ramp up together from zero in T_RAMP; VBP
    (0.2 pF of row on it) must end where the operating point puts it."""
    L, vdd = _head(f, corner, temp, "start-up from rest")
    i_ss = load_cell(BUFFER).datasheet["targets"]["i_ss"]
    L[-1] = f"Vdd vdd 0 PWL(0 0 {T_RAMP} {vdd})"
    L += _bias_lines("cell", vdd, i_ss=f"PWL(0 0 {T_RAMP} {i_ss})")
    L += [f"Xb vbn vbp vdd 0 {SUBCKT}", f"Cvbp vbp 0 {C_ROW}",
          f".tran 100p {T_START_RUN}", ".control", "run", f"wrdata {wave} v(vbp) v(xb.rep)",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


T_RAMP, T_START_RUN = 100e-9, 600e-9
CONDITIONS = [(c, t) for c in ("typical", "slow") for t in (-40, 27, 125)]
# DC only, for information: the fast corner's 1.32 V puts 4/13 VDD above the tolerance;
# every cornerMOSlv x cornerRES at 27 C (the reference is a ratio: cornerRES must not move it)
FAST = [("fast", t) for t in (-40, 27, 125)]
MATRIX = [(c.name, 27) for c in corner_matrix()]
TEMPS = (-40, 27, 125)
RING_CODE = 15           # 17 units of 1/16 of the buffer's tail: the replica's current


def lab1_deck(mode: str, f: dict, corner: str, temp: float) -> str:
    """Lab 1's fan-out-of-one bench on mcml_buf_pmos_1's hand CDL, VBP from the bench's
    ideal loop (mode 'ideal') or from the replica-bias circuit ('cell')."""
    from .. import bench
    ds = load_cell(BUFFER).datasheet
    if mode == "cell":
        ds = ds | {"bench": ds["bench"] | {"vbp": "replica_cell", "vbp_cell": {
            "netlist": str(f["bias"].resolve()), "subckt": SUBCKT}}}
    return bench.delay_deck(ds, f["buffer"], CORNERS[corner], temp)


def settling(path: Path, t0: float) -> dict:
    """Before/after levels of VBP, the time after t0 it last leaves 1 % of the step, and
    the overshoot beyond the final level in % of the step."""
    import numpy as np
    d = np.loadtxt(path)
    tt, v = d[:, 0], d[:, 1]
    before, after = v[tt < t0][-1], v[-1]
    step = after - before
    outside = np.where(np.abs(v - after) > 0.01 * abs(step))[0]
    return {"before": before, "after": after, "step": step,
            "t_settle": tt[outside[-1]] - t0 if len(outside) else 0.0,
            "overshoot": float(np.max((v - after) * np.sign(step)) / abs(step) * 100) if step else 0.0,
            # still moving at the end: the last 10 % of the run against the step
            "tail_drift": float(np.ptp(v[tt > tt[-1] * 0.9]) / abs(step)) if step else 0.0}


DRIFT_MAX = 5.0     # %, swing drift -40..125 C with the replica bias (issue 11)
PM_MIN = 45.0       # deg, phase margin with C_ROW on VBP
RING_MAX = 0.002    # the last 10 % of the step run may move VBP by this much of the step


def judge_swing(swings: dict, target: float, tolerance: float) -> list[str]:
    """swings {(corner, temp): DC swing V}: each within tolerance (relative) of the target,
    and per corner a drift over temperature of at most DRIFT_MAX. Returns the failures."""
    fails = [f"{c} {t} C: swing {v if v is None else round(v, 4)} V not within "
             f"{tolerance:.0%} of {target} V" for (c, t), v in swings.items()
             if v is None or abs(v - target) > tolerance * target]
    for corner in sorted({c for c, _ in swings}):
        d = drift([v for (c, _), v in swings.items() if c == corner])
        if not d <= DRIFT_MAX:
            fails.append(f"{corner}: swing drift {d:.1f} % over {DRIFT_MAX} %")
    return fails


def judge_loop(pms: dict, settles: dict) -> list[str]:
    """pms {(corner, temp): phase margin deg}, settles {(corner, temp): settling()}: a
    margin of at least PM_MIN, and VBP settled (no ringing or creeping at the end)."""
    fails = [f"{k[0]} {k[1]} C: phase margin {pm} deg under {PM_MIN}" for k, pm in pms.items()
             if pm is None or pm < PM_MIN]
    fails += [f"{k[0]} {k[1]} C: VBP still moving at the end of the step run "
              f"({s['tail_drift']:.1%} of the step)" for k, s in settles.items()
              if s is None or s["tail_drift"] > RING_MAX]
    return fails


def drift(vals) -> float:
    """(max - min) / mean in %, over the values that exist."""
    import numpy as np
    vals = [v for v in vals if v]
    return (max(vals) - min(vals)) / np.mean(vals) * 100 if len(vals) > 1 else float("nan")


def _from_log(run_dir: Path, name: str):
    """A finished run's result read back from its log (the report regenerated, not rerun)."""
    from ..harness.spice import SpiceResult, _fatal_reason, parse_measures
    log_path = run_dir / f"{name}.log"
    log = log_path.read_text() if log_path.is_file() else ""
    reason = _fatal_reason(log) if log else "no log"
    return SpiceResult(name, not reason, parse_measures(log), log, reason, run_dir=run_dir)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--resume", action="store_true",
                    help="take the runs whose log is there from that log, run only the rest")
    a = ap.parse_args(argv)
    f = files(OUT)
    ds_ring = load_cell(BLOCK).datasheet
    jobs = []
    for c, t in CONDITIONS:
        for mode in ("ideal", "cell"):
            jobs.append((dc_deck(f, c, t, mode), OUT / "dc", f"dc_{mode}_{c}_{t}"))
            jobs.append((lab1_deck(mode, f, c, t), OUT / "lab1" / f"{mode}_{c}_{t}", "delay"))
            tag = f"ring_{mode}_{c}_{t}"
            jobs.append((osc.ring_deck(ds_ring, f["ring"], BLOCK, f["rep"], STAGE, CORNERS[c], t,
                                       RING_CODE, f"{tag}.dat", vbp_mode=mode,
                                       vbp_cell=(f["bias"], SUBCKT)), OUT / "ring", tag))
        for cr in C_ROWS_AC:
            jobs.append((ac_deck(f, c, t, cr), OUT / "ac", f"ac_{c}_{t}_{cr * 1e12:g}pF"))
        jobs.append((step_deck(f, c, t, f"step_{c}_{t}.dat"), OUT / "step", f"step_{c}_{t}"))
        jobs.append((startup_deck(f, c, t, f"start_{c}_{t}.dat"), OUT / "start", f"start_{c}_{t}"))
    for c, t in FAST:
        for mode in ("ideal", "cell"):
            jobs.append((dc_deck(f, c, t, mode), OUT / "dc", f"dc_{mode}_{c}_{t}"))
    for c, t in MATRIX:
        jobs.append((dc_deck(f, c, t, "cell"), OUT / "dc", f"dc_cell_{c}_{t}"))
    import time
    t_start = time.monotonic()
    done = {i: _from_log(d, name) for i, (_, d, name) in enumerate(jobs)
            if a.resume and (d / f"{name}.log").is_file()}
    todo = [i for i in range(len(jobs)) if i not in done]
    done |= dict(zip(todo, run_many([jobs[i] for i in todo], workers=a.jobs, progress=True)))
    results = [done[i] for i in range(len(jobs))]
    res = {(f"lab1_{d.name}" if name == "delay" else name): r
           for (_, d, name), r in zip(jobs, results)}
    runtime = OUT / "runtime.txt"
    if todo:
        took = f"{(time.monotonic() - t_start) / 60:.1f} min on {a.jobs} jobs"
        if done and runtime.is_file() and len(todo) < len(jobs):
            took = f"{runtime.read_text().strip()}, then {len(todo)} more in {took}"
        runtime.write_text(took + "\n")
    took = runtime.read_text().strip() if runtime.is_file() else "run time not recorded"
    bad = [k for k, r in res.items() if not r.ok]

    def m(key, name):
        r = res[key]
        return r.measures.get(name) if r.ok else None

    def fmt(v, spec=".4f"):
        return "error" if v is None else format(v, spec)

    lines = ["# Lab 4: a replica-bias circuit for VBP (schematic, no layout yet)", "",
             "Generated by `python -m mcml.study.replica_bias` (mcml/study/replica_bias.py; its",
             "docstring describes the circuit, `CIRCUIT_CDL` is its netlist). Schematic only:",
             f"nothing here is extracted. {len(jobs)} ngspice runs, {took}; runs that failed: "
             f"{', '.join(bad) if bad else 'none'}.", "",
             "## DC: replica swing VDD - V(REP), static lab 1 buffer swing VDD - V(Z_N) (A high), VBP",
             "", "Ideal: the benches' ideal loop (VREF = VDD - 0.35 V). Circuit: `rbias`, whose "
             "reference is 4/13 VDD below VDD. The fast rows (mos_ff, res_bcs, 1.32 V) are shown, "
             "not judged: issue 11 grades typical and slow.", "",
             "| condition | ideal: replica / buffer / VBP V | circuit: replica / buffer / VBP V "
             "| circuit: VDD - VREF / G V |", "|---|---|---|---|"]
    for c, t in CONDITIONS + FAST:
        i, k = f"dc_ideal_{c}_{t}", f"dc_cell_{c}_{t}"
        lines.append(f"| {c} {t} C | {fmt(m(i, 'swing'))} / {fmt(m(i, 'buf_swing'))} / "
                     f"{fmt(m(i, 'vbp_v'), '.3f')} | {fmt(m(k, 'swing'))} / "
                     f"{fmt(m(k, 'buf_swing'))} / {fmt(m(k, 'vbp_v'), '.3f')} | "
                     f"{fmt(m(k, 'vref_drop'))} / {fmt(m(k, 'g_v'), '.3f')} |")
    lines += ["", "## Lab 1 buffer, fan-out-of-one bench (hand CDL, transient, 1 ns bits): swing V",
              "", "| condition | ideal loop | circuit |", "|---|---|---|"]
    for c, t in CONDITIONS:
        lines.append(f"| {c} {t} C | {fmt(m(f'lab1_ideal_{c}_{t}', 'swing'))} | "
                     f"{fmt(m(f'lab1_cell_{c}_{t}', 'swing'))} |")
    lines += ["", f"## Ring (mcml_dco4_1 hand CDL) at code {RING_CODE}: frequency GHz / swing V", "",
              "The circuit's replica carries the buffer's 50 uA; code 15 is 17/16 of it. Lower "
              "codes need a replica that follows the code (not this cell).", "",
              "| condition | ideal loop (stage replica, same code) | circuit |", "|---|---|---|"]
    ring = {}
    for c, t in CONDITIONS:
        row = []
        for mode in ("ideal", "cell"):
            tag = f"ring_{mode}_{c}_{t}"
            r = osc.analyse(OUT / "ring" / f"{tag}.dat") if res[tag].ok else None
            ring[(mode, c, t)] = r["swing"] if r else None
            row.append(f"{r['f'] / 1e9:.3f} / {r['swing']:.3f}" if r else "error")
        lines.append(f"| {c} {t} C | " + " | ".join(row) + " |")
    lines += ["", "## Swing drift from -40 to 125 C ((max - min) / mean over the three temperatures)",
              "", "| what | corner | ideal loop % | circuit % |", "|---|---|---|---|"]
    summary = {}
    for corner in ("typical", "slow"):
        rows = [("replica DC swing", lambda mode, t: m(f"dc_{mode}_{corner}_{t}", "swing")),
                ("lab 1 buffer DC swing", lambda mode, t: m(f"dc_{mode}_{corner}_{t}", "buf_swing")),
                ("lab 1 buffer swing, transient", lambda mode, t: m(f"lab1_{mode}_{corner}_{t}", "swing")),
                (f"ring swing, code {RING_CODE}", lambda mode, t: ring[(mode, corner, t)])]
        for what, get in rows:
            di, dc = (drift([get(mode, t) for t in TEMPS]) for mode in ("ideal", "cell"))
            summary[(what, corner)] = dc
            lines.append(f"| {what} | {corner} | {di:.1f} | {dc:.1f} |")
    lines += ["", "## Loop gain, cut at the OTA's REP input", "",
              "| condition | VBP load pF | DC gain dB | crossover MHz | phase margin deg |",
              "|---|---|---|---|---|"]
    pms = []
    for c, t in CONDITIONS:
        for cr in C_ROWS_AC:
            k = f"ac_{c}_{t}_{cr * 1e12:g}pF"
            fc = m(k, "fc")
            pm = m(k, "pm")
            if cr == C_ROW and pm is not None:
                pms.append(pm)
            lines.append(f"| {c} {t} C | {cr * 1e12:g} | {fmt(m(k, 'dc_gain'), '.1f')} | "
                         f"{fmt(fc and fc / 1e6, '.1f')} | {fmt(pm, '.0f')} |")
    lines += ["", f"## Settling of VBP after the tail reference steps {STEP[0] * 1e6:g} -> "
              f"{STEP[1] * 1e6:g} uA ({C_ROW * 1e12:g} pF on VBP)", "",
              "| condition | VBP before V | VBP after V | settled to 1 % of the step after | "
              "overshoot % | movement in the last 10 % of the run, % of the step |",
              "|---|---|---|---|---|---|"]
    settles = {}
    for c, t in CONDITIONS:
        settles[(c, t)] = None
        if not res[f"step_{c}_{t}"].ok:
            lines.append(f"| {c} {t} C | error | | | | |")
            continue
        s = settles[(c, t)] = settling(OUT / "step" / f"step_{c}_{t}.dat", STEP[2])
        lines.append(f"| {c} {t} C | {s['before']:.3f} | {s['after']:.3f} | "
                     f"{s['t_settle'] * 1e9:.0f} ns | {s['overshoot']:.1f} | {s['tail_drift'] * 100:.2f} |")
    lines += ["", f"## Start-up from rest (VDD and I_SS ramp from zero in {T_RAMP * 1e9:g} ns, "
              f"{C_ROW * 1e12:g} pF on VBP)", "",
              "| condition | VBP at the end V | VBP of the operating point V | within 1 % of the "
              "operating point's VDD - VBP from |", "|---|---|---|---|"]
    import numpy as np
    for c, t in CONDITIONS:
        op = m(f"dc_cell_{c}_{t}", "vbp_v")
        if not res[f"start_{c}_{t}"].ok or op is None:
            lines.append(f"| {c} {t} C | error | {fmt(op, '.3f')} | |")
            continue
        d = np.loadtxt(OUT / "start" / f"start_{c}_{t}.dat")
        tt, v = d[:, 0], d[:, 1]
        band = 0.01 * (_corner(c).vdd - op)
        out = np.where(np.abs(v - op) > band)[0]
        when = f"{tt[out[-1]] * 1e9:.0f} ns" if len(out) and out[-1] < len(tt) - 1 else \
            ("not within it at the end" if len(out) else "the start")
        lines.append(f"| {c} {t} C | {v[-1]:.3f} | {op:.3f} | {when} |")
    lines += ["", "## Every cornerMOSlv x cornerRES at 27 C, circuit, DC (shown, not judged)", "",
              "| corner | VDD V | VDD - VREF V | replica swing V | static buffer swing V | VBP V |",
              "|---|---|---|---|---|---|"]
    for c, t in MATRIX:
        k = f"dc_cell_{c}_{t}"
        lines.append(f"| {c} | {_corner(c).vdd} | {fmt(m(k, 'vref_drop'))} | {fmt(m(k, 'swing'))} | "
                     f"{fmt(m(k, 'buf_swing'))} | {fmt(m(k, 'vbp_v'), '.3f')} |")
    ds_buf = load_cell(BUFFER).datasheet
    target, tol = ds_buf["targets"]["swing"], ds_buf["tolerance"]["swing"]
    fails = []
    for what, key in (("replica", "swing"), ("static buffer", "buf_swing")):
        fails += [f"{what}: {x}" for x in judge_swing(
            {(c, t): m(f"dc_cell_{c}_{t}", key) for c, t in CONDITIONS}, target, tol)]
    fails += judge_loop({(c, t): m(f"ac_{c}_{t}_{C_ROW * 1e12:g}pF", "pm") for c, t in CONDITIONS},
                        {(c, t): s for (c, t), s in settles.items()})
    worst = max(summary[(w, c)] for w in ("replica DC swing", "lab 1 buffer DC swing")
                for c in ("typical", "slow"))
    ok = [s for s in settles.values() if s]
    lines += ["", "## Verdict (mcml.study.replica_bias.judge_swing, judge_loop)", "",
              f"- DC swing drift -40..125 C with the circuit, replica and static buffer, worst of "
              f"typical and slow: {worst:.1f} % (at most {DRIFT_MAX:g} %); every DC swing within "
              f"{tol:.0%} of {target} V.",
              f"- Lab 1 buffer swing in transient, drift with the circuit: "
              f"{summary[('lab 1 buffer swing, transient', 'typical')]:.1f} % typical, "
              f"{summary[('lab 1 buffer swing, transient', 'slow')]:.1f} % slow (the ideal loop's "
              "column above: the bench's own settling at 1 ns bits is in both; not judged).",
              f"- Phase margin with {C_ROW * 1e12:g} pF on VBP: at least {min(pms):.0f} deg "
              f"(at least {PM_MIN:g})." if pms else "- Phase margin: no run.",
              (f"- Settling after the I_SS step: at most {max(s['t_settle'] for s in ok) * 1e9:.0f} ns "
               f"to 1 %, overshoot at most {max(s['overshoot'] for s in ok):.1f} %.") if ok
              else "- Settling: no run.",
              "- " + ("PASS: every judge holds." if not fails else
                      "FAIL: " + "; ".join(fails))]
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if not (bad or fails) else 1


if __name__ == "__main__":
    raise SystemExit(main())
