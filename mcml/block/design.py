"""The block's design files, written from the cell registry (mcml.cells.CELLS).

The design is a bank of differential delay lines between kit flip-flops: each line starts
at a sg13g2 flip-flop whose Q / Q_N drive the first stage's true / complement input, runs
through STAGES cells of the library (every logic cell of the registry in turn, so a new
cell joins with no edit), and ends in one kit flip-flop per output wire left unused. A
cell with more than one differential input (AND2, MUX2, ...) takes its first pair from
the stage before and each further pair from an earlier stage of the same line, from its
datasheet pin lists alone. The number of lines is chosen so that the block holds at
least MIN_MCML of our instances; the core is sized for TARGET_UTILISATION (never below MIN_CORE_UM).

Placement is the global placer's: nothing is hand-placed. VBN and VBP are secondary
supply nets drawn by our PDN script (mcml/block/pdn.tcl): one Metal2 line per row on each
bias track, tied by Metal4 straps to a Metal4/Metal5 ring that carries the block's bias
ports. Metal1 and Metal3 tracks lie on the row grid (mcml/block/make_tracks.tcl), so that
every pin of ours reaches Metal3 and no kit pin's Via1 lands Mn.b-close to a line with
the router's default access points. Kit cells whose pins cannot be reached under those lines are DONT_USE
(mcml.block.kit_access); MCML nets are dont_touch, so the resizer buffers none of them.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, template
from ..cells import CELLS, build_cell
from ..harness.common import BUILD
from ..harness.lef import read_lef
from ..views.generate import VIEWS
from ..views.liberty import lib_name
from . import kit_access

BLOCK_DIR = BUILD / "block"
DESIGN = "mcml_block"
PDN_TCL = Path(__file__).resolve().with_name("pdn.tcl")
MAKE_TRACKS_TCL = PDN_TCL.with_name("make_tracks.tcl")
# The platform's Liberty corners (ADDITIONAL_<X>_LIBS) -> the corners of mcml.views.
CORNERS = {"typ": "typical", "slow": "slow", "fast": "fast"}

# Kit flip-flops: the head drives a line with Q and Q_N; a capture flop has Q alone, so
# no output is left without a load (an unloaded driver has no parasitics to annotate).
KIT_FF = "sg13g2_dfrbp_1"
KIT_CAPTURE = "sg13g2_dfrbpq_1"
STAGES = 8                  # our cells in one line (rounded up to a whole turn of the library)
MIN_MCML = 96
# The CI block (`make block`, the tests): whole lines holding at least CI_MIN_MCML of ours
# (at least two lines), so the CI flow stays the same size as the library grows; still
# >= TARGET_UTILISATION of the smallest core. `make block-full` places the MIN_MCML design.
CI_MIN_MCML = 48
CI_MIN_LINES = 2
TARGET_UTILISATION = 0.55

# Floorplan: a square core of at least 100 um (the platform's PDN needs it), CORE_MARGIN around.
MIN_CORE_UM = 100.0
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

    def area(self) -> float:
        w, h = read_lef(self.lef)[self.name].size
        return w * h


def _committed(cell: str, suffix: str) -> Path | None:
    path = VIEWS / cell / f"{cell}{suffix}"
    return path if path.is_file() else None


def _committed_libs(cell: str) -> dict[str, Path]:
    """The committed Liberty of each flow corner (names from mcml.views.liberty), or {}."""
    paths = {c: VIEWS / cell / f"{lib_name(cell, ours)}.lib" for c, ours in CORNERS.items()}
    return paths if all(p.is_file() for p in paths.values()) else {}


def logic_cells(entries=None) -> list:
    """The registry's cells with a function (a lab datasheet); fillers are fillers."""
    return [e for e in (CELLS if entries is None else entries) if not e.is_filler]


def collect_views(out_dir: Path | None = None, entries=None) -> list[CellViews]:
    """Views of every logic cell: GDS built under build/, LEF and Liberty committed in
    views/<cell>/, CDL hand-written in the lab; pins in the datasheet's order. A cell
    without committed views is an error, not skipped."""
    out = Path(out_dir or BLOCK_DIR / "views")
    out.mkdir(parents=True, exist_ok=True)
    views = []
    for e in logic_cells(entries):
        try:
            gds = build_cell(e, out / "gds")
        except Exception as err:   # a lab whose PCell has not landed yet
            raise ViewError(f"cell {e.name} does not build: {err}") from err
        lef, libs = _committed(e.name, ".lef"), _committed_libs(e.name)
        if lef is None or not libs:
            raise ViewError(f"cell {e.name} has no committed LEF/Liberty in views/{e.name}/ "
                            "(run `make views`)")
        pins = e.cell.datasheet["pins"]
        views.append(CellViews(e.name, gds, lef, libs, _committed(e.name, ".cdl") or e.cell.cdl,
                               list(pins["inputs"]), list(pins["outputs"])))
    if not views:
        raise ViewError("the registry holds no logic cell")
    return views


def diff_pairs(pins: list[str]) -> list[tuple[str, str]]:
    """(true, complement) pin pairs in datasheet order: A_P/A_N, B_P/B_N, ..."""
    stems = []
    for p in pins:
        stem, _, pol = p.rpartition("_")
        if pol not in ("P", "N") or not stem:
            raise ViewError(f"pin {p} is not one wire of a differential pair (*_P / *_N)")
        if stem not in stems:
            stems.append(stem)
    missing = [f"{s}_{x}" for s in stems for x in "PN" if f"{s}_{x}" not in pins]
    if missing:
        raise ViewError(f"pins {missing} missing from the pairs of {pins}")
    return [(f"{s}_P", f"{s}_N") for s in stems]


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]        # pin -> net
    ours: bool


@dataclass
class Netlist:
    verilog: str
    instances: list[Instance]
    inputs: list[str]
    outputs: list[str]

    @property
    def ours(self) -> list[str]:
        return [i.name for i in self.instances if i.ours]

    @property
    def kit(self) -> list[str]:
        return [i.name for i in self.instances if not i.ours]

    @property
    def mcml_nets(self) -> list[str]:
        """Signal nets with a pin of ours on them (no kit buffer may enter these)."""
        return sorted({n for i in self.instances if i.ours for p, n in i.pins.items()
                       if p not in template.BIAS_PINS})

    @property
    def nets(self) -> list[str]:
        return sorted({n for i in self.instances for n in i.pins.values()})


def line_cells(views: list[CellViews], stages: int = STAGES) -> list[CellViews]:
    """One delay line: the logic cells in registry order, repeated to a whole turn."""
    turns = math.ceil(stages / len(views))
    return [v for _ in range(turns) for v in views]


def _ff(name: str, d: str, q: str, qn: str | None = None) -> Instance:
    pins = {"CLK": "clk", "RESET_B": "rst_n", "D": d, "Q": q}
    if qn:
        pins["Q_N"] = qn
    return Instance(name, KIT_FF if qn else KIT_CAPTURE, pins, False)


def delay_line(k: int, cells: list[CellViews]) -> list[Instance]:
    """Line k: head flip-flop -> cells -> one capture flip-flop per unused output wire."""
    head = (f"l{k}_q_p", f"l{k}_q_n")
    insts = [_ff(f"u_l{k}_head", "d", *head)]
    signals, used = [head], set()
    for s, v in enumerate(cells):
        pins = {b: b for b in template.BIAS_PINS}
        for j, (p, n) in enumerate(diff_pairs(v.inputs)):
            src = signals[max(0, len(signals) - 1 - j)]
            pins[p], pins[n] = src
            used.add(src)
        for p, n in diff_pairs(v.outputs):
            stem = p[:-2].lower()
            out = (f"l{k}_s{s}_{stem}_p", f"l{k}_s{s}_{stem}_n")
            pins[p], pins[n] = out
            signals.append(out)
        insts.append(Instance(f"u_l{k}_s{s}", v.name, pins, True))
    for sig in signals:
        if sig in used:
            continue
        for wire in sig:
            insts.append(_ff(f"u_{wire}_cap", wire, f"{wire}_q"))
    return insts


def lines_needed(cells: list[CellViews]) -> int:
    """Lines for at least MIN_MCML instances of ours."""
    return math.ceil(MIN_MCML / len(cells))


def ci_lines(views: list[CellViews]) -> int:
    """Lines of the CI block: at least CI_MIN_MCML instances of ours, CI_MIN_LINES lines."""
    return max(CI_MIN_LINES, math.ceil(CI_MIN_MCML / len(line_cells(views))))


def core_um(net: "Netlist", views: list[CellViews]) -> float:
    """The square core's side for TARGET_UTILISATION, up to a whole um."""
    area = {v.name: v.area() for v in views}
    total = sum(area[i.cell] if i.ours else kit_area(i.cell) for i in net.instances)
    return max(MIN_CORE_UM, float(math.ceil(math.sqrt(total / TARGET_UTILISATION))))


@functools.lru_cache(maxsize=None)
def kit_area(cell: str) -> float:
    w, h = read_lef(kit.stdcell("lef", "sg13g2_stdcell.lef"))[cell].size
    return w * h


def netlist(views: list[CellViews], lines: int | None = None) -> Netlist:
    """Structural Verilog of the block: `lines` delay lines (enough for the targets by default)."""
    cells = line_cells(views)
    if lines is None:
        lines = lines_needed(cells)
    insts = [i for k in range(lines) for i in delay_line(k, cells)]
    inputs = ["clk", "rst_n", "d", *template.BIAS_PINS]
    outputs = sorted(i.pins["Q"] for i in insts if i.name.endswith("_cap"))
    ports = set(inputs) | set(outputs)
    wires = sorted({n for i in insts for n in i.pins.values()} - ports)
    body = [f"  {i.cell} {i.name} ({', '.join(f'.{p}({n})' for p, n in i.pins.items())});"
            for i in insts]
    text = ["// Generated by mcml.block.design from mcml.cells.CELLS: do not edit.",
            f"module {DESIGN} ({', '.join(inputs + outputs)});",
            f"  input {', '.join(inputs)};",
            *(f"  output {o};" for o in outputs),
            *(f"  wire {w};" for w in wires),
            *body, "endmodule", ""]
    return Netlist("\n".join(text), insts, inputs, outputs)


def sdc(net: Netlist) -> str:
    data_in = [p for p in net.inputs if p not in ("clk", *template.BIAS_PINS)]
    return (f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]\n"
            f"set_input_delay 0 -clock clk [get_ports {{{' '.join(data_in)}}}]\n"
            f"set_output_delay 0 -clock clk [get_ports {{{' '.join(net.outputs)}}}]\n")


def pre_floorplan_tcl(net: Netlist) -> str:
    # Supplies first: dont_touch instances otherwise lose VDD/VSS silently. The bias nets
    # are supply nets from the start, so pin placement and the resizer leave them alone.
    bias = "".join(f"add_global_connection -net {{{b}}} -pin_pattern {{^{b}$}} -power\n"
                   for b in template.BIAS_PINS)
    return ("# Generated by mcml.block.design: supplies, then what the resizer must not touch.\n"
            "add_global_connection -net {VDD} -pin_pattern {^VDD$} -power\n"
            "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground\n"
            + bias + "global_connect\n"
            # ours only: CTS must reconnect the flip-flops' clock pins
            f"set_dont_touch [get_cells {{{' '.join(net.ours)}}}]\n"
            f"set_dont_touch [get_nets {{{' '.join(net.mcml_nets)}}}]\n")


def config_mk(d: Path, views: list[CellViews], dont_use: list[str], core: float) -> str:
    die = core + 2 * CORE_MARGIN
    join = lambda paths: " ".join(str(p) for p in paths)
    libs = {c: join(v.libs[c] for v in views) for c in CORNERS}
    tracks = " ".join(f"{b} {y:g}" for b, y in zip(template.BIAS_PINS, (template.VBN_Y, template.VBP_Y)))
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
export CORE_AREA = {CORE_MARGIN} {CORE_MARGIN} {CORE_MARGIN + core} {CORE_MARGIN + core}
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = {d / 'pre_floorplan.tcl'}
# Our bias grid: the template's tracks (net y ...) in an N row, the bias line width.
export PDN_TCL = {PDN_TCL}
export MCML_BIAS_TRACKS = {tracks}
export MCML_BIAS_WIDTH = {template.BIAS_WIDTH:g}
# Horizontal tracks on the row grid (layers, pitch, offset above a row edge): every pin
# of ours reaches a Metal3 one (mcml/template_check.py).
export MAKE_TRACKS = {MAKE_TRACKS_TCL}
export MCML_ROW_TRACKS = {template.ROW_GRID_TRACK_LAYERS} {template.METAL3_TRACK_PITCH:g} {template.METAL3_TRACK_OFFSET:g}
# Ports on the top and bottom edges: on the left and right ones the platform's ring-to-rail
# via stacks sit at every row edge, and a port on the Metal3 track beside one cannot leave
# the edge on Metal3 clear of it (a DRT Metal3 spacing to VSS that no iteration repairs).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
# Kit cells with a pin no Via1 reaches under the bias lines (mcml.block.kit_access).
export DONT_USE_CELLS = {' '.join(dont_use)}
# CTS: no dummy loads (an inverter with its output left open is an unloaded driver).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
"""


@dataclass
class Design:
    dir: Path
    config: Path
    views: list[CellViews]
    netlist: Netlist
    dont_use: list[str]
    core_um: float


def write_design(d: Path | None = None, entries=None, lines: int | None = None) -> Design:
    """entries: the cells to use (the registry's logic cells by default); lines: the
    number of delay lines (enough for MIN_MCML and TARGET_UTILISATION by default)."""
    d = Path(d or BLOCK_DIR / "design").resolve()   # ORFS runs in its own folder
    d.mkdir(parents=True, exist_ok=True)
    views = collect_views(d.parent / "views", entries)
    net = netlist(views, lines)
    dont_use = kit_access.dont_use()
    used = sorted({i.cell for i in net.instances} & set(dont_use))
    if used:
        raise ViewError(f"the netlist uses kit cells blocked under the bias lines: {used}")
    (d / f"{DESIGN}.v").write_text(net.verilog)
    (d / f"{DESIGN}.sdc").write_text(sdc(net))
    (d / "pre_floorplan.tcl").write_text(pre_floorplan_tcl(net))
    cfg = d / "config.mk"
    core = core_um(net, views)
    cfg.write_text(config_mk(d, views, dont_use, core))
    return Design(d, cfg, views, net, dont_use, core)
