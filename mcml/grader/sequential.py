"""Levels of kind `sequential` (latch, flip-flop) on the extracted netlist, at every
datasheet condition, in the clocked benches of mcml/bench.py:

  function  a clocked vector sequence (clock toggles at phase boundaries, each phase half
            the clock period the datasheet states, D a quarter phase later) against the cell's Verilog model simulated by iverilog: the latch
            holds while CLK is low and follows D while high, the flip-flop changes only on
            the rising edge
  swing     the same run: at every output pin, its lowest high level minus its highest low
            level, and the tail current, against target and tolerance
  timing    clock-to-Q, and setup and hold found by bisection (the smallest D lead before,
            and the smallest D stability after, the capturing clock edge at which the new
            value is still captured), against the datasheet's per-corner limits

The capturing edge is the one after which D no longer matters: the falling edge of a
latch that is transparent while CLK is high, the rising edge of a flip-flop.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import bench, kit
from ..harness import spice
from ..harness.common import run_bounded
from .function import conditions
from .performance import judge_within

SEQ_STEP = 5e-12             # largest time step of the sequence (as bench.logic_deck)
TIMING_STEP = 5e-12          # ... and of the timing decks (meas interpolates between steps)
D_SKEW = 0.25                # D moves this fraction of a phase after the clock edge
# (CLK, D) per phase: holds while closed, follows while open, ignores D away from an edge
SEQUENCE = [(1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (1, 0), (0, 0), (0, 1),
            (1, 1), (0, 0), (1, 0), (0, 1), (1, 1)]

# Timing decks: the clock rises at CLK_EDGES[0::2] and falls at CLK_EDGES[1::2]
CLK_EDGES = (0.3e-9, 1.3e-9, 2.3e-9, 3.3e-9)
T_TIMING = 4.5e-9
BISECT_RANGE = (-0.5e-9, 0.9e-9)     # D offsets tried around the capturing edge
BISECT_STEPS = 7                      # resolution (range / 2**7): 11 ps

# Divide by two (flip-flops): D fed from Q_N, TOGGLE_CYCLES clock cycles; Q sampled before
# each rising edge from TOGGLE_FIRST on must change sign every cycle, each sample at least
# the noise margin (targets.nm) from zero. The highest such clock by bisection between the
# datasheet's clock and F_TOGGLE_TOP (which must fail).
TOGGLE_CYCLES = 8
TOGGLE_FIRST = 3
F_TOGGLE_TOP = 10e9
TOGGLE_STEPS = 6                      # resolution (F_TOGGLE_TOP - f_clock) / 2**6: 0.15 GHz


# --- function and swing ----------------------------------------------------------------
def phase_of(ds: dict) -> float:
    """One phase of the function sequence: half the clock period the datasheet states
    (clock.period, s). The cell is graded at the clock it claims, so there is no default."""
    period = ds["clock"].get("period")
    if not isinstance(period, (int, float)) or period <= 0:
        raise ValueError(f"{ds['cell']}: the datasheet's clock states no period (clock.period, s)")
    return period / 2


def _waves(ds: dict, phases: list[tuple[int, int]],
           phase: float | None = None) -> dict[str, list[tuple[float, int]]]:
    clk, data = bench.clock_of(ds)[0], bench.data_of(ds)
    phase = phase or phase_of(ds)
    return {clk: [(i * phase, c) for i, (c, _) in enumerate(phases)],
            data: [((i + D_SKEW) * phase if i else 0.0, d) for i, (_, d) in enumerate(phases)]}


def verilog_sequence(verilog: Path, module: str, ds: dict, phases, outputs: list[str],
                     workdir: Path, phase: float | None = None) -> list[dict[str, int | None]]:
    """The cell's Verilog model under the same waveforms (iverilog): each output's P pin at
    the end of each phase (None where the model says x)."""
    kit.require_tool("iverilog")
    phase = phase or phase_of(ds)
    waves = _waves(ds, phases, phase)
    ins = [p for p in ds["pins"]["inputs"]]
    events = sorted({t for w in waves.values() for t, _ in w})
    tb = ["`timescale 1ps/1ps", "module tb;"]
    tb += [f"  reg {p} = 0;" for p in ins]
    tb += [f"  wire {p};" for p in ds["pins"]["outputs"]]
    ports = ", ".join(f".{p}({p})" for p in ins + ds["pins"]["outputs"])
    tb += [f"  {module} dut ({ports});", "  initial begin"]
    schedule = []
    for t in events:
        for base, w in waves.items():
            for te, bit in w:
                if te == t:
                    schedule.append((t, f"{base}_P = {bit}; {base}_N = {1 - bit};"))
    for i in range(len(phases)):
        schedule.append(((i + 1) * phase - 1e-12, "$display(\"S " + " ".join(
            f"{o}=%b" for o in outputs) + "\", " + ", ".join(f"{o}_P" for o in outputs) + ");"))
    now = 0
    for t, stmt in sorted(schedule, key=lambda x: x[0]):
        ps = round(t * 1e12)
        tb.append(f"    #{ps - now} {stmt}")
        now = ps
    tb += ["    $finish;", "  end", "endmodule"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text("\n".join(tb) + "\n")
    status, out = run_bounded(["iverilog", "-o", str(workdir / "tb.vvp"), str(workdir / "tb.v"),
                               str(verilog)], "verilog", stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    if status == 0:
        status, out = run_bounded(["vvp", "-n", str(workdir / "tb.vvp")], "verilog",
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if status != 0:
        raise RuntimeError(f"iverilog could not simulate {verilog.name}: {out[-400:]}")
    rows = []
    for line in out.splitlines():
        if line.startswith("S "):
            vals = dict(kv.split("=") for kv in line[2:].split())
            rows.append({o: (int(v) if v in "01" else None) for o, v in vals.items()})
    if len(rows) != len(phases):
        raise RuntimeError(f"iverilog gave {len(rows)} samples for {len(phases)} phases")
    if bench.clock_of(ds)[1] == "rising":
        # the bench's clock starts at its first level; Verilog sees x -> 1 at time 0 as an
        # edge, the circuit does not: nothing is known before the first rising edge
        first = next((i for i in range(1, len(phases)) if phases[i][0] > phases[i - 1][0]),
                     len(phases))
        rows[:first] = [{o: None for o in outputs} for _ in range(first)]
    return rows


def sequence_deck(ds: dict, netlist: Path, corner, temp: float, phases,
                  phase: float | None = None) -> str:
    phase = phase or phase_of(ds)
    outputs = bench._pairs(ds["pins"]["outputs"])
    pre, post = bench.SEQ_SAMPLE
    meas = []
    for i in range(len(phases)):
        t1 = (i + 1) * phase
        for o in outputs:
            for pol in ("p", "n"):
                meas.append(f"meas tran v_{o.lower()}{pol}_{i} avg v(s{o.lower()}{pol}) "
                            f"from={t1 - pre} to={t1 - post}")
    # the tail current of one stage: the cell's supply current over its tails (targets.tails)
    tails = ds["targets"].get("tails", 1)
    meas += ["meas tran i_tail avg i(Vsmss)", f"let i_ss = abs(i_tail) / {tails}", "print i_ss"]
    return bench.clocked_deck(ds, netlist, corner, temp, {"s": _waves(ds, phases, phase)},
                              len(phases) * phase, meas, SEQ_STEP)


def run_sequence(lab, netlist: Path, workdir: Path, jobs, progress,
                 phases=SEQUENCE, phase: float | None = None, conds: list | None = None) -> dict:
    """The clocked sequence at every condition: {'expected', 'rows'} (one row a condition
    with each output pin's level at the end of each phase, and i_ss); each phase half the
    datasheet's clock period unless `phase` says."""
    ds = lab.datasheet
    phase = phase or phase_of(ds)
    outputs = bench._pairs(ds["pins"]["outputs"])
    expected = verilog_sequence(lab.file("verilog"), lab.cell, ds, phases, outputs,
                                workdir / "model", phase)
    conds = conds or list(conditions(ds))
    results = spice.run_many([(sequence_deck(ds, netlist, c, t, phases, phase),
                               workdir / f"{c.name}_{t}", f"seq_{c.name}_{t}")
                              for c, t in conds], workers=jobs, progress=progress is not None)
    rows = []
    for (c, t), res in zip(conds, results):
        m = res.measures
        levels = [{f"{o}_{pol.upper()}": m.get(f"v_{o.lower()}{pol}_{i}")
                   for o in outputs for pol in ("p", "n")} for i in range(len(phases))]
        rows.append({"corner": c.name, "temp": t, "ok": res.ok,
                     "error": None if res.ok else res.reason,
                     "levels": levels, "i_ss": m.get("i_ss")})
    return {"expected": expected, "rows": rows, "phases": phases, "phase": phase}


def judge_function(run: dict) -> tuple[bool, str, list[str]]:
    problems, checked = [], 0
    for r in run["rows"]:
        where = f"{r['corner']} {r['temp']} C"
        if not r["ok"]:
            problems.append(f"{where}: simulation failed ({r['error']})")
            continue
        for i, (lv, exp) in enumerate(zip(r["levels"], run["expected"])):
            for o, bit in exp.items():
                if bit is None:
                    continue                     # the model has no value yet (no edge seen)
                p, n = lv[f"{o}_P"], lv[f"{o}_N"]
                got = None if p is None or n is None else int(p > n)
                checked += 1
                if got != bit:
                    c, d = run["phases"][i]
                    problems.append(f"{where} phase {i} (CLK {c}, D {d}): {o}={got}, "
                                    f"model says {bit}")
    if problems:
        more = f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""
        return False, problems[0] + more, problems
    at = f" ({run['phase'] * 1e9:g} ns phases)" if run.get("phase") else ""
    return True, (f"{len(run['phases'])}-phase clocked sequence{at} x {len(run['rows'])} "
                  f"conditions matches the Verilog model ({checked} samples)"), []


def swings(run: dict) -> list[dict]:
    """Per condition and output pin: lowest high level minus highest low level."""
    out = []
    for r in run["rows"]:
        if not r["ok"]:
            out.append({"corner": r["corner"], "temp": r["temp"], "pin": None, "swing": None})
            continue
        for o in run["expected"][0]:
            for pol, sense in (("P", 1), ("N", 0)):
                high, low = [], []
                for lv, exp in zip(r["levels"], run["expected"]):
                    if exp[o] is None or lv[f"{o}_{pol}"] is None:
                        continue
                    (high if exp[o] == sense else low).append(lv[f"{o}_{pol}"])
                s = min(high) - max(low) if high and low else None
                out.append({"corner": r["corner"], "temp": r["temp"], "pin": f"{o}_{pol}",
                            "swing": s})
    return out


def judge_swing(ds: dict, run: dict) -> tuple[bool, str, list[dict]]:
    """Every output pin's swing and the tail current at every condition within tolerance."""
    rows = swings(run)
    ok, detail = judge_within(ds, [("swing", "V", 1.0, rows, "pin"),
                                   ("i_ss", "uA", 1e6, run["rows"], None)], len(run["rows"]))
    return ok, detail, rows


# --- timing ------------------------------------------------------------------------------
def capture_edge(ds: dict) -> tuple[float, float, int]:
    """(capturing edge time, prime edge time, clock level the edge leaves) of the timing
    decks: a latch captures on the falling edge at CLK_EDGES[3] after opening at [2], a
    flip-flop on the rising edge at CLK_EDGES[2] after priming at [0]."""
    mode = bench.clock_of(ds)[1]
    return (CLK_EDGES[3], CLK_EDGES[1], 1) if mode == "high" else (CLK_EDGES[2], CLK_EDGES[0], 0)


def _clock_wave() -> list[tuple[float, int]]:
    return [(0.0, 0)] + [(t, 1 - k % 2) for k, t in enumerate(CLK_EDGES)]


def timing_deck(ds: dict, netlist: Path, corner, temp: float, test: str,
                offsets: dict[int, float]) -> str:
    """One chain per new value (1: D rises, 0: D falls). test 'setup': D moves from old to
    new `offset` before the capturing edge; 'hold': D is new from 0.9 ns before the edge
    and returns to old `offset` after it; 'clk_q': D moves while the cell is closed and
    the next opening (latch) or capturing (flip-flop) edge at CLK_EDGES[2] moves Q.
    Prints q_<new> (the output's difference at the end) and the DUT-pin crossings."""
    clk, data = bench.clock_of(ds)[0], bench.data_of(ds)
    out = bench._pairs(ds["pins"]["outputs"])[0].lower()
    edge = capture_edge(ds)[0]
    chains, meas = {}, []
    for new, off in offsets.items():
        tag = f"c{new}"
        d = _data_wave(test, new, off, edge)
        chains[tag] = {clk: _clock_wave(), data: d}
        c, dd, q = f"{tag}{clk.lower()}", f"{tag}{data.lower()}", f"{tag}{out}"
        meas += _timing_measures(test, new, off, edge, f"v({c}p) - v({c}n)",
                                 f"v({dd}p) - v({dd}n)", f"v({q}p) - v({q}n)")
    return bench.clocked_deck(ds, netlist, corner, temp, chains, T_TIMING, meas, TIMING_STEP)


def _data_wave(test: str, new: int, off: float, edge: float) -> list[tuple[float, int]]:
    old = 1 - new
    if test == "setup":
        return [(0.0, old), (edge - off, new)]
    if test == "hold":
        return [(0.0, old), (edge - 0.9e-9, new), (edge + off, old)]
    return [(0.0, old), (CLK_EDGES[2] - 0.5e-9, new)]


def _timing_measures(test: str, new: int, off: float, edge: float, vc: str, vd: str,
                     vq: str) -> list[str]:
    """q_<new> (Q's level at the end), tc_<new> (the capturing clock crossing) and tq_ or
    td_<new> (Q's or D's crossing) of one chain; vc, vd, vq: expressions that cross 0."""
    pre, post = bench.SEQ_SAMPLE
    if test == "clk_q":
        edge = CLK_EDGES[2]
    meas = [f"let vc{new} = {vc}", f"let vd{new} = {vd}", f"let vq{new} = {vq}",
            f"meas tran q_{new} avg vq{new} from={T_TIMING - pre} to={T_TIMING - post}",
            f"meas tran tc_{new} when vc{new}=0 cross=1 td={edge - 0.2e-9}"]
    if test == "clk_q":
        meas.append(f"meas tran tq_{new} when vq{new}=0 cross=1 td={edge}")
    elif test == "setup":
        meas.append(f"meas tran td_{new} when vd{new}=0 cross=1 td={edge - off - 0.1e-9}")
    else:
        meas.append(f"meas tran td_{new} when vd{new}=0 cross=LAST td={edge - 0.5e-9}")
    return meas


# The kit's flip-flop in the same timing benches: its inputs from the same sources through
# one KIT_BUF each, its Q loaded by a KIT_BUF that drives another (fan-out of one, two
# deep, as the MCML bench loads with its own stage), reset held off; levels at VDD/2.
KIT_FLOP = "sg13g2_dfrbp_1"
KIT_BUF = "sg13g2_buf_1"


def kit_flop_deck(corner, temp: float, test: str, offsets: dict[int, float],
                  flop: str = KIT_FLOP) -> str:
    """timing_deck for the kit's rising-edge flip-flop (schematic, the kit's spice)."""
    from .converter import flop_netlist
    ds = {"cell": flop, "kind": "kit", "clock": {"pin": "CLK", "edge": "rising"}}
    vdd, edge = corner.vdd, capture_edge(ds)[0]
    lines = bench._header(ds, flop_netlist(), corner, temp, "kit flip-flop timing bench")
    meas = []
    for new, off in offsets.items():
        t = f"c{new}"
        lines += [f"V{t}clk {t}sclk 0 {bench._pwl_bits(_clock_wave(), vdd, 0.0, False)}",
                  f"V{t}d {t}sd 0 {bench._pwl_bits(_data_wave(test, new, off, edge), vdd, 0.0, False)}",
                  f"X{t}bclk {t}clk {t}sclk vdd 0 {KIT_BUF}",
                  f"X{t}bd {t}d {t}sd vdd 0 {KIT_BUF}",
                  f"X{t}ff {t}q {t}qn {t}clk {t}d vdd vdd 0 {flop}",
                  f"X{t}l1 {t}l1 {t}q vdd 0 {KIT_BUF}", f"X{t}l2 {t}l2 {t}l1 vdd 0 {KIT_BUF}"]
        meas += _timing_measures(test, new, off, edge, f"v({t}clk) - {vdd / 2}",
                                 f"v({t}d) - {vdd / 2}", f"v({t}q) - {vdd / 2}")
    lines += [f".tran {TIMING_STEP} {T_TIMING}", ".control", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def toggle_deck(ds: dict, netlist: Path, corner, temp: float, period: float) -> str:
    """The flip-flop with D on its own Q_N, clocked at `period` (rising edges at
    period/2 + k period); prints q_<k>, Q's difference just before rising edge k."""
    clk, data = bench.clock_of(ds)[0], bench.data_of(ds)
    out = bench._pairs(ds["pins"]["outputs"])[0]
    t0 = period / 2
    wave = [(0.0, 0)] + [(t0 + k * period + h * period / 2, 1 - h)
                         for k in range(TOGGLE_CYCLES) for h in (0, 1)]
    pre, post = min(bench.SEQ_SAMPLE[0], period / 4), bench.SEQ_SAMPLE[1]
    q = f"t{out.lower()}"
    meas = [f"let vq = v({q}p) - v({q}n)"]
    for k in range(TOGGLE_FIRST, TOGGLE_CYCLES):
        edge = t0 + k * period
        meas.append(f"meas tran q_{k} avg vq from={edge - pre} to={edge - post}")
    deck = bench.clocked_deck(ds, netlist, corner, temp, {"t": {clk: wave}},
                              t0 + TOGGLE_CYCLES * period, meas, min(TIMING_STEP, period / 50),
                              feedback={data: out})
    # the operating point of the loop is its balanced (metastable) state, from which a
    # symmetric netlist leaves only by numerical noise (a .nodeset ends there too): the
    # operating point is solved with the holding slave's Q held at 1 (.ic)
    hi, lo = bench._levels(ds, corner.vdd)
    return deck.replace("\n.tran ", f"\n.ic v({q}p)={hi} v({q}n)={lo}\n.tran ", 1)


def divides(measures: dict, nm: float) -> bool:
    """Q before each sampled rising edge at least nm from zero and of the other sign
    than before the previous one."""
    q = [measures.get(f"q_{k}") for k in range(TOGGLE_FIRST, TOGGLE_CYCLES)]
    if any(v is None or abs(v) < nm for v in q):
        return False
    return all((a > 0) != (b > 0) for a, b in zip(q, q[1:]))


def measure_toggle(ds: dict, netlist: Path, workdir: Path, conds: list, run) -> list[dict]:
    """Per condition: the highest clock (Hz) at which the flip-flop still divides by two,
    by bisection in frequency between the datasheet's clock and F_TOGGLE_TOP."""
    nm = ds["targets"]["nm"]
    f_lo = 1 / (2 * phase_of(ds))
    state = [[f_lo, F_TOGGLE_TOP, None, False] for _ in conds]   # pass, fail, error, seen

    def step(freqs: list[float | None], tag: str) -> list[bool | None]:
        idx = [k for k, f in enumerate(freqs) if f is not None]
        res = run([(toggle_deck(ds, netlist, c, t, 1 / freqs[k]),
                    workdir / f"toggle_{c.name}_{t}", f"toggle_{tag}")
                   for k, (c, t) in enumerate(conds) if k in idx])
        out: list[bool | None] = [None] * len(conds)
        for k, r in zip(idx, res):
            out[k] = r.ok and divides(r.measures, nm)
        return out

    for k, ok in enumerate(step([F_TOGGLE_TOP] * len(conds), "top")):
        if ok:
            state[k][2] = f"divides even at {F_TOGGLE_TOP / 1e9:g} GHz (outside the range)"
    for i in range(TOGGLE_STEPS):
        mids = [None if s[2] else (s[0] + s[1]) / 2 for s in state]
        for s, f, ok in zip(state, mids, step(mids, str(i))):
            if f is not None:
                s[0 if ok else 1] = f
                s[3] = s[3] or ok
    unseen = [None if s[2] or s[3] else f_lo for s in state]    # never passed: try the clock
    if any(unseen):
        for s, f, ok in zip(state, unseen, step(unseen, "clock")):
            if f is not None and not ok:
                s[2] = f"does not divide by two even at the datasheet's clock ({f_lo / 1e9:g} GHz)"
    return [{"f_toggle": None if s[2] else s[0], "f_toggle_error": s[2],
             "f_toggle_resolution": (F_TOGGLE_TOP - f_lo) / 2 ** TOGGLE_STEPS} for s in state]


def measure_timing(lab, netlist: Path, workdir: Path, jobs, progress,
                   conds: list | None = None, deck=None) -> list[dict]:
    """Per condition: clock-to-Q (mean of Q rising and falling), setup and hold (worse of
    D rising and falling, by bisection over the source offset; reported as the crossing
    difference at the DUT's pins at the last passing offset), and for a flip-flop its
    toggle clock. deck(corner, temp, test, offsets): another cell in the same benches
    (kit_flop_deck), no toggle clock."""
    ds = lab.datasheet
    conds = conds or list(conditions(ds))
    toggle = deck is None and bench.clock_of(ds)[1] == "rising"
    deck = deck or (lambda c, t, test, offs: timing_deck(ds, netlist, c, t, test, offs))
    run = lambda decks: spice.run_many(decks, workers=jobs, progress=False)  # noqa: E731
    rows = [{"corner": c.name, "temp": t} for c, t in conds]
    # clock-to-Q
    res = run([(deck(c, t, "clk_q", {1: 0, 0: 0}),
                workdir / f"clkq_{c.name}_{t}", "clk_q") for c, t in conds])
    for row, r in zip(rows, res):
        m = r.measures
        ds_ = [m.get(f"tq_{n}", 0) - m.get(f"tc_{n}", 0) if f"tq_{n}" in m and f"tc_{n}" in m
               else None for n in (1, 0)]
        row["clk_q"] = None if None in ds_ else sum(ds_) / 2
    # setup and hold: bisection per condition and per new value, all runs of a step at once.
    # Each state: [failing offset, passing offset, error, DUT-pin offset at the passing one]
    lo_off, hi_off = BISECT_RANGE
    for test in ("setup", "hold"):
        state = {(k, n): [lo_off, hi_off, None, None] for k in range(len(conds)) for n in (1, 0)}
        for step in range(BISECT_STEPS + 1):
            # step 0 checks the bracket: the passing end must pass, the failing end fail
            tries = [1, 0] if step == 0 else [None]
            decks, keys = [], []
            for j in tries:
                for k, (c, t) in enumerate(conds):
                    offs = {n: (state[(k, n)][j] if j is not None
                                else sum(state[(k, n)][:2]) / 2) for n in (1, 0)}
                    decks.append((deck(c, t, test, offs),
                                  workdir / f"{test}_{c.name}_{t}", f"{test}_{step}_{j}"))
                    keys.append((k, j, offs))
            for (k, j, offs), r in zip(keys, run(decks)):
                for n, off in offs.items():
                    q = r.measures.get(f"q_{n}")
                    ok = q is not None and (q > 0) == bool(n)
                    s = state[(k, n)]
                    if j == 1 and not ok:
                        s[2] = s[2] or f"does not capture even {off * 1e12:.0f} ps from the edge"
                    elif j == 0 and ok:
                        s[2] = s[2] or f"captures even at {off * 1e12:.0f} ps (outside the range)"
                    elif ok:
                        s[1], s[3] = off, _pin_offset(test, r.measures, n)
                    elif j is None:
                        s[0] = off
        for k, row in enumerate(rows):
            vals, errs = [], []
            for n in (1, 0):
                s = state[(k, n)]
                if s[2]:
                    errs.append(f"D {'rising' if n else 'falling'}: {s[2]}")
                else:
                    vals.append(s[3] if s[3] is not None else s[1])
            row[test] = None if errs else max(vals)
            row[f"{test}_error"] = "; ".join(errs) or None
            row[f"{test}_resolution"] = (hi_off - lo_off) / 2 ** BISECT_STEPS
    if toggle:
        for row, tog in zip(rows, measure_toggle(ds, netlist, workdir, conds, run)):
            row.update(tog)
    return rows


def _pin_offset(test: str, m: dict, n: int) -> float | None:
    """Setup: clock crossing minus D crossing at the DUT; hold: D crossing minus clock."""
    tc, td = m.get(f"tc_{n}"), m.get(f"td_{n}")
    if tc is None or td is None:
        return None
    return tc - td if test == "setup" else td - tc


# timing figures with a datasheet limit each: the largest allowed, or (f_toggle, of a
# flip-flop) the smallest
UPPER_LIMITED = ("clk_q", "setup", "hold")
LOWER_LIMITED = ("f_toggle",)
UNITS = {"f_toggle": ("GHz", 1e-9, 2)}      # unit, scale, digits; others ps


def timing_keys(ds: dict) -> tuple[str, ...]:
    """The figures judged: a flip-flop (clock edge: rising) adds its toggle clock."""
    edge = "clock" in ds and bench.clock_of(ds)[1] == "rising"
    return UPPER_LIMITED + (LOWER_LIMITED if edge else ())


def judge_timing(ds: dict, rows: list[dict]) -> tuple[bool, str, list[str]]:
    limits = ds["targets"].get("timing") or {}
    problems, parts = [], []
    for key in timing_keys(ds):
        unit, scale, dg = UNITS.get(key, ("ps", 1e12, 1))
        lim = limits.get(key) or {}
        for r in rows:
            where = f"{r['corner']} {r['temp']} C"
            v = r.get(key)
            if v is None:
                problems.append(f"{key} at {where}: not measured "
                                f"({r.get(f'{key}_error') or 'no crossing'})")
            elif r["corner"] not in lim:
                problems.append(f"{key} at {where}: the datasheet states no limit")
            elif key in LOWER_LIMITED and v < lim[r["corner"]]:
                problems.append(f"{key} {v * scale:.{dg}f} {unit} at {where} below "
                                f"{lim[r['corner']] * scale:.{dg}f} {unit}")
            elif key in UPPER_LIMITED and v > lim[r["corner"]]:
                problems.append(f"{key} {v * scale:.{dg}f} {unit} at {where} exceeds "
                                f"{lim[r['corner']] * scale:.{dg}f} {unit}")
        vals = [r[key] for r in rows if r.get(key) is not None]
        if vals:
            parts.append(f"{key} {min(vals) * scale:.{dg}f} to {max(vals) * scale:.{dg}f} {unit}")
    if problems:
        more = f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""
        return False, problems[0] + more, problems
    return True, "; ".join(parts) + f" over {len(rows)} conditions", []
