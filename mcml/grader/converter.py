"""Levels of kind `converter` (MCML in, full-swing CMOS out) on the extracted netlist, at
every datasheet condition, from one transient bench a condition:

  ideal differential source (MCML levels, 30 ps edges) -> the driver cell (bench.driver,
  our MCML buffer, its hand-written CDL) -> the converter under test -> D of the kit's
  flip-flop (bench.flop, the kit's own spice netlist from $PDK_ROOT, included as it is)

The source first toggles as a clock at the datasheet's rate (targets.rate: period 1/rate)
for SQUARE_PERIODS periods, then sends DATA, one bit a period, while the flip-flop is
clocked at the same rate, its rising edge CLK_PHASE of a period into each bit.

  function  Z at the end of every data bit against the cell's Verilog model (Z = A_P)
  swing     full swing: every high level of Z at least (1 - tolerance.full_swing) VDD and
            every low level at most tolerance.full_swing VDD; the tail current (mean of
            quiet windows, the inverters idle, as many with A high as low) within
            tolerance.i_ss of targets.i_ss
  duty      duty cycle of Z over the last clock periods within targets.duty
  delay     input crossing (differential, at the converter's pins) to Z at VDD/2, rising
            and falling, at most targets.max_tpd for the corner
  capture   the flip-flop's Q after each clock edge equals the bit it sampled
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import bench, kit
from ..harness import spice
from ..harness.netlist import cdl_to_xdevices, read_subckt_ports
from .function import conditions

SQUARE_PERIODS = 4          # clock periods at the rate; duty and delay from the last two
MEASURED_PERIODS = 2
DATA = (1, 1, 0, 1, 0, 0, 0, 1, 0, 1)   # runs and isolated bits, both polarities
T0 = 0.3e-9                 # first source edge
CLK_PHASE = 0.65            # flip-flop's rising edge into each data bit (fraction of a period)
STEP = 10e-12               # largest time step (meas interpolates between steps)
LEVEL_WINDOW = (0.25, 0.05)  # a level: averaged from this fraction of a period before a bit's end to this


def _period(ds: dict) -> float:
    return 1.0 / ds["targets"]["rate"]


def events(ds: dict) -> tuple[list[tuple[float, int]], float, float]:
    """(source bits [(t, bit)], start of the data section, end of the run)."""
    T = _period(ds)
    ev = [(T0 + k * T / 2, 1 - k % 2) for k in range(2 * SQUARE_PERIODS)]
    t_data = T0 + SQUARE_PERIODS * T
    ev += [(t_data + k * T, b) for k, b in enumerate(DATA)]
    return ev, t_data, t_data + (len(DATA) + 1) * T


def _schematic(cell_name: str, folder: Path) -> tuple[Path, list[str]]:
    """A registry cell's hand-written CDL as ngspice reads it, subcircuit <name>_sch."""
    from ..cells import load_cell
    text = cdl_to_xdevices(load_cell(cell_name).cdl.read_text())
    text = re.sub(rf"(?im)^(\.subckt\s+){cell_name}\b", rf"\g<1>{cell_name}_sch", text)
    path = Path(folder).resolve() / f"{cell_name}_sch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, read_subckt_ports(path, f"{cell_name}_sch")


def flop_netlist() -> Path:
    return kit.stdcell("spice", "sg13g2_stdcell.spice")


def deck(ds: dict, netlist: Path, corner, temp: float, workdir: Path) -> str:
    vdd = corner.vdd
    T = _period(ds)
    b = ds["bench"]
    drv_path, drv_ports = _schematic(b["driver"], workdir)
    ports = read_subckt_ports(Path(netlist), ds["cell"])
    hi, lo = bench._levels(ds, vdd)
    ev, t_data, t_stop = events(ds)
    flop = b["flop"]
    lines = bench._header(ds, netlist, corner, temp, "converter bench")
    lines += [f".include {drv_path}", f".include {flop_netlist()}"]
    lines += bench._bias(ds, vdd)
    lines += [f"Vsp srcp 0 {bench._pwl_bits(ev, hi, lo, False)}",
              f"Vsn srcn 0 {bench._pwl_bits(ev, hi, lo, True)}"]
    dnets = {"A_P": "srcp", "A_N": "srcn", "Z_P": "inp", "Z_N": "inn", "VBN": "vbn",
             "VBP": "vbp", "VDD": "vdd", "VSS": "0"}
    lines.append(bench._stage("drv", f"{b['driver']}_sch", drv_ports, dnets))
    nets = {"A_P": "inp", "A_N": "inn", "Z": "z", "VBN": "vbn", "VBP": "vbp",
            "VDD": "vdd_dut", "VSS": "vss_dut"}
    lines += ["Vmdd vdd vdd_dut 0   ; DUT supply ammeter", "Vmss vss_dut 0 0    ; DUT VSS ammeter",
              bench._stage("dut", ds["cell"], ports, nets)]
    # the kit flip-flop: D on Z, clocked at the rate in the data section only, no reset
    clk = [f"0 0", f"{t_data + CLK_PHASE * T} 0"]
    n_clk = len(DATA)
    edge = bench.EDGE
    for k in range(n_clk):
        t = t_data + (k + CLK_PHASE) * T
        clk += [f"{t + edge} {vdd}", f"{t + T / 2} {vdd}", f"{t + T / 2 + edge} 0",
                f"{t + T} 0"]
    lines += [f"Vclk clk 0 PWL({' '.join(clk)})",
              f"Xff q qn clk z vdd vdd 0 {flop}"]
    pre, post = LEVEL_WINDOW
    meas = ["let vin = v(inp) - v(inn)"]
    for k in range(len(DATA)):
        t1 = t_data + (k + 1) * T
        meas += [f"meas tran z_{k} avg v(z) from={t1 - pre * T} to={t1 - post * T}",
                 f"meas tran i_{k} avg i(vmss) from={t1 - pre * T} to={t1 - post * T}",
                 # Q after the edge at (k + CLK_PHASE) T, just before the next edge
                 f"meas tran q_{k} avg v(q) from={t1 + (CLK_PHASE - pre) * T} "
                 f"to={t1 + (CLK_PHASE - post) * T}"]
    # the last periods of the clock section: the source rises at t_s + (j - 1) T and falls
    # half a period later; counted from t_s, the j-th crossing of Z is the j-th edge's
    # while the delay is under half a period
    t_s = T0 + (SQUARE_PERIODS - MEASURED_PERIODS) * T
    for j in range(1, MEASURED_PERIODS + 1):
        meas += [f"meas tran zr_{j} when v(z)={vdd / 2} rise={j} td={t_s}",
                 f"meas tran zf_{j} when v(z)={vdd / 2} fall={j} td={t_s}",
                 f"meas tran ar_{j} when vin=0 rise={j} td={t_s}",
                 f"meas tran af_{j} when vin=0 fall={j} td={t_s}"]
    lines += [f".tran {STEP} {t_stop}", ".control", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _model_bits(lab) -> list[int]:
    """Z for each data bit from the cell's Verilog model, evaluated by yosys on the two
    input values (the converter is combinational: Z depends on A alone)."""
    import subprocess
    from ..harness.common import run_bounded
    kit.require_tool("yosys")
    cmds = [f"read_verilog {lab.file('verilog')}", f"prep -top {lab.cell}"]
    for b in (0, 1):
        cmds.append(f"eval -set A_P {b} -set A_N {1 - b} -show Z")
    status, out = run_bounded(["yosys", "-p", "; ".join(cmds)], "yosys",
                              stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    vals = re.findall(r"Eval result: \\Z = 1'([01x])", out or "")
    if status != 0 or len(vals) != 2 or "x" in vals:
        raise RuntimeError(f"yosys could not evaluate {lab.file('verilog').name}")
    table = {0: int(vals[0]), 1: int(vals[1])}
    return [table[b] for b in DATA]


def run(lab, netlist: Path, workdir: Path, jobs, progress, conds: list | None = None) -> dict:
    ds = lab.datasheet
    conds = conds or list(conditions(ds))
    expected = _model_bits(lab)
    results = spice.run_many([(deck(ds, netlist, c, t, workdir / f"{c.name}_{t}"),
                               workdir / f"{c.name}_{t}", f"conv_{c.name}_{t}")
                              for c, t in conds], workers=jobs, progress=progress is not None)
    rows = []
    T = _period(ds)
    for (c, t), res in zip(conds, results):
        m = res.measures
        row = {"corner": c.name, "temp": t, "vdd": c.vdd, "ok": res.ok,
               "error": None if res.ok else res.reason,
               "z": [m.get(f"z_{k}") for k in range(len(DATA))],
               "q": [m.get(f"q_{k}") for k in range(len(DATA))],
               "i": [m.get(f"i_{k}") for k in range(len(DATA))]}
        duty, lh, hl = [], [], []
        for j in range(1, MEASURED_PERIODS + 1):
            zr, zf, ar, af = (m.get(f"{k}_{j}") for k in ("zr", "zf", "ar", "af"))
            if None in (zr, zf, ar, af):
                continue
            duty.append(((zf - zr) % T) / T)
            lh.append(zr - ar)
            hl.append(zf - af)
        row["duty"] = duty or None
        row["tpd_lh"] = max(lh) if lh else None
        row["tpd_hl"] = max(hl) if hl else None
        rows.append(row)
    return {"expected": expected, "rows": rows, "data": list(DATA)}


def summary(row: dict, expected: list[int]) -> dict:
    """One bench row as the reports show it: Z's lowest high and highest low level (V),
    the tail current with A high, with A low and their mean (A), the flip-flop bits
    captured. None where the run gave no figure."""
    avg = lambda v: sum(v) / len(v) if v else None  # noqa: E731
    hi = [z for z, b in zip(row["z"], expected) if b and z is not None]
    lo = [z for z, b in zip(row["z"], expected) if not b and z is not None]
    i1 = [abs(i) for i, b in zip(row["i"], expected) if b and i is not None]
    i0 = [abs(i) for i, b in zip(row["i"], expected) if not b and i is not None]
    return {"z_high_min": min(hi) if hi else None, "z_low_max": max(lo) if lo else None,
            "tail_a1": avg(i1), "tail_a0": avg(i0), "tail": avg(i1 + i0),
            "captured": sum(q is not None and int(q > row["vdd"] / 2) == b
                            for q, b in zip(row["q"], expected))}


def _fail(problems: list[str]) -> str:
    more = f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""
    return problems[0] + more


def _where(r: dict) -> str:
    return f"{r['corner']} {r['temp']} C"


def judge_function(run_: dict) -> tuple[bool, str, list[str]]:
    problems, checked = [], 0
    for r in run_["rows"]:
        if not r["ok"]:
            problems.append(f"{_where(r)}: simulation failed ({r['error']})")
            continue
        for k, (z, want) in enumerate(zip(r["z"], run_["expected"])):
            checked += 1
            got = None if z is None else int(z > r["vdd"] / 2)
            if got != want:
                problems.append(f"{_where(r)} bit {k} (A={run_['data'][k]}): Z={got}, model says {want}")
    if problems:
        return False, _fail(problems), problems
    return True, (f"{len(run_['data'])} bits x {len(run_['rows'])} conditions match the "
                  f"Verilog model ({checked} samples)"), []


def judge_swing(ds: dict, run_: dict) -> tuple[bool, str, list[str]]:
    """Full swing (rail to rail within tolerance.full_swing of VDD) and the tail current."""
    tol = ds["tolerance"]["full_swing"]
    i_ss, i_tol = ds["targets"]["i_ss"], ds["tolerance"]["i_ss"]
    problems, highs, lows, currents, states = [], [], [], [], []
    for r in run_["rows"]:
        if not r["ok"]:
            problems.append(f"{_where(r)}: simulation failed ({r['error']})")
            continue
        vdd = r["vdd"]
        for k, (z, want) in enumerate(zip(r["z"], run_["expected"])):
            if z is None:
                problems.append(f"{_where(r)} bit {k}: no level of Z")
            elif want and z < (1 - tol) * vdd:
                problems.append(f"{_where(r)} bit {k}: high level {z:.3f} V below "
                                f"{(1 - tol) * vdd:.3f} V")
            elif not want and z > tol * vdd:
                problems.append(f"{_where(r)} bit {k}: low level {z:.3f} V above {tol * vdd:.3f} V")
            elif z is not None:
                (highs if want else lows).append(z / vdd)
        # the tail current as the combinational benches take it, averaged over the run:
        # the mean of the quiet windows, as many with A high as low (DATA is balanced).
        # It differs by state: with A low the output-side device has no load current, so
        # the common source falls until the diode side carries the tail current, and the
        # tail's V_DS with it
        if any(i is None for i in r["i"]):
            problems.append(f"{_where(r)}: no tail current measured")
            continue
        mean = sum(abs(i) for i in r["i"]) / len(r["i"])
        currents.append(mean)
        states.extend(abs(i) for i in r["i"])
        if not (1 - i_tol) * i_ss <= mean <= (1 + i_tol) * i_ss:
            problems.append(f"{_where(r)}: tail current {mean * 1e6:.1f} uA, target "
                            f"{i_ss * 1e6:.1f} uA +/- {i_tol:.0%}")
    if problems:
        return False, _fail(problems), problems
    return True, (f"Z high >= {min(highs):.1%} of VDD, low <= {max(lows):.1%} of VDD "
                  f"(limit {tol:.0%}); tail {min(currents) * 1e6:.1f} to "
                  f"{max(currents) * 1e6:.1f} uA (target {i_ss * 1e6:.1f} +/- {i_tol:.0%}; "
                  f"{min(states) * 1e6:.1f} to {max(states) * 1e6:.1f} uA by input state)"), []


def judge_duty(ds: dict, run_: dict) -> tuple[bool, str, list[str]]:
    lo, hi = ds["targets"]["duty"]
    rate = ds["targets"]["rate"]
    problems, values = [], []
    for r in run_["rows"]:
        if not r["ok"] or not r["duty"]:
            problems.append(f"{_where(r)}: no duty cycle measured "
                            f"({r['error'] or 'Z never crossed VDD/2 as a clock'})")
            continue
        for d in r["duty"]:
            values.append(d)
            if not lo <= d <= hi:
                problems.append(f"{_where(r)}: duty cycle {d:.1%} outside {lo:.0%} to {hi:.0%} "
                                f"at {rate / 1e9:g} GHz")
    if problems:
        return False, _fail(problems), problems
    return True, (f"{min(values):.1%} to {max(values):.1%} at {rate / 1e9:g} GHz over "
                  f"{len(run_['rows'])} conditions (limits {lo:.0%} to {hi:.0%})"), []


def judge_delay(ds: dict, run_: dict) -> tuple[bool, str, list[str]]:
    limits = ds["targets"]["max_tpd"]
    problems, values = [], []
    for r in run_["rows"]:
        limit = limits.get(r["corner"])
        if limit is None:
            problems.append(f"{_where(r)}: the datasheet states no max_tpd for this corner")
            continue
        for key in ("tpd_lh", "tpd_hl"):
            d = r[key]
            if d is None:
                problems.append(f"{_where(r)}: no {key} measured")
            elif d > limit:
                problems.append(f"{_where(r)}: {key} {d * 1e12:.1f} ps exceeds {limit * 1e12:.1f} ps")
            else:
                values.append(d / limit)
    if problems:
        return False, _fail(problems), problems
    tp = [r[k] for r in run_["rows"] for k in ("tpd_lh", "tpd_hl")]
    return True, (f"{min(tp) * 1e12:.1f} to {max(tp) * 1e12:.1f} ps, at most "
                  f"{max(values):.0%} of max_tpd"), []


def judge_capture(run_: dict) -> tuple[bool, str, list[str]]:
    problems, checked = [], 0
    for r in run_["rows"]:
        if not r["ok"]:
            problems.append(f"{_where(r)}: simulation failed ({r['error']})")
            continue
        for k, (q, want) in enumerate(zip(r["q"], run_["expected"])):
            checked += 1
            got = None if q is None else int(q > r["vdd"] / 2)
            if got != want:
                problems.append(f"{_where(r)} clock {k}: flip-flop Q={got}, expected {want}")
    if problems:
        return False, _fail(problems), problems
    return True, f"the kit flip-flop captured all {checked} bits at the rate", []
