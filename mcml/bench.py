"""SPICE benches for every lab, driven by its datasheet (the grader calls these).

delay_deck: fan-out-of-one delay, swing, tail current and power of one stage.
logic_deck: the sign of each differential output for a list of input vectors.

Both instantiate the DUT from a netlist file (schematic or Magic-extracted) by port name,
and bias it the way a real MCML core would be biased:
  VBN  from a diode-connected NMOS mirror (datasheet bench.mirror) fed by an ideal I_SS;
  VBP  from a replica loop: a half-circuit of the stage (load device bench.replica, a pair
       device bench.replica_pair with its gate at VDD, a tail like bench.mirror on VBN)
       carries the tail's real current, and an ideal amplifier (with a pole, so the
       transient converges) moves VBP until the replica load drops exactly the target swing.
       Every stage's load shares that VBP, so the swing holds over process and temperature. A resistor-load lab sets bench.vbp: none.
       (Lab 4 replaces this ideal loop with a real replica-bias cell.)
Differential signals use the MCML levels: high = VDD, low = VDD - swing.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import logic
from .harness.corners import Corner
from .harness.netlist import read_subckt_ports
from .harness.common import BUILD
from .harness.spice import model_lines

BUILD_REPLICA = BUILD / "bench_replicas"

# Timing of the delay bench (s). Edges of the ideal source are 30 ps; the DUT sees the
# edge of an identical driving stage, not the ideal one.
EDGE = 30e-12
T_RISE = 0.5e-9        # input of the driver stage goes high here ...
T_FALL = 1.5e-9        # ... and low here
T_STOP = 2.5e-9
BIT_TIME = 1e-9        # T_FALL - T_RISE: each input level lasts 1 ns (1 Gb/s) unless the
                       # datasheet's conditions.bit_time states a slower rate for the cell
T_STEP = 1e-12
SETTLE = (0.25e-9, 0.05e-9)   # level windows: from this long before an edge to this long before
RIPPLE = 0.5e-3        # V: level moves below this that are not exponential count as settled
AMP_GAIN = 100.0       # replica loop error amplifier (ideal) ...
AMP_POLE_RC = (1e3, 1e-12)    # ... and its pole, R and C: 1 ns, slow against nothing in the DC op


def _pairs(names: list[str]) -> list[str]:
    """Differential base names in datasheet order: [A_P, A_N, B_P, B_N] -> [A, B]."""
    out = []
    for n in names:
        base = n[:-2]
        if n.endswith(("_P", "_N")) and base not in out:
            out.append(base)
    return out


def _stage(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{cell}: no bench net for ports {missing}")
    return f"X{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def code_nets(ds: dict) -> dict[str, str]:
    """CMOS code pins (datasheet pins.code, D0 the LSB) tied to the rails for the code in
    bench.code: the buffer benches grade a DAC-tailed stage at that one code."""
    code = ds.get("bench", {}).get("code", 0)
    return {p: ("vdd" if (code >> k) & 1 else "0") for k, p in enumerate(ds["pins"].get("code", []))}


def _bias(ds: dict, vdd: float) -> list[str]:
    """VBN mirror and VBP replica loop, on nets vbn and vbp."""
    t, b = ds["targets"], ds["bench"]
    m = b["mirror"]
    ref = f"sg13_lv_nmos w={m['w']}u l={m['l']}u ng={m.get('ng', 1)} m=1"
    if b.get("vbn", "mirror") == "mirror":
        lines = ["* VBN: diode-connected mirror, ideal reference current I_SS",
                 f"Iref vdd vbn {t['i_ss']}", f"XMref vbn vbn 0 0 {ref}"]
    elif b.get("vbn") == "matched_mirror":
        p = b["mirror_match"]
        lines = ["* VBN: mirror with an ideal reference current I_SS whose reference device",
                 "* works at the tail's V_DS: a copy of one pair device, fully on (gate at VDD),",
                 "* stacks on it, so its drain sits where the cell's common source sits",
                 f"Iref vdd vbn {t['i_ss']}",
                 f"XMmatch vbn vdd vmatch 0 sg13_lv_nmos w={p['w']}u l={p['l']}u "
                 f"ng={p.get('ng', 1)} m=1",
                 f"XMref vmatch vbn 0 0 {ref}",
                 # from an all-zero start both devices are off and vbn sees only Iref:
                 # the first operating-point try is singular (drive 4 at slow 125 C)
                 f".nodeset v(vbn)={vdd / 2}"]
    else:
        raise ValueError(f"bench.vbn must be 'mirror' or 'matched_mirror', not {b.get('vbn')!r}")
    if b.get("vbp") == "replica":
        r, rp = b["replica"], b["replica_pair"]
        R, C = AMP_POLE_RC
        lines += ["* VBP: replica half-circuit (load, fully-on pair device, tail on VBN) carries",
                  "* the tail's own current; an ideal amplifier (gain, one pole) sets VBP so the",
                  "* replica load drops exactly the target swing (lab 4: a real cell)",
                  f"XMrepl rep vbp vdd vdd sg13_lv_pmos w={r['w']}u l={r['l']}u "
                  f"ng={r.get('ng', 1)} m=1",
                  f"XMrepp rep vdd reps 0 sg13_lv_nmos w={rp['w']}u l={rp['l']}u "
                  f"ng={rp.get('ng', 1)} m=1",
                  f"XMrept reps vbn 0 0 sg13_lv_nmos w={m['w']}u l={m['l']}u ng={m.get('ng', 1)} m=1",
                  f"Vref ref 0 {vdd - t['swing']}",
                  # rep below ref: the load drops too much, so VBP must fall (more V_SG)
                  f"Bamp amp 0 V = max(0, min({vdd}, {vdd / 2} + {AMP_GAIN} * (v(rep) - v(ref))))",
                  f"Ramp amp vbp {R}", f"Camp vbp 0 {C}"]
    elif b.get("vbp") == "replica_stage":
        # A DAC-tailed stage (lab 4): the replica is one copy of the stage itself (its hand
        # CDL) on the bench's code, A high, so the loop sees the DAC's own current (the
        # buffer's mirror copy of 50 uA would not: the series switches cost 10 % at slow)
        from .cells import load_cell
        from .harness.netlist import cdl_to_xdevices
        cell = load_cell(ds["cell"])
        rep = BUILD_REPLICA / f"{ds['cell']}_rep.spice"
        rep.parent.mkdir(parents=True, exist_ok=True)
        text = re.sub(rf"(?im)^(\.subckt\s+){ds['cell']}\b", rf"\g<1>{ds['cell']}_rep",
                      cdl_to_xdevices(cell.cdl.read_text()))
        if not rep.is_file() or rep.read_text() != text:
            tmp = rep.with_suffix(f".{id(text)}.tmp")
            tmp.write_text(text)
            tmp.replace(rep)
        ports = read_subckt_ports(rep, f"{ds['cell']}_rep")
        n = {"A_P": "vdd", "A_N": "rep_an", "Z_P": "rep_zp", "Z_N": "rep_zn", "VBN": "vbn",
             "VBP": "vbp", "VDD": "vdd", "VSS": "0"} | code_nets(ds)
        R, C = AMP_POLE_RC
        lines += [f".include {rep.resolve()}",
                  "* VBP: ideal loop around one copy of the stage (hand CDL), A high, same code:",
                  "* the amplifier moves VBP until its low output sits the target swing below VDD",
                  f"Vrep_an rep_an 0 {vdd - t['swing']}",
                  "Xrep " + " ".join(n[p] for p in ports) + f" {ds['cell']}_rep",
                  f"Vref ref 0 {vdd - t['swing']}",
                  f"Bamp amp 0 V = max(0, min({vdd}, {vdd / 2} + {AMP_GAIN} * (v(rep_zn) - v(ref))))",
                  f"Ramp amp vbp {R}", f"Camp vbp 0 {C}"]
    elif b.get("vbp") == "replica_cell":
        # VBP from a replica-bias circuit (lab 4) instead of the ideal loop: its netlist and
        # subcircuit (ports by name: VBN VBP VDD VSS, and code bits D0..D3 if it has them,
        # held at bench.vbp_cell.code)
        c = b["vbp_cell"]
        ports = read_subckt_ports(Path(c["netlist"]), c["subckt"])
        n = {"VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0"} | \
            {f"D{k}": f"rb_d{k}" for k in range(4)}
        missing = [p for p in ports if p not in n]
        if missing:
            raise ValueError(f"{c['subckt']}: no bench net for ports {missing}")
        lines += [f".include {c['netlist']}",
                  "* VBP: the replica-bias circuit (mcml/study/replica_bias.py)",
                  *[f"Vrb{k} rb_d{k} 0 {vdd if (c.get('code', 0) >> k) & 1 else 0}"
                    for k in range(4) if f"D{k}" in ports],
                  "Xrbias " + " ".join(n[p] for p in ports) + f" {c['subckt']}"]
    elif b.get("vbp") in (None, "none"):
        lines.append("Vbp vbp 0 0   ; no VBP device: the net is only tied off")
    else:
        raise ValueError(f"bench.vbp must be 'replica', 'replica_cell' or 'none', not {b.get('vbp')!r}")
    return lines


def _header(ds: dict, dut_netlist: Path, corner: Corner, temp: float, title: str) -> list[str]:
    return [f"* {title}: {ds['cell']} ({ds.get('kind', '')}), {corner.name} "
            f"({corner.mos_lib_section}, {corner.res_lib_section}), VDD {corner.vdd} V, {temp} C",
            model_lines(corner).rstrip(), f".include {Path(dut_netlist).resolve()}",
            f".temp {temp}", ".option rshunt=1e12   ; Magic leaves resistor bodies on C only",
            f"Vdd vdd 0 {corner.vdd}"]


def _levels(ds: dict, vdd: float) -> tuple[float, float]:
    return vdd, vdd - ds["targets"]["swing"]


def _hold_nets(ds: dict, inputs: list[str], skip: str, vdd: float, tag: str) -> tuple[list, dict]:
    """Every input but `skip` held at a value under which the output follows `skip`
    (mcml/logic.py, from the datasheet's function)."""
    hi, lo = _levels(ds, vdd)
    lines, nets = [], {}
    held = logic.sensitising_hold(ds, skip)
    for name in inputs:
        if name == skip:
            continue
        bit = held[name]
        p, n = (hi, lo) if bit else (lo, hi)
        lines += [f"V{tag}{name}p {tag}{name.lower()}_p 0 {p}",
                  f"V{tag}{name}n {tag}{name.lower()}_n 0 {n}"]
        nets[f"{name}_P"], nets[f"{name}_N"] = f"{tag}{name.lower()}_p", f"{tag}{name.lower()}_n"
    return lines, nets


def bit_time(ds: dict) -> float:
    """How long (s) each input level lasts in the delay and swing bench: the rate at which
    the datasheet states the cell's swing (conditions.bit_time; default BIT_TIME)."""
    t = ds.get("conditions", {}).get("bit_time", BIT_TIME)
    if not isinstance(t, (int, float)) or not BIT_TIME / 4 <= t <= 10 * BIT_TIME:
        raise ValueError(f"{ds.get('cell')}: conditions.bit_time must be a time in s from "
                         f"{BIT_TIME / 4:g} to {10 * BIT_TIME:g}, not {t!r}")
    return float(t)


def delay_deck(datasheet: dict, dut_netlist: Path, corner: Corner, temp: float,
               toggled: str | None = None, stretch: float | None = None) -> str:
    """Fan-out-of-one bench for the arc from input pair `toggled` (default the first) to
    the first output; the other inputs sensitise it. Chain: ideal 30 ps source -> driver stage -> DUT -> load stage
    -> second load stage (so the load stage has its own realistic load). All four are the
    same netlist. Only the DUT has its own VDD/VSS ammeters. stretch: every time of the
    bench (edges, stop) multiplied, for a stage too slow to settle in the standard one;
    the level windows stay just before each edge (settle_residual says if they settled).
    Default: the datasheet's bit time over BIT_TIME (the rate its swing is stated at)."""
    ds, vdd = datasheet, corner.vdd
    if stretch is None:
        stretch = bit_time(ds) / BIT_TIME
    t_rise, t_fall, t_stop = T_RISE * stretch, T_FALL * stretch, T_STOP * stretch
    cell = ds["cell"]
    ports = read_subckt_ports(Path(dut_netlist), cell)
    inputs, outputs = _pairs(ds["pins"]["inputs"]), _pairs(ds["pins"]["outputs"])
    toggled = toggled or inputs[0]
    out = outputs[0]
    hi, lo = _levels(ds, vdd)
    lines = _header(ds, dut_netlist, corner, temp, "delay bench")
    lines += _bias(ds, vdd)
    lines += ["* ideal differential source, MCML levels, 30 ps edges",
              f"Vinp srcp 0 PWL(0 {lo} {t_rise} {lo} {t_rise + EDGE} {hi} "
              f"{t_fall} {hi} {t_fall + EDGE} {lo})",
              f"Vinn srcn 0 PWL(0 {hi} {t_rise} {hi} {t_rise + EDGE} {lo} "
              f"{t_fall} {lo} {t_fall + EDGE} {hi})",
              "Vmdd vdd vdd_dut 0   ; DUT supply ammeter", "Vmss vss_dut 0 0    ; DUT tail ammeter"]
    chain = [("drv", "src", "in", "vdd", "0"), ("dut", "in", "z", "vdd_dut", "vss_dut"),
             ("ld1", "z", "z1", "vdd", "0"), ("ld2", "z1", "z2", "vdd", "0")]
    for name, a, z, vp, vs in chain:
        hold, nets = _hold_nets(ds, inputs, toggled, vdd, f"h{name}")
        lines += hold
        nets |= {f"{toggled}_P": f"{a}p", f"{toggled}_N": f"{a}n", "VBN": "vbn", "VBP": "vbp",
                 "VDD": vp, "VSS": vs} | code_nets(ds)
        for o in outputs:   # outputs other than the chained one are left on their own nets
            nets[f"{o}_P"], nets[f"{o}_N"] = (f"{z}p", f"{z}n") if o == out \
                else (f"{name}_{o.lower()}_p", f"{name}_{o.lower()}_n")
        lines.append(_stage(name, cell, ports, nets))
    # Differential crossings: DUT input (in) and output (z); t_rise/t_fall bound each edge.
    pre, post = SETTLE
    lines += [f".tran {T_STEP} {t_stop}", ".control", "run",
              "let vin = v(inp) - v(inn)", "let vout = v(zp) - v(zn)",
              f"meas tran d1 trig vin val=0 cross=1 td={t_rise} targ vout val=0 cross=1 td={t_rise}",
              f"meas tran d2 trig vin val=0 cross=1 td={t_fall} targ vout val=0 cross=1 td={t_fall}",
              f"meas tran after1 avg vout from={t_fall - pre} to={t_fall - post}",
              # both output pins: each one's own swing must meet the target (issue 9)
              f"meas tran zp_a avg v(zp) from={t_fall - pre} to={t_fall - post}",
              f"meas tran zp_b avg v(zp) from={t_stop - pre} to={t_stop - post}",
              f"meas tran zn_a avg v(zn) from={t_fall - pre} to={t_fall - post}",
              f"meas tran zn_b avg v(zn) from={t_stop - pre} to={t_stop - post}",
              "meas tran i_dd avg i(vmdd)", "meas tran i_tail avg i(vmss)",
              # three samples of each level: how far it still is from settling (settle_residual)
              *[f"meas tran {k}{j} find v(zp) at={t - pre + j * (pre - post) / 2}"
                for k, t in (("za", t_fall), ("zb", t_stop)) for j in range(3)],
              # the output edge after the input's rise is a rising one for a non-inverting cell
              "if after1 > 0", "let tpd_lh = d1", "let tpd_hl = d2", "else",
              "let tpd_lh = d2", "let tpd_hl = d1", "end",
              "let tpd = (tpd_lh + tpd_hl) / 2",
              "let swing_p = abs(zp_a - zp_b)", "let swing_n = abs(zn_a - zn_b)",
              # the pin farther from the target is the cell's swing
              f"let swing = swing_p", f"if abs(swing_n - {ds['targets']['swing']}) > "
              f"abs(swing_p - {ds['targets']['swing']})", "let swing = swing_n", "end",
              "let i_ss = abs(i_tail)",
              f"let power = abs(i_dd) * {vdd}",
              "print tpd_lh tpd_hl tpd swing swing_p swing_n i_ss power", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_residual(measures: dict) -> float | None:
    """How far (V) the DUT's output still was from its final level at the end of the
    slower of the two level windows of delay_deck: three equally spaced samples of an
    exponential settling give the remaining distance by Aitken's delta-squared,
    d2^2 / (d1 - d2). None when a sample is missing; inf when the level moves away or
    does not slow down by more than RIPPLE (not a settling exponential)."""
    worst = 0.0
    for k in ("za", "zb"):
        v = [measures.get(f"{k}{j}") for j in range(3)]
        if None in v:
            return None
        d1, d2 = v[1] - v[0], v[2] - v[1]
        if d1 * d2 <= 0 or abs(d2) >= abs(d1):
            # not a settling exponential: a ripple far below the swing is settled, else not
            small = max(abs(d1), abs(d2))
            if small > RIPPLE:
                return float("inf")
            worst = max(worst, small)
            continue
        worst = max(worst, d2 * d2 / (abs(d1) - abs(d2)))
    return worst


VECTOR_TIME = 1e-9     # each logic vector is held this long; sampled in its last 0.2 ns


def logic_deck(datasheet: dict, dut_netlist: Path, corner: Corner, temp: float,
               vectors: list[dict[str, int]]) -> str:
    """Apply each vector (P pin = bit, N pin = its complement, MCML levels) in turn to one
    DUT loaded by an identical stage per output; print vd_<out>_<i> = V(out_P) - V(out_N)
    averaged at the end of vector i (positive means logic 1)."""
    ds, vdd = datasheet, corner.vdd
    cell = ds["cell"]
    ports = read_subckt_ports(Path(dut_netlist), cell)
    inputs, outputs = _pairs(ds["pins"]["inputs"]), _pairs(ds["pins"]["outputs"])
    hi, lo = _levels(ds, vdd)
    lines = _header(ds, dut_netlist, corner, temp, "logic bench") + _bias(ds, vdd)

    def pwl(bits: list[int]) -> str:
        pts, level = [], None
        for i, bit in enumerate(bits):
            v = hi if bit else lo
            t0 = i * VECTOR_TIME
            if level is None:
                pts.append(f"0 {v}")
            elif v != level:
                pts += [f"{t0} {level}", f"{t0 + EDGE} {v}"]
            level = v
        return "PWL(" + " ".join(pts) + ")"

    for name in inputs:
        bits = [int(vec[name]) for vec in vectors]
        lines += [f"V{name}p {name.lower()}_p 0 {pwl(bits)}",
                  f"V{name}n {name.lower()}_n 0 {pwl([1 - b for b in bits])}"]
    nets = {"VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0"} | code_nets(ds)
    for name in inputs:
        nets[f"{name}_P"], nets[f"{name}_N"] = f"{name.lower()}_p", f"{name.lower()}_n"
    for o in outputs:
        nets[f"{o}_P"], nets[f"{o}_N"] = f"{o.lower()}_p", f"{o.lower()}_n"
    lines.append(_stage("dut", cell, ports, nets))
    for o in outputs:   # each output drives an identical stage on its first input
        hold, lnets = _hold_nets(ds, inputs, inputs[0], vdd, f"h{o.lower()}")
        lines += hold
        lnets |= {f"{inputs[0]}_P": f"{o.lower()}_p", f"{inputs[0]}_N": f"{o.lower()}_n",
                  "VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0"} | code_nets(ds)
        for oo in outputs:
            lnets[f"{oo}_P"], lnets[f"{oo}_N"] = f"ld{o}_{oo.lower()}_p", f"ld{o}_{oo.lower()}_n"
        lines.append(_stage(f"ld{o.lower()}", cell, ports, lnets))
    t_end = len(vectors) * VECTOR_TIME
    lines += [f".tran {T_STEP * 5} {t_end}", ".control", "run"]
    for o in outputs:
        lines.append(f"let vd_{o.lower()} = v({o.lower()}_p) - v({o.lower()}_n)")
    for i in range(len(vectors)):
        t1 = (i + 1) * VECTOR_TIME
        for o in outputs:
            lines.append(f"meas tran vd_{o.lower()}_{i} avg vd_{o.lower()} "
                         f"from={t1 - 0.2e-9} to={t1 - 0.02e-9}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# --- clocked benches (kind: sequential) ------------------------------------------------
# The datasheet's `clock` names the clock pair and when the cell takes D: a latch is
# `transparent: high` (follows D while CLK_P is high), a flip-flop `edge: rising`.
# Every input pair is driven by an ideal 30 ps source through a stage of the bench's
# driver cell, and every output loads a driver-cell stage which loads another (fan-out of
# one, as delay_deck). The driver cell is the DUT's own cell, or the latch named by
# bench.stage (a flip-flop cannot be held transparent): held transparent (CLK high) it is
# a buffer. The first load is the netlist under test; the source drivers and the second
# load are the driver cell's hand-written CDL (schematic): an extracted latch carries about
# 3300 coupling capacitors, and five of them made one 14 ns run take 7 minutes.
SEQ_SAMPLE = (0.2e-9, 0.02e-9)   # a level is averaged from this long before a phase's end to this


def clock_of(ds: dict) -> tuple[str, str]:
    """(clock base name, 'high' | 'rising'): how the cell takes its data input."""
    c = ds["clock"]
    mode = c.get("transparent") or c.get("edge")
    if mode not in ("high", "rising"):
        raise ValueError(f"{ds['cell']}: clock must say transparent: high or edge: rising")
    return c["pin"], mode


def data_of(ds: dict) -> str:
    """The one data input (every input pair but the clock)."""
    clk = clock_of(ds)[0]
    data = [p for p in _pairs(ds["pins"]["inputs"]) if p != clk]
    if len(data) != 1:
        raise ValueError(f"{ds['cell']}: the clocked benches drive one data input, not {data}")
    return data[0]


def _pwl_bits(events: list[tuple[float, int]], hi: float, lo: float, neg: bool) -> str:
    """PWL of a differential half: bit (or its complement for N) at each event time."""
    pts, level = [], None
    for t, bit in events:
        v = (lo if bit else hi) if neg else (hi if bit else lo)
        if level is None:
            pts.append(f"0 {v}")
        elif v != level:
            pts += [f"{t} {level}", f"{t + EDGE} {v}"]
        level = v
    return "PWL(" + " ".join(pts) + ")"


def _driver_stage(ds: dict, dut_netlist: Path) -> tuple[dict, Path, list[str]]:
    """(datasheet, schematic netlist file beside the DUT's, ports) of the cell that drives
    and loads the DUT; its schematic subcircuit is named <cell>_sch."""
    from .cells import load_cell
    from .harness.netlist import cdl_to_xdevices
    name = ds.get("bench", {}).get("stage") or ds["cell"]
    cell = load_cell(name)
    path = Path(dut_netlist).resolve().parent / f"{name}_sch.spice"
    text = cdl_to_xdevices(cell.cdl.read_text())
    text = re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\g<1>{name}_sch", text)
    path.write_text(text)
    return cell.datasheet, path, read_subckt_ports(path, f"{name}_sch")


def clocked_deck(datasheet: dict, dut_netlist: Path, corner: Corner, temp: float,
                 chains: dict[str, dict[str, list[tuple[float, int]]]], t_stop: float,
                 measures: list[str], step: float = T_STEP,
                 feedback: dict[str, str] | None = None) -> str:
    """One DUT per chain tag, its input pairs driven by `chains[tag][base]` = [(t, bit)]
    (bit from t on). Nets: <tag><in>p/n at the DUT's inputs, <tag><out>p/n at its
    outputs, <tag>i_tail the DUT's tail ammeter. `measures` are .control lines.
    feedback {input: output}: that input is the output inverted (its P pin on the
    output's N net), driven by no source: a flip-flop that divides by two."""
    ds, vdd = datasheet, corner.vdd
    cell = ds["cell"]
    ports = read_subckt_ports(Path(dut_netlist), cell)
    sds, snet, sports = _driver_stage(ds, dut_netlist)
    sclk, smode = clock_of(sds)
    if smode != "high":
        raise ValueError(f"bench.stage {sds['cell']} must be a latch (transparent: high)")
    sdata = data_of(sds)
    souts = _pairs(sds["pins"]["outputs"])
    hi, lo = _levels(ds, vdd)
    lines = _header(ds, dut_netlist, corner, temp, "clocked bench")
    lines.append(f".include {snet.resolve()}")
    first_load = (cell, ports) if sds["cell"] == cell else (f"{sds['cell']}_sch", sports)
    lines += _bias(ds, vdd)
    if ds["bench"].get("vbp") == "replica":
        # with the replica loop at slow -40 C (VBP near 0.09 V) and a dozen latches, the
        # first operating point from all-zero failed gmin and source stepping (latch, 2 ns
        # phases); a start near VBP's range converges (the solution itself is unchanged)
        lines.append(f".nodeset v(vbp)={vdd / 4}")
    lines += [f"Vclkhi sclk_p 0 {hi}   ; driver stages held transparent",
              f"Vclklo sclk_n 0 {lo}"]

    def stage(name: str, a: str, z: str, subckt=(f"{sds['cell']}_sch", sports)) -> str:
        nets = {f"{sdata}_P": f"{a}p", f"{sdata}_N": f"{a}n", f"{sclk}_P": "sclk_p",
                f"{sclk}_N": "sclk_n", "VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0"}
        for k, o in enumerate(souts):
            nets[f"{o}_P"], nets[f"{o}_N"] = (f"{z}p", f"{z}n") if k == 0 \
                else (f"{name}_{o.lower()}_p", f"{name}_{o.lower()}_n")
        return _stage(name, subckt[0], subckt[1], nets)

    inputs, outputs = _pairs(ds["pins"]["inputs"]), _pairs(ds["pins"]["outputs"])
    for tag, waves in chains.items():
        nets = {"VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": f"{tag}vss"}
        lines.append(f"V{tag}mss {tag}vss 0 0   ; DUT tail ammeter")
        for name in inputs:
            if name in (feedback or {}):
                q = f"{tag}{feedback[name].lower()}"
                nets[f"{name}_P"], nets[f"{name}_N"] = f"{q}n", f"{q}p"
                continue
            src = f"{tag}s{name.lower()}"
            lines += [f"V{tag}{name}p {src}p 0 {_pwl_bits(waves[name], hi, lo, False)}",
                      f"V{tag}{name}n {src}n 0 {_pwl_bits(waves[name], hi, lo, True)}",
                      stage(f"{tag}drv{name.lower()}", src, f"{tag}{name.lower()}")]
            nets[f"{name}_P"], nets[f"{name}_N"] = f"{tag}{name.lower()}p", f"{tag}{name.lower()}n"
        for o in outputs:
            q = f"{tag}{o.lower()}"
            nets[f"{o}_P"], nets[f"{o}_N"] = f"{q}p", f"{q}n"
            lines += [stage(f"{tag}ld1{o.lower()}", q, f"{q}l1", first_load),
                      stage(f"{tag}ld2{o.lower()}", f"{q}l1", f"{q}l2")]
        lines.append(_stage(f"{tag}dut", cell, ports, nets))
    lines += [f".tran {step} {t_stop}", ".control", "run", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"
