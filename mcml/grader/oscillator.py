"""Benches and judges of kind `oscillator`: a ring DCO of MCML delay stages with a tail DAC.

ring_deck   the DUT (a ring block netlist, schematic or extracted) at one code, corner and
            temperature; VBN from the buffer's matched mirror (mcml/bench.py), VBP from an
            ideal replica loop whose replica is one delay stage of the datasheet's bench.stage
            (its hand CDL) held at a static input with the same code: the loop sets VBP so
            that stage's low output sits the target swing below VDD, so the swing holds at
            every code and the frequency follows the tail current.
            mode 'run': started by a short current kick into one output, frequency and
            swing measured over the last part of the run. mode 'startup': from rest (every
            node at 0 V, VDD and the code ramped in 1 ns, no kick, only a thermal-noise-sized
            current between the outputs): it must oscillate on its own.
analyse     zero crossings of the differential output (numpy) -> frequency, swing.
Judges: monotonic code-to-frequency, tuning range, swing, start-up (each fails on figures
out of its limit: tests/test_lab4.py).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..bench import _bias
from ..harness.corners import Corner
from ..harness.netlist import cdl_to_xdevices, read_subckt_ports
from ..harness.spice import model_lines

CODE_BITS = ("D0", "D1", "D2", "D3")
T_STEP = 2e-12
T_RUN = 12e-9            # a run; frequency and swing from its last MEASURE_FRACTION
MEASURE_FRACTION = 0.6
T_STARTUP = 60e-9        # start-up from rest: VDD ramps in 1 ns, oscillation judged over the
                         # last quarter (two periods of the slowest extracted code)
MIN_CROSSINGS = 4        # rising zero crossings a run must show in its measured part ...
STRETCH = 4              # ... or it is run again this many times as long
NOISE_RMS = 0.5e-6      # A: sqrt(4kT / 7 kOhm * 1 / (2 * T_STEP)) is about 0.5 uA
KICK = "PULSE(0 50u 100p 10p 10p 50p 1)"   # 50 uA for 50 ps out of one output: leaves the
                                           # metastable operating point of the ring


def code_levels(code: int, vdd: float) -> dict[str, float]:
    """CMOS code bits D0 (LSB) .. D3 at the rails."""
    return {b: vdd if (code >> k) & 1 else 0.0 for k, b in enumerate(CODE_BITS)}


def stage_replica_netlist(stage_cdl: Path, stage: str, out_dir: Path) -> Path:
    """The delay stage's hand CDL as ngspice X-device calls, subcircuit <stage>_rep."""
    import re
    text = cdl_to_xdevices(stage_cdl.read_text())
    text = re.sub(rf"(?im)^(\.subckt\s+){stage}\b", rf"\g<1>{stage}_rep", text)
    path = Path(out_dir) / f"{stage}_rep.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def replica_lines(ds: dict, rep_netlist: Path, stage: str, vdd: float, nets: dict) -> list[str]:
    """VBP from an ideal loop around one static delay stage on the same code (see module)."""
    from ..bench import AMP_GAIN, AMP_POLE_RC
    ports = read_subckt_ports(rep_netlist, f"{stage}_rep")
    swing = ds["targets"]["swing"]
    n = {"A_P": "vdd", "A_N": "rep_an", "Z_P": "rep_zp", "Z_N": "rep_zn", "VBN": "vbn",
         "VBP": "vbp", "VDD": "vdd", "VSS": "0"} | nets
    R, C = AMP_POLE_RC
    return [f".include {rep_netlist.resolve()}",
            "* VBP: ideal loop around one delay stage (its hand CDL) held with A high, same code:",
            "* the amplifier moves VBP until its low output Z_N sits the target swing below VDD",
            f"Vrep_an rep_an 0 {vdd - swing}",
            "Xrep " + " ".join(n[p] for p in ports) + f" {stage}_rep",
            f"Vref ref 0 {vdd - swing}",
            f"Bamp amp 0 V = max(0, min({vdd}, {vdd / 2} + {AMP_GAIN} * (v(rep_zn) - v(ref))))",
            f"Ramp amp vbp {R}", f"Camp vbp 0 {C}"]


def ring_deck(ds: dict, dut: Path, cell: str, rep_netlist: Path, stage: str,
              corner: Corner, temp: float, code: int, wave: str, mode: str = "run",
              vbp_mode: str = "ideal", vbp_cell: tuple | None = None, stretch: float = 1.0) -> str:
    """One ring run. dut: netlist holding subcircuit `cell` (ports by name: Z_P, Z_N, the
    code bits, VBN, VBP, VDD, VSS). vbp_mode 'ideal': the ideal loop above; 'cell': VBP
    from the replica-bias cell vbp_cell = (netlist, subckt) on the same code."""
    vdd = corner.vdd
    ports = read_subckt_ports(dut, cell)
    bits = code_levels(code, vdd)
    lines = [f"* ring: {cell} code {code}, {corner.name} ({corner.mos_lib_section}), "
             f"VDD {vdd} V, {temp} C, {mode}",
             model_lines(corner).rstrip(), f".include {Path(dut).resolve()}", f".temp {temp}",
             ".option rshunt=1e12   ; Magic leaves resistor bodies on C only"]
    if mode == "startup":
        lines.append(f"Vdd vdd 0 PWL(0 0 1n {vdd})")
    else:
        lines.append(f"Vdd vdd 0 {vdd}")
    code_nets = {}
    for b, v in bits.items():
        lines.append(f"V{b} {b.lower()} 0 {v}" if mode != "startup" or v == 0
                     else f"V{b} {b.lower()} 0 PWL(0 0 1n {v})")
        code_nets[b] = b.lower()
    bias_ds = {"targets": ds["targets"], "bench": {k: v for k, v in ds["bench"].items()
                                                    if k in ("mirror", "mirror_match", "vbn")}
               | {"vbp": "none"}}
    bias = _bias(bias_ds, vdd)
    lines += [l for l in bias if not l.startswith("Vbp ")]
    if vbp_mode == "ideal":
        lines += replica_lines(ds, rep_netlist, stage, vdd, code_nets)
    else:
        net, sub = vbp_cell
        bports = read_subckt_ports(net, sub)
        n = {"VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0"} | code_nets
        lines += [f".include {Path(net).resolve()}",
                  "Xbias " + " ".join(n[p] for p in bports) + f" {sub}"]
    nets = {"Z_P": "zp", "Z_N": "zn", "VBN": "vbn", "VBP": "vbp", "VDD": "vdd",
            "VSS": "vss_dut"} | code_nets
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{cell}: no ring bench net for ports {missing}")
    lines += ["Vmss vss_dut 0 0   ; DUT ground ammeter",
              "X" + "dut " + " ".join(nets[p] for p in ports) + f" {cell}",
              # the next stage's input load on the taps: lab 5's converter takes them
              ]
    if mode == "startup":
        # no kick: the ring's only start is noise, a white current between the output pins
        # of the size of the loads' thermal noise (4kT/R_D over the step's bandwidth)
        lines += [f"Inoise zp zn dc 0 trnoise({NOISE_RMS} {T_STEP} 0 0)",
                  f".tran {T_STEP} {T_STARTUP} uic"]
        t_end = T_STARTUP
    else:
        t_end = T_RUN * stretch
        lines += [f"Ikick zp 0 {KICK}", f".tran {T_STEP} {t_end}"]
    t0 = t_end * (1 - MEASURE_FRACTION)
    lines += [".control", "run",
              f"meas tran i_dut avg i(vmss) from={t0} to={t_end}",
              f"meas tran vbp_avg avg v(vbp) from={t0} to={t_end}",
              f"wrdata {wave} v(zp) v(zn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(path: Path, fraction: float = MEASURE_FRACTION) -> dict:
    """Frequency (mean period between rising zero crossings of V(Z_P) - V(Z_N)) and
    single-ended peak-to-peak swing of each output pin (the smaller), over the last
    `fraction` of the run. f is 0 when fewer than 2 crossings are there."""
    d = np.loadtxt(path)
    t, vp, vn = d[:, 0], d[:, 1], d[:, 3]
    keep = t >= t[-1] * (1 - fraction)
    t, vp, vn = t[keep], vp[keep], vn[keep]
    vd = vp - vn
    idx = np.where((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    swing = float(min(vp.max() - vp.min(), vn.max() - vn.min()))
    out = {"swing": swing, "crossings": int(len(idx)), "f": 0.0, "v_high": float(vp.max()),
           "v_low": float(vp.min())}
    if len(idx) >= 2:
        tc = t[idx] - vd[idx] * (t[idx + 1] - t[idx]) / (vd[idx + 1] - vd[idx])
        periods = np.diff(tc)
        out |= {"f": float(1 / periods.mean()), "jitter": float(periods.std() / periods.mean())}
    return out


# --- judges: rows are dicts with corner, temp, code, f (Hz), swing (V) -----------------
def _by_condition(rows: list[dict]) -> dict[tuple, list[dict]]:
    out: dict[tuple, list[dict]] = {}
    for r in rows:
        out.setdefault((r["corner"], r["temp"]), []).append(r)
    return {k: sorted(v, key=lambda r: r["code"]) for k, v in out.items()}


def judge_oscillates(rows: list[dict]) -> tuple[bool, str, list[str]]:
    """Every graded code oscillates at every condition (f found)."""
    bad = [f"code {r['code']} {r['corner']} {r['temp']} C: no oscillation" for r in rows
           if not r.get("f")]
    return not bad, (f"{len(rows)} runs oscillate" if not bad else f"{len(bad)} runs do not oscillate"), bad


def judge_monotonic(rows: list[dict]) -> tuple[bool, str, list[str]]:
    """f strictly rises with the code at every condition."""
    bad = []
    for (c, t), rs in _by_condition(rows).items():
        for a, b in zip(rs, rs[1:]):
            if not (b["f"] > a["f"] > 0):
                bad.append(f"{c} {t} C: code {a['code']} {a['f'] / 1e9:.3f} GHz -> "
                           f"code {b['code']} {b['f'] / 1e9:.3f} GHz")
    return not bad, ("monotonic at every condition" if not bad else f"{len(bad)} steps not rising"), bad


def tuning_ratios(rows: list[dict]) -> dict[tuple, float]:
    out = {}
    for k, rs in _by_condition(rows).items():
        fs = [r["f"] for r in rs]
        out[k] = (max(fs) / min(fs)) if min(fs) > 0 else 0.0
    return out


def judge_range(rows: list[dict], min_ratio: float) -> tuple[bool, str, list[str]]:
    """f(highest code) / f(lowest code) at least min_ratio at every condition."""
    ratios = tuning_ratios(rows)
    bad = [f"{c} {t} C: {r:.2f}:1 < {min_ratio}:1" for (c, t), r in ratios.items() if r < min_ratio]
    worst = min(ratios.values()) if ratios else 0.0
    return not bad, f"tuning range {worst:.2f}:1 at worst (limit {min_ratio}:1)", bad


def judge_swing(rows: list[dict], min_swing: float) -> tuple[bool, str, list[str]]:
    """Single-ended peak-to-peak swing of the outputs at least min_swing at every run."""
    bad = [f"code {r['code']} {r['corner']} {r['temp']} C: {r['swing']:.3f} V" for r in rows
           if r["swing"] < min_swing]
    worst = min((r["swing"] for r in rows), default=0.0)
    return not bad, f"swing {worst:.3f} V at worst (limit {min_swing} V)", bad


# --- a whole sweep (grader and reports) -------------------------------------------------
def sweep_netlist(gds: Path, cell: str, out_dir: Path) -> Path:
    """The netlist the sweep runs: Magic's extraction with devices and C (coupling kept),
    without wire R, as lab 2's sweep (mcml/study/sweep.py). The R+C netlist of the
    grader's extraction level holds 46,781 capacitors for mcml_dco4_1 (extresist splits
    every net) and one 12 ns run of it did not end within the 600 s limit; the C netlist
    holds 438 and runs in about a minute."""
    from ..harness.pex import extract
    return extract(Path(gds), cell, Path(out_dir) / "pex_c", resistance=False).netlist



STARTUP = (("typical", 27, 0), ("slow", -40, 0), ("slow", 125, 15))   # start-up from rest


def schematic_netlist(ds: dict, out_dir: Path) -> Path:
    """The ring's hand CDL for ngspice: its .INCLUDE of the stage's CDL replaced by that
    CDL in X-device form, every device line X-converted."""
    from ..cells import load_cell
    import re
    cell = load_cell(ds["cell"])
    stage = load_cell(ds["bench"]["stage"])
    text = re.sub(r"(?im)^\.include\s+\S+\s*$", lambda m: cdl_to_xdevices(stage.cdl.read_text()),
                  cell.cdl.read_text())
    path = Path(out_dir) / f"{ds['cell']}_sch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_to_xdevices(text))
    return path


def sweep(ds: dict, netlist: Path, out_dir: Path, jobs: int | None = None, codes=None,
          conditions=None, startup=STARTUP, progress: bool = True) -> dict:
    """Every code at every condition (default: the datasheet's corners x temperatures) and
    the start-up runs; rows of {corner, temp, code, f, swing, i_ring, vbp, ok, reason}."""
    from ..cells import load_cell
    from ..harness.corners import CORNERS
    from ..harness.spice import run_many
    out_dir = Path(out_dir)
    stage = ds["bench"]["stage"]
    rep = stage_replica_netlist(load_cell(stage).cdl, stage, out_dir)
    codes = list(range(16)) if codes is None else list(codes)
    c = ds["conditions"]
    conditions = conditions or [(k, t) for k in c["corners"] for t in c["temperatures"]]
    jobs_list, keys = [], []
    for corner, temp in conditions:
        for k in codes:
            tag = f"{corner}_{temp}_{k}"
            jobs_list.append((ring_deck(ds, netlist, ds["cell"], rep, stage, CORNERS[corner], temp,
                                        k, f"{tag}.dat"), out_dir / "runs", tag))
            keys.append(("run", corner, temp, k))
    for corner, temp, k in startup:
        tag = f"startup_{corner}_{temp}_{k}"
        jobs_list.append((ring_deck(ds, netlist, ds["cell"], rep, stage, CORNERS[corner], temp, k,
                                    f"{tag}.dat", mode="startup"), out_dir / "runs", tag))
        keys.append(("startup", corner, temp, k))
    results = run_many(jobs_list, workers=jobs, progress=progress)
    # a slow code shows too few periods in T_RUN: run it again STRETCH times as long
    again = [i for i, ((kind, *_), (_, rdir, tag), r) in enumerate(zip(keys, jobs_list, results))
             if kind == "run" and r.ok and analyse(rdir / f"{tag}.dat")["crossings"] < MIN_CROSSINGS]
    if again:
        redo = []
        for i in again:
            _, corner, temp, k = keys[i]
            tag = f"{corner}_{temp}_{k}_x{STRETCH}"
            redo.append((ring_deck(ds, netlist, ds["cell"], rep, stage, CORNERS[corner], temp, k,
                                   f"{tag}.dat", stretch=STRETCH), out_dir / "runs", tag))
        for i, job, r in zip(again, redo, run_many(redo, workers=jobs, progress=progress)):
            jobs_list[i], results[i] = job, r
    rows, starts = [], []
    for (kind, corner, temp, k), (_, rdir, tag), r in zip(keys, jobs_list, results):
        m = analyse(rdir / f"{tag}.dat", 0.25 if kind == "startup" else MEASURE_FRACTION) \
            if r.ok else {"f": 0.0, "swing": 0.0}
        row = {"corner": corner, "temp": temp, "code": k, "f": m["f"], "swing": m["swing"],
               "crossings": m.get("crossings", 0),
               "i_ring": abs(r.measures.get("i_dut", 0.0)), "vbp": r.measures.get("vbp_avg"),
               "ok": r.ok, "reason": r.reason}
        (starts if kind == "startup" else rows).append(row)
    return {"rows": rows, "startup": starts}


def judge_startup(starts: list[dict], min_swing: float) -> tuple[bool, str, list[str]]:
    """Each start-up run oscillates from rest with at least min_swing at its end."""
    bad = [f"{r['corner']} {r['temp']} C code {r['code']}: f {r['f'] / 1e9:.3f} GHz, "
           f"swing {r['swing']:.3f} V" for r in starts if not r["f"] or r["swing"] < min_swing]
    detail = "from rest (VDD ramped, nodes at 0 V, noise only): " + ", ".join(
        f"{r['corner']} {r['temp']} C code {r['code']} {r['f'] / 1e9:.2f} GHz {r['swing']:.3f} V"
        for r in starts)
    return not bad, detail, bad


def judge(name: str, ds: dict, res: dict) -> tuple[bool, str, list[str]]:
    t = ds["targets"]
    rows = res["rows"]
    if name == "oscillation":
        return judge_oscillates(rows)
    if name == "monotonic":
        return judge_monotonic(rows)
    if name == "range":
        return judge_range(rows, t["min_ratio"])
    if name == "swing":
        return judge_swing(rows, t["min_swing"])
    if name == "startup":
        return judge_startup(res["startup"], t["min_swing"])
    raise ValueError(f"no oscillator judge {name!r}")
