"""The block's design files, written from the cell registry (mcml.cells.CELLS).

Every cell of the library goes into the block once; adding a cell to CELLS adds it
here with no edit. Signal cells are chained by their differential pins (*_P / *_N):
a kit flip-flop and a kit CMOS driver (buf_1 from Q -> true, buf_1 from Q_N -> complement) feed the
first, each cell feeds the next, the last drives the out_p / out_n ports.

Bias: VBN and VBP are carried by abutment, not routed. Our cells sit first in one
hand-placed abutting group at the left end of a row (POST_FLOORPLAN_TCL), followed by the
two kit drivers, so the cells' full-width Metal2 bias tracks form one unbroken line per
bias net; the flow declares VBN/VBP special nets (PRE_FLOORPLAN_TCL), so the router leaves
them alone, and each top-level port is a Metal2 pin from the die edge to its line's left
end. Routed as ordinary nets, TritonRoute took the abutting full-width pins for pieces it
had to join and stopped with DRT-0206 ("not visited"). Abutting cells on different bias
nets would short, which the single VBN/VBP pair rules out.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, template
from ..cells import CELLS, build_cell
from ..harness.common import BUILD
from ..harness.lef import read_lef, write_lefs
from ..views.generate import VIEWS
from ..views.liberty import lib_name

BLOCK_DIR = BUILD / "block"
DESIGN = "mcml_block"
# The platform's Liberty corners (ADDITIONAL_<X>_LIBS) -> the corners of mcml.views.
CORNERS = {"typ": "typical", "slow": "slow", "fast": "fast"}

# Kit cells around ours: the register and the CMOS drivers of the true/complement inputs.
KIT_REG = "sg13g2_dfrbp_1"
KIT_TRUE = ("sg13g2_buf_1", "A", "X")
KIT_COMP = ("sg13g2_buf_1", "A", "X")   # fed by Q_N: every driver pin is used

# Floorplan: a 100 um core (the platform's PDN needs >= 100 um), CORE_MARGIN around it.
CORE_UM = 100.0
CORE_MARGIN = 17.5
CLOCK_PERIOD_NS = 5.0


class ViewError(RuntimeError):
    """A cell of the library lacks a view the block needs."""


@dataclass
class CellViews:
    name: str
    gds: Path
    lef: Path
    libs: dict[str, Path]                 # corner -> Liberty
    cdl: Path
    inputs: list[str] = field(default_factory=list)    # signal inputs, bias excluded
    outputs: list[str] = field(default_factory=list)

    @property
    def is_signal(self) -> bool:
        return bool(self.inputs or self.outputs)


def _committed(cell: str, suffix: str) -> Path | None:
    path = VIEWS / cell / f"{cell}{suffix}"
    return path if path.is_file() else None


def _committed_libs(cell: str) -> dict[str, Path]:
    """The committed Liberty of each flow corner (names from mcml.views.liberty), or {}."""
    paths = {c: VIEWS / cell / f"{lib_name(cell, ours)}.lib" for c, ours in CORNERS.items()}
    return paths if all(p.is_file() for p in paths.values()) else {}


def filler_liberty(cell: str, area: float, pins: list[str]) -> str:
    """A Liberty for a cell with no signal function (bias pins only), in the kit's units."""
    body = "".join(f"    pin ({p}) {{ direction : input; capacitance : 0.0; }}\n" for p in pins)
    return (f"library ({cell}) {{\n  delay_model : table_lookup;\n"
            "  capacitive_load_unit (1,pf);\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
            "  current_unit : \"1uA\";\n  leakage_power_unit : \"1pW\";\n"
            "  pulling_resistance_unit : \"1kohm\";\n"
            f"  cell ({cell}) {{\n    area : {area:.4f};\n    dont_use : true;\n{body}  }}\n}}\n")


def empty_cdl(cell: str, pins: list[str]) -> str:
    return f".SUBCKT {cell} {' '.join(pins)}\n.ENDS\n"


def collect_views(out_dir: Path | None = None, entries=None) -> list[CellViews]:
    """Views of every cell in CELLS: committed ones from views/<cell>/, else generated
    under build/ (GDS always; LEF by Magic; Liberty and CDL only for cells without
    signal pins). A lab cell without committed views is an error, not skipped."""
    out = Path(out_dir or BLOCK_DIR / "views")
    out.mkdir(parents=True, exist_ok=True)
    entries = list(CELLS if entries is None else entries)
    gds = {}
    for e in entries:
        try:
            gds[e.name] = build_cell(e, out / "gds")
        except Exception as err:   # a lab whose PCell has not landed yet
            raise ViewError(f"cell {e.name} does not build: {err}") from err
    lefs = {n: _committed(n, ".lef") for n in gds}
    for e in entries:
        # A lab cell's pin directions come from its views: never guess them here.
        if not e.is_filler and (lefs[e.name] is None or not _committed_libs(e.name)):
            raise ViewError(f"lab cell {e.name} has no committed LEF/Liberty in views/{e.name}/ "
                            "(run `make views`)")
    missing = {n: g for n, g in gds.items() if lefs[n] is None}
    if missing:
        lefs.update(write_lefs(missing, out / "lef"))
    views = []
    for name, g in gds.items():
        macro = read_lef(lefs[name])[name]
        signal = [p for p in macro.pins.values()
                  if p.use not in ("POWER", "GROUND") and p.name not in template.BIAS_PINS]
        inputs = sorted(p.name for p in signal if p.direction == "INPUT")
        outputs = sorted(p.name for p in signal if p.direction == "OUTPUT")
        libs = _committed_libs(name)
        cdl = _committed(name, ".cdl")
        e = next(e for e in entries if e.name == name)
        if cdl is None and not e.is_filler:
            cdl = e.cell.cdl
        if not libs or cdl is None:
            if inputs or outputs:
                raise ViewError(f"signal cell {name} has no committed Liberty/CDL in views/{name}/")
            pins = [p for p in macro.pins]
            lib = out / "lib" / f"{name}.lib"
            lib.parent.mkdir(exist_ok=True)
            lib.write_text(filler_liberty(name, macro.size[0] * macro.size[1],
                                          [p for p in pins if p in template.BIAS_PINS]))
            libs = libs or {c: lib for c in CORNERS}
            if cdl is None:
                cdl = out / "cdl" / f"{name}.cdl"
                cdl.parent.mkdir(exist_ok=True)
                cdl.write_text(empty_cdl(name, pins))
        views.append(CellViews(name, g, lefs[name], libs, cdl, inputs, outputs))
    return views


def _pair(pins: list[str]) -> tuple[str | None, str | None]:
    p = next((x for x in pins if x.endswith("_P")), None)
    n = next((x for x in pins if x.endswith("_N")), None)
    return p, n


@dataclass
class Netlist:
    verilog: str
    group: list[str]          # instance names of the hand-placed abutting group, left to right
    ours: list[str]           # our instances (each must see VBN/VBP from the ports)
    outputs: list[str]
    nets: list[str]           # every signal net, ports included


def netlist(views: list[CellViews]) -> Netlist:
    """Structural Verilog of the block: register -> CMOS drivers -> our cells in CELLS order."""
    lines, ours = [], []
    cur_p, cur_n = "drv_p", "drv_n"
    lines.append(f"  {KIT_REG} u_reg (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(q), .Q_N(qn));")
    lines.append(f"  {KIT_TRUE[0]} u_drv_p (.{KIT_TRUE[1]}(q), .{KIT_TRUE[2]}(drv_p));")
    lines.append(f"  {KIT_COMP[0]} u_drv_n (.{KIT_COMP[1]}(qn), .{KIT_COMP[2]}(drv_n));")
    stage = 0
    conns_by_inst: list[tuple[str, str, dict[str, str]]] = []
    for v in views:
        inst = f"u_{v.name}"
        conns = {b: b for b in template.BIAS_PINS}
        if v.is_signal:
            ip, inn = _pair(v.inputs)
            if ip is None or inn is None:
                raise ViewError(f"{v.name}: no differential input pair (*_P/*_N) in {v.inputs}")
            conns[ip], conns[inn] = cur_p, cur_n
            op, on = _pair(v.outputs)
            if op is None or on is None:
                raise ViewError(f"{v.name}: no differential output pair in {v.outputs}")
            stage += 1
            cur_p, cur_n = f"s{stage}_p", f"s{stage}_n"
            conns[op], conns[on] = cur_p, cur_n
        conns_by_inst.append((v.name, inst, conns))
        ours.append(inst)
    # The last pair leaves the block as out_p / out_n (no assign: rename the nets).
    rename = {cur_p: "out_p", cur_n: "out_n"}
    lines = [l.replace(f"({cur_p})", "(out_p)").replace(f"({cur_n})", "(out_n)") for l in lines]
    for cell, inst, conns in conns_by_inst:
        pins = ", ".join(f".{p}({rename.get(n, n)})" for p, n in sorted(conns.items()))
        lines.append(f"  {cell} {inst} ({pins});")
    ports = ["clk", "rst_n", "d", *template.BIAS_PINS, "out_p", "out_n"]
    wires = sorted({n for _, _, c in conns_by_inst for n in c.values()
                    if n not in ports and n not in rename} | {"q", "qn", "drv_p", "drv_n"} - set(rename))
    text = [f"// Generated by mcml.block.design from mcml.cells.CELLS: do not edit.",
            f"module {DESIGN} ({', '.join(ports)});",
            "  input clk, rst_n, d;",
            f"  input {', '.join(template.BIAS_PINS)};",
            "  output out_p, out_n;",
            *(f"  wire {w};" for w in wires),
            *lines, "endmodule", ""]
    # Ours first: the bias line runs unbroken from the ports through every one of our cells.
    return Netlist("\n".join(text), [*ours, "u_drv_p", "u_drv_n"], ours, ["out_p", "out_n"],
                   sorted(set(ports) | set(wires)))


def sdc() -> str:
    return (f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]\n"
            f"set_input_delay 0 -clock clk [get_ports {{d rst_n {' '.join(template.BIAS_PINS)}}}]\n"
            "set_output_delay 0 -clock clk [get_ports {out_p out_n}]\n"
            # The bias lines are DC: no timing through them.
            f"set_false_path -from [get_ports {{{' '.join(template.BIAS_PINS)}}}]\n")


def pre_floorplan_tcl(dont_touch: list[str], nets: list[str]) -> str:
    # Supplies first: dont_touch instances otherwise lose VDD/VSS silently.
    bias = "".join(f"add_global_connection -net {{{b}}} -pin_pattern {{^{b}$}}\n"
                   for b in template.BIAS_PINS)
    special = "".join(f"[$block findNet {b}] setSpecial\n" for b in template.BIAS_PINS)
    signal = [n for n in nets if n not in template.BIAS_PINS]
    return ("add_global_connection -net {VDD} -pin_pattern {^VDD$} -power\n"
            "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground\n"
            # Bias nets: connected by abutment, special so the router leaves them alone.
            + bias + "global_connect\n"
            "set block [ord::get_db_block]\n" + special +
            f"set_dont_touch [get_cells {{{' '.join(dont_touch)}}}]\n"
            # Signal nets only: PDN must still add pins to the supply nets.
            f"set_dont_touch [get_nets {{{' '.join(signal)}}}]\n")


def post_floorplan_tcl(group: list[str]) -> str:
    """Place the group left to right, abutting, from the left end of the middle row, in
    that row's orientation, and fix it so that no later stage moves it or fills inside it.
    Then each bias port becomes a fixed Metal2 pin from the die edge to the row's left end,
    on its line (y mirrored in an MX row)."""
    names = " ".join(group)
    lines = " ".join(f"{{{b} {template.um(y)}}}" for b, y in
                     (("VBN", template.VBN_Y), ("VBP", template.VBP_Y)))
    return f"""# Generated by mcml.block.design: our cells and the kit drivers as one abutting group.
set block [ord::get_db_block]
set rows [$block getRows]
set row [lindex $rows [expr {{[llength $rows] / 2}}]]
set orient [$row getOrient]
set rbox [$row getBBox]
set x [$rbox xMin]
foreach name {{{names}}} {{
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation $x [$rbox yMin]
  $inst setPlacementStatus FIRM
  set x [expr {{$x + [[$inst getMaster] getWidth]}}]
}}
# Bias ports: a Metal2 pin on each line, from the die edge to the first of our cells.
set tech [ord::get_db_tech]
set m2 [$tech findLayer Metal2]
set dbu [$block getDbUnitsPerMicron]
set half [expr {{{template.um(template.BIAS_WIDTH / 2)} * $dbu / 1000}}]
set height [expr {{[$rbox yMax] - [$rbox yMin]}}]
foreach pair {{{lines}}} {{
  lassign $pair name y
  set y [expr {{$y * $dbu / 1000}}]
  if {{$orient == "MX"}} {{ set y [expr {{$height - $y}}] }}
  set y [expr {{[$rbox yMin] + $y}}]
  set bterm [$block findBTerm $name]
  set pin [odb::dbBPin_create $bterm]
  odb::dbBox_create $pin $m2 [[$block getDieArea] xMin] [expr {{$y - $half}}] [$rbox xMin] [expr {{$y + $half}}]
  $pin setPlacementStatus FIRM
}}
"""


def config_mk(d: Path, views: list[CellViews]) -> str:
    die = CORE_UM + 2 * CORE_MARGIN
    join = lambda paths: " ".join(str(p) for p in paths)
    libs = {c: join(v.libs[c] for v in views) for c in CORNERS}
    return f"""# Generated by mcml.block.design from mcml.cells.CELLS: do not edit.
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export PLATFORM = ihp-sg13g2
export SYNTH_NETLIST_FILES = {d / (DESIGN + '.v')}
export VERILOG_FILES = {d / (DESIGN + '.v')}
export SDC_FILE = {d / (DESIGN + '.sdc')}
export ADDITIONAL_LEFS = {join(v.lef for v in views)}
export ADDITIONAL_GDS = {join(v.gds for v in views)}
export ADDITIONAL_TYP_LIBS = {libs['typ']}
export ADDITIONAL_SLOW_LIBS = {libs['slow']}
export ADDITIONAL_FAST_LIBS = {libs['fast']}
export DIE_AREA = 0 0 {die} {die}
export CORE_AREA = {CORE_MARGIN} {CORE_MARGIN} {CORE_MARGIN + CORE_UM} {CORE_MARGIN + CORE_UM}
export PLACE_DENSITY = 0.30
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = {d / 'pre_floorplan.tcl'}
export POST_FLOORPLAN_TCL = {d / 'post_floorplan.tcl'}
"""


@dataclass
class Design:
    dir: Path
    config: Path
    views: list[CellViews]
    netlist: Netlist


def write_design(d: Path | None = None, entries=None) -> Design:
    """entries: the cells to use, all of CELLS by default."""
    d = Path(d or BLOCK_DIR / "design").resolve()   # ORFS runs in its own folder
    d.mkdir(parents=True, exist_ok=True)
    views = collect_views(d.parent / "views", entries)
    net = netlist(views)
    (d / f"{DESIGN}.v").write_text(net.verilog)
    (d / f"{DESIGN}.sdc").write_text(sdc())
    (d / "pre_floorplan.tcl").write_text(pre_floorplan_tcl(["u_reg", *net.group], net.nets))
    (d / "post_floorplan.tcl").write_text(post_floorplan_tcl(net.group))
    cfg = d / "config.mk"
    cfg.write_text(config_mk(d, views))
    return Design(d, cfg, views, net)
