"""Liberty (NLDM) views: characterisation with our ngspice benches on the Magic-extracted
netlist, and a deterministic writer.

How a current-mode cell is described (a timer only sees times and capacitances):
- Each differential pair is two bus-less pins (A_P, A_N); each output pin has a timing arc
  from every input pin, its sense taken from the simulation. `complementary_pin` (a
  Liberty attribute for differential pins) names the other half of a pair; OpenSTA 3.1
  reads it without a warning but, as with any attribute it does not model, ignores it:
  to the timer the pair is two single-ended pins with their own arcs.
- Thresholds: the kit's 50 % delay and 20/80 % slew thresholds, taken of the MCML swing
  (VDD - swing .. VDD), not of VDD: a CML pin never crosses VDD/2. With complementary
  pins the 50 % point of each pin is the differential zero crossing, which is where the
  delay is measured.
- Input slew: 20-80 % of the swing on each pin; the bench drives a linear ramp over the
  whole swing, so the ramp lasts slew / 0.6.
- Static power: VDD times the DUT's supply current (the tail current) at each logic state.
- Bias pins VBN/VBP: inputs with a capacitance and no arcs; VDD/VSS: pg_pins.
Simulation numbers are rounded to a stated precision (ROUND) so that the files are
byte-stable from run to run.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import bench, kit, logic, template
from ..harness import spice
from ..harness.corners import CORNERS, Corner
from ..harness.pex import PexResult

# Liberty corners: our corner name, temperature, and the kit's file of the same supply
# and process whose header (units, thresholds) we copy.
LIB_CORNERS = {
    "typical": ("tt", 27.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": ("ss", 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": ("ff", -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}
# Header attributes copied verbatim from the kit's Liberty at generation time.
KIT_HEADER_KEYS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit", "nom_process",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
# Characterisation grid, in the kit's units (ns, pF): small, to keep it fast.
SLEWS = (0.02, 0.06, 0.15)          # input transition, 20-80 % of the swing
LOADS = (0.001, 0.004, 0.012)       # on each output pin
SLEW_FRACTION = 0.6                 # 20 % .. 80 %
# Rounding (the stated precision of every simulated number in the files).
ROUND = {"time": 4, "cap": 5, "power": 0}   # ns to 0.1 ps, pF to 0.01 fF, pW to 1 pW
AC_FREQ = 1e8                        # Hz: well below the cell's poles, so I/(jwV) is C
# Transient windows (s)
T_EDGE1, T_EDGE2, T_STOP = 0.5e-9, 1.5e-9, 2.5e-9
T_STEP = 1e-12
# levels averaged from this long before an edge to this long before it: ends before the
# slowest ramp (SLEWS[-1] / SLEW_FRACTION / 2 = 0.125 ns) starts
LEVEL_WINDOW = (0.35e-9, 0.15e-9)


def lib_name(cell: str, corner: str) -> str:
    tag, temp, _ = LIB_CORNERS[corner]
    vdd = CORNERS[corner].vdd
    t = f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"
    return f"{cell}__{tag}_{vdd:.2f}".replace(".", "p") + f"V_{t}C"


def kit_liberty(corner: str) -> Path:
    return kit.stdcell("lib", LIB_CORNERS[corner][2])


def kit_header(corner: str) -> dict[str, str]:
    """The header attributes of KIT_HEADER_KEYS as the kit's Liberty writes them."""
    found: dict[str, str] = {}
    for line in kit_liberty(corner).read_text().splitlines():
        m = re.match(r"^\s{2}(\w+)\s*(:\s*(.+);|\((.+)\)\s*;)\s*$", line)
        if m and m.group(1) in KIT_HEADER_KEYS and m.group(1) not in found:
            found[m.group(1)] = f": {m.group(3)}" if m.group(3) else f"({m.group(4)})"
        if line.startswith("  cell ("):
            break
    missing = [k for k in KIT_HEADER_KEYS if k not in found]
    if missing:
        raise kit.KitError(f"{kit_liberty(corner).name} lacks {missing}")
    return {k: found[k] for k in KIT_HEADER_KEYS}


# --- characterisation -------------------------------------------------------------------

@dataclass
class Arc:
    related: str          # input pin
    pin: str              # output pin
    sense: str            # positive_unate / negative_unate
    cell_rise: list[list[float]]        # [slew][load], ns
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]


@dataclass
class CellChar:
    """What the Liberty writer needs of one cell at one corner."""
    cell: str
    area: float
    inputs: list[str]
    outputs: list[str]
    bias: list[str]
    functions: dict[str, str] = field(default_factory=dict)   # output pin -> Liberty function
    capacitance: dict[str, float] = field(default_factory=dict)  # pF, inputs and bias pins
    leakage: dict[str, float] = field(default_factory=dict)      # when -> pW
    arcs: list[Arc] = field(default_factory=list)

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage) if self.leakage else 0.0


def _pair_of(pin: str) -> str:
    return pin[:-2] + ("_N" if pin.endswith("_P") else "_P")


def _ramp(lo: float, hi: float, t: float, ramp: float) -> str:
    """Points of a ramp from lo to hi centred on t."""
    return f"{t - ramp / 2:.6g} {lo} {t + ramp / 2:.6g} {hi}"


def transient_deck(ds: dict, netlist: Path, ports: list[str], corner: Corner, temp: float,
                   toggled: str, points: list[tuple[float, float]]) -> str:
    """One DUT per (slew, load) point, all driven by ideal ramps of that slew on the pair
    `toggled` (its P pin rises at T_EDGE1, falls at T_EDGE2); the other inputs held."""
    vdd = corner.vdd
    hi, lo = bench._levels(ds, vdd)
    inputs = bench._pairs(ds["pins"]["inputs"])
    outputs = bench._pairs(ds["pins"]["outputs"])
    lines = bench._header(ds, netlist, corner, temp, "Liberty characterisation")
    lines += bench._bias(ds, vdd)
    hold, held = bench._hold_nets(ds, inputs, toggled, vdd, "h")
    lines += hold
    ctrl = [f".tran {T_STEP} {T_STOP}", ".control", "run"]
    pre, post = LEVEL_WINDOW
    for k, (slew, load) in enumerate(points):
        ramp = slew * 1e-9 / SLEW_FRACTION
        rise = _ramp(lo, hi, T_EDGE1, ramp).split()
        fall = _ramp(hi, lo, T_EDGE2, ramp).split()
        p_pts = f"0 {lo} {rise[0]} {lo} {rise[2]} {hi} {fall[0]} {hi} {fall[2]} {lo}"
        n_pts = f"0 {hi} {rise[0]} {hi} {rise[2]} {lo} {fall[0]} {lo} {fall[2]} {hi}"
        lines += [f"Vs{k}p s{k}p 0 PWL({p_pts})", f"Vs{k}n s{k}n 0 PWL({n_pts})"]
        nets = dict(held, **{f"{toggled}_P": f"s{k}p", f"{toggled}_N": f"s{k}n",
                             "VBN": "vbn", "VBP": "vbp", "VDD": "vdd", "VSS": "0"})
        for o in outputs:
            for s in ("P", "N"):
                net = f"z{k}{o.lower()}{s.lower()}"
                nets[f"{o}_{s}"] = net
                lines.append(f"Cl{k}{o}{s} {net} 0 {load}p")
        lines.append(bench._stage(f"dut{k}", ds["cell"], ports, nets))
        ctrl.append(f"let vin{k} = v(s{k}p) - v(s{k}n)")
        for o in outputs:
            zp, zn = f"z{k}{o.lower()}p", f"z{k}{o.lower()}n"
            tag = f"{k}_{o.lower()}"
            ctrl.append(f"let vout{tag} = v({zp}) - v({zn})")
            for e, t in ((1, T_EDGE1), (2, T_EDGE2)):
                td = t - 0.1e-9
                ctrl.append(f"meas tran d{e}_{tag} trig vin{k} val=0 cross=1 td={td} "
                            f"targ vout{tag} val=0 cross=1 td={td}")
            for s, net in (("p", zp), ("n", zn)):
                # each pin's own settled levels give its 20/80 % points
                ctrl += [f"meas tran a{s}{tag} avg v({net}) from={T_EDGE1 - pre} to={T_EDGE1 - post}",
                         f"meas tran b{s}{tag} avg v({net}) from={T_EDGE2 - pre} to={T_EDGE2 - post}",
                         f"let lo{s}{tag} = min(a{s}{tag}, b{s}{tag})",
                         f"let sw{s}{tag} = abs(a{s}{tag} - b{s}{tag})",
                         f"let t20{s}{tag} = lo{s}{tag} + 0.2 * sw{s}{tag}",
                         f"let t80{s}{tag} = lo{s}{tag} + 0.8 * sw{s}{tag}"]
                for e, t in ((1, T_EDGE1), (2, T_EDGE2)):
                    td = t - 0.1e-9
                    ctrl.append(f"meas tran tr{e}{s}{tag} trig v({net}) val=$&t20{s}{tag} "
                                f"cross=1 td={td} targ v({net}) val=$&t80{s}{tag} cross=1 td={td}")
            # Z_P's level change over the P input's rise: > 0 means non-inverting
            ctrl.append(f"let sense{tag} = bp{tag} - ap{tag}")
            ctrl.append(f"print sense{tag}")
    ctrl += [".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n"


def ac_deck(ds: dict, netlist: Path, ports: list[str], corner: Corner, temp: float) -> str:
    """Input and bias pin capacitance by AC current at AC_FREQ, one DUT per (pin, state),
    and the DUT's static supply current at each state. Bias pins are driven through ideal
    buffers (E sources) from the bench's own bias generators, so the pin sees exactly 1 V AC."""
    vdd = corner.vdd
    hi, lo = bench._levels(ds, vdd)
    inputs = bench._pairs(ds["pins"]["inputs"])
    outputs = bench._pairs(ds["pins"]["outputs"])
    probe_pins = list(ds["pins"]["inputs"]) + list(ds["pins"].get("bias", []))
    lines = bench._header(ds, netlist, corner, temp, "Liberty pin capacitance")
    lines += bench._bias(ds, vdd)
    lines += ["Ebn vbn_buf 0 vbn 0 1", "Ebp vbp_buf 0 vbp 0 1"]
    ctrl = [".control", "op"]
    w = 2 * math.pi * AC_FREQ
    states = (1, 0)
    k = 0
    for state in states:
        for pin in probe_pins:
            nets = {"VDD": f"vdd{k}", "VSS": "0"}
            lines.append(f"Vdd{k} vdd vdd{k} 0")
            held = logic.sensitising_hold(ds, inputs[0])
            for name in inputs:
                bit = state if name == inputs[0] else held[name]
                for s, v in (("P", hi if bit else lo), ("N", lo if bit else hi)):
                    net = f"i{k}{name.lower()}{s.lower()}"
                    ac = " AC 1" if pin == f"{name}_{s}" else ""
                    lines.append(f"V{k}{name}{s} {net} 0 DC {v}{ac}")
                    nets[f"{name}_{s}"] = net
            for b in ("VBN", "VBP"):
                ac = " AC 1" if pin == b else ""
                lines.append(f"V{k}{b} {b.lower()}{k} {b.lower()}_buf DC 0{ac}")
                nets[b] = f"{b.lower()}{k}"
            for o in outputs:
                for s in ("P", "N"):
                    nets[f"{o}_{s}"] = f"z{k}{o.lower()}{s.lower()}"
            lines.append(bench._stage(f"dut{k}", ds["cell"], ports, nets))
            ctrl.append(f"let idd_{state}_{k} = abs(i(vdd{k}))")
            ctrl.append(f"print idd_{state}_{k}")
            k += 1
    ctrl.append(f"ac lin 1 {AC_FREQ} {AC_FREQ}")
    k = 0
    for state in states:
        for pin in probe_pins:
            src = f"v{k}{pin.replace('_', '').lower()}"
            ctrl.append(f"let cap_{state}_{pin.lower()} = abs(imag(i({src}))) / {w}")
            ctrl.append(f"print cap_{state}_{pin.lower()}")
            k += 1
    ctrl += [".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n"


def _liberty_function(ds: dict) -> dict[str, str]:
    """Output pin -> Liberty function, from the datasheet's `Z_P = <expr>` lines; the N pin
    of a pair is the complement of its P pin."""
    funcs = {}
    for part in re.split(r"[;\n]", ds.get("function", "")):
        if "=" not in part:
            continue
        lhs, rhs = (x.strip() for x in part.split("=", 1))
        rhs = rhs.replace("~", "!")
        funcs[lhs] = rhs
        if lhs.endswith("_P"):
            funcs.setdefault(lhs[:-2] + "_N", f"!({rhs})")
    return funcs


def net_capacitance(netlist: Path, cell: str, net: str) -> float:
    """Sum of the extracted capacitors (F) on `net` in .subckt cell (a pin with no device)."""
    from ..harness.netlist import _logical_lines
    total, inside = 0.0, False
    units = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    for line in _logical_lines(Path(netlist).read_text()):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0].upper() == "C" and net in w[1:3]:
            m = re.match(r"^([-+\d.eE]+)([fap]?)", w[3])
            total += float(m.group(1)) * units.get(m.group(2), 1.0)
    return total


def _area(gds: Path, cell: str) -> float:
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    box = db.Region(layout.cell(cell).begin_shapes_rec(
        layout.layer(*kit.layer("prBoundary.boundary")))).bbox()
    return round(box.width() * box.height() * layout.dbu ** 2, 4)


def _require(result: spice.SpiceResult, names: list[str]) -> dict[str, float]:
    if not result.ok:
        raise RuntimeError(f"characterisation deck {result.name} failed: {result.reason} "
                           f"(see {result.run_dir})")
    missing = [n for n in names if n not in result.measures]
    if missing:
        raise RuntimeError(f"deck {result.name}: no value for {missing[:6]} (see {result.run_dir})")
    return result.measures


def _r(value: float, kind: str) -> float:
    return round(value, ROUND[kind])


def lab_jobs(ds: dict, pex: PexResult, corner: str, run_dir: Path,
             slews=SLEWS, loads=LOADS) -> list[tuple]:
    """(deck, run_dir, name) for one lab cell at one corner: one transient per input pair
    (all slews and loads in it) and one AC/op deck."""
    c, temp = CORNERS[corner], LIB_CORNERS[corner][1]
    points = [(s, l) for s in slews for l in loads]
    jobs = [(transient_deck(ds, pex.netlist, pex.ports, c, temp, pair, points), run_dir,
             f"{ds['cell']}_{corner}_tran_{pair}") for pair in bench._pairs(ds["pins"]["inputs"])]
    jobs.append((ac_deck(ds, pex.netlist, pex.ports, c, temp), run_dir, f"{ds['cell']}_{corner}_ac"))
    return jobs


def lab_char(ds: dict, gds: Path | None, corner: str, results: list[spice.SpiceResult],
             slews=SLEWS, loads=LOADS) -> CellChar:
    """Tables from the results of lab_jobs (same order and grid); no GDS: area 0."""
    cell = ds["cell"]
    pairs = bench._pairs(ds["pins"]["inputs"])
    outputs = bench._pairs(ds["pins"]["outputs"])
    char = CellChar(cell, _area(gds, cell) if gds else 0.0, list(ds["pins"]["inputs"]),
                    list(ds["pins"]["outputs"]), list(ds["pins"].get("bias", [])),
                    _liberty_function(ds))
    n = len(slews) * len(loads)
    vdd = CORNERS[corner].vdd
    for pair, res in zip(pairs, results[:len(pairs)]):
        names = [f"{m}{k}_{o.lower()}" for k in range(n) for o in outputs
                 for m in ("d1_", "d2_", "tr1p", "tr2p", "tr1n", "tr2n", "sense")]
        m = _require(res, names)

        def table(fmt: str, o: str) -> list[list[float]]:
            return [[_r(abs(m[fmt.format(k=i * len(loads) + j, o=o.lower())]) * 1e9, "time")
                     for j in range(len(loads))] for i in range(len(slews))]

        for o in outputs:
            # Z_P over the P input's rise (edge 1): non-inverting if it rose.
            positive = m[f"sense0_{o.lower()}"] > 0
            # Edge 1 is the P input rising; the output edge it makes depends on the sense.
            for out_pin, out_s in ((f"{o}_P", "p"), (f"{o}_N", "n")):
                rises_on_edge1 = positive == (out_s == "p")
                for in_pin in (f"{pair}_P", f"{pair}_N"):
                    same = (in_pin.endswith("_P")) == (out_s == "p")
                    sense = "positive_unate" if positive == same else "negative_unate"
                    if logic.unate(ds, pair, o) == "non":   # an XOR's inputs: both senses
                        sense = "non_unate"
                    e_rise, e_fall = ("1", "2") if rises_on_edge1 else ("2", "1")
                    char.arcs.append(Arc(
                        in_pin, out_pin, sense,
                        table(f"d{e_rise}_{{k}}_{{o}}", o), table(f"d{e_fall}_{{k}}_{{o}}", o),
                        table(f"tr{e_rise}{out_s}{{k}}_{{o}}", o),
                        table(f"tr{e_fall}{out_s}{{k}}_{{o}}", o)))
    ac = results[len(pairs)]
    pins = list(ds["pins"]["inputs"]) + char.bias
    m = _require(ac, [f"cap_{s}_{p.lower()}" for s in (1, 0) for p in pins])
    for p in pins:
        # the larger of the two logic states: a timer should not see too little load
        char.capacitance[p] = _r(max(m[f"cap_1_{p.lower()}"], m[f"cap_0_{p.lower()}"]) * 1e12, "cap")
    first = pairs[0]
    for state in (1, 0):
        idd = [v for k, v in m.items() if k.startswith(f"idd_{state}_")]
        when = f"{first}_P&!{first}_N" if state else f"!{first}_P&{first}_N"
        char.leakage[when] = _r(idd[0] * vdd * 1e12, "power")
    return char


def filler_char(name: str, gds: Path, pex: PexResult) -> CellChar:
    """A cell with no devices: area, pg_pins and the bias lines' wire capacitance."""
    char = CellChar(name, _area(gds, name), [], [], list(template.BIAS_PINS))
    for p in char.bias:
        char.capacitance[p] = _r(net_capacitance(pex.netlist, name, p) * 1e12, "cap")
    return char


# --- writer -------------------------------------------------------------------------------

def _fmt(v: float, kind: str) -> str:
    return f"{v:.{ROUND[kind]}f}"


def _index(values, kind: str) -> str:
    return '"' + ", ".join(_fmt(v, kind) for v in values) + '"'


def _table(name: str, rows: list[list[float]], ind: str) -> list[str]:
    out = [f"{ind}{name} (delay_template_{len(SLEWS)}x{len(LOADS)}) {{",
           f"{ind}  index_1 ({_index(SLEWS, 'time')});",
           f"{ind}  index_2 ({_index(LOADS, 'cap')});",
           f"{ind}  values ( \\"]
    body = [f'{ind}    "' + ", ".join(_fmt(v, "time") for v in row) + '"' for row in rows]
    out += [line + (", \\" if i < len(body) - 1 else " \\") for i, line in enumerate(body)]
    return out + [f"{ind}  );", f"{ind}}}"]


def write_liberty(chars: list[CellChar], corner: str, library: str) -> str:
    c, temp = CORNERS[corner], LIB_CORNERS[corner][1]
    t = f"{temp:g}"
    L = [f"/* {library}: MCML cells characterised by mcml.views.liberty with ngspice on the",
         " * Magic-extracted netlist (R and C). Units and thresholds are the kit's",
         f" * ({LIB_CORNERS[corner][2]}); thresholds are percentages of the MCML swing",
         " * (VDD - swing .. VDD) on each pin, and _P/_N pins are complementary halves of one",
         " * differential signal. Input slew: 20-80 % of the swing of a linear ramp.",
         f" * Values rounded: time {ROUND['time']} decimals (ns), capacitance {ROUND['cap']}"
         f" decimals (pF), power {ROUND['power']} decimals (pW). Generated by `make views`. */",
         f"library ({library}) {{"]
    for key, value in kit_header(corner).items():
        L.append(f"  {key} {value};" if value.startswith(":") else f"  {key} {value};")
    L += [f"  nom_temperature : {t};", f"  nom_voltage : {c.vdd:g};",
          f"  voltage_map (VDD, {c.vdd:g});", "  voltage_map (VSS, 0);",
          f"  operating_conditions ({library}) {{", "    process : 1;",
          f"    temperature : {t};", f"    voltage : {c.vdd:g};", "  }",
          f"  default_operating_conditions : {library};",
          f"  lu_table_template (delay_template_{len(SLEWS)}x{len(LOADS)}) {{",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f"    index_1 ({_index(SLEWS, 'time')});",
          f"    index_2 ({_index(LOADS, 'cap')});", "  }"]
    for ch in sorted(chars, key=lambda x: x.cell):
        L += [f"  cell ({ch.cell}) {{", f"    area : {ch.area:.4f};"]
        if not ch.arcs:
            L.append("    dont_use : true;")
        L.append(f"    cell_leakage_power : {_fmt(ch.cell_leakage, 'power')};")
        for when, value in sorted(ch.leakage.items()):
            L += ["    leakage_power () {", f"      value : {_fmt(value, 'power')};",
                  f'      when : "{when}";', "    }"]
        L += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;",
              "    }", "    pg_pin (VSS) {", "      pg_type : primary_ground;",
              "      voltage_name : VSS;", "    }"]
        for pin in sorted(ch.inputs + ch.bias):
            L += [f"    pin ({pin}) {{", '      direction : "input";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      capacitance : {_fmt(ch.capacitance[pin], 'cap')};"]
            if pin in ch.inputs:
                L += [f'      complementary_pin : "{_pair_of(pin)}";',
                      f"      max_transition : {_fmt(SLEWS[-1], 'time')};"]
            else:
                L.append("      /* analog bias line: no timing arcs */")
            L.append("    }")
        for pin in sorted(ch.outputs):
            L += [f"    pin ({pin}) {{", '      direction : "output";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f'      complementary_pin : "{_pair_of(pin)}";',
                  f"      max_capacitance : {_fmt(LOADS[-1], 'cap')};"]
            if pin in ch.functions:
                L.append(f'      function : "{ch.functions[pin]}";')
            for arc in sorted((a for a in ch.arcs if a.pin == pin), key=lambda a: a.related):
                L += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += _table(name, getattr(arc, name), "        ")
                L.append("      }")
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


# --- reading a table back, and the fresh re-simulation of one arc --------------------------

def read_table(lib_text: str, cell: str, pin: str, related: str, name: str):
    """(index_1, index_2, values) of table `name` of the arc related -> pin of `cell`."""
    cell_text = lib_text.split(f"  cell ({cell}) {{", 1)[1].split("\n  cell (", 1)[0]
    pin_text = cell_text.split(f"    pin ({pin}) {{", 1)[1].split("\n    pin (", 1)[0]
    for timing in pin_text.split("      timing () {")[1:]:
        if f'related_pin : "{related}";' not in timing:
            continue
        body = timing.split(f"        {name} (", 1)[1].split("        }", 1)[0]
        nums = lambda t: [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", t)]
        i1 = nums(re.search(r"index_1 \((.*?)\);", body).group(1))
        i2 = nums(re.search(r"index_2 \((.*?)\);", body).group(1))
        rows = re.findall(r'"([^"]*)"', body.split("values (", 1)[1])
        return i1, i2, [nums(r) for r in rows]
    raise KeyError(f"no arc {related} -> {pin} in {cell}")


def resimulate(ds: dict, pex: PexResult, corner: str, pin: str, related: str, name: str,
               slew: float, load: float, run_dir: Path) -> float:
    """A fresh ngspice run of one arc at one slew and load; the value in ns."""
    jobs = lab_jobs(ds, pex, corner, run_dir, (slew,), (load,))
    pairs = bench._pairs(ds["pins"]["inputs"])
    results = [spice.run_deck(*job, tool="characterisation") for job in jobs]
    char = lab_char(ds, None, corner, results[:len(pairs)] + results[len(pairs):], (slew,), (load,))
    arc = next(a for a in char.arcs if a.pin == pin and a.related == related)
    return getattr(arc, name)[0][0]
