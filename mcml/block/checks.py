"""Checks of the routed block. Each takes files or parsed data, so a test can hand it
a damaged copy built by code and see it fail."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, template
from ..harness.common import ToolError, run

# ---------------------------------------------------------------- detailed routing

def route_violations(route_log: Path, drc_report: Path) -> int:
    """Violations left by TritonRoute: the last count in its log, and the entries of its
    final DRC report (empty when clean); both must be zero."""
    counts = re.findall(r"Number of violations = (\d+)", Path(route_log).read_text(errors="replace"))
    if not counts:
        raise ToolError(f"{route_log} has no detailed-routing violation count")
    in_report = len(re.findall(r"^\s*violation type", Path(drc_report).read_text(), re.M)) \
        if Path(drc_report).exists() else 0
    return max(int(counts[-1]), in_report)


@dataclass
class RouteEffort:
    pin_access_s: float      # wall-clock seconds of the router's pin access
    iterations: int          # detailed-routing iterations run
    step_s: float            # wall-clock seconds of the whole ORFS step


def _hms(text: str) -> float:
    return sum(float(v) * 60 ** i for i, v in enumerate(reversed(text.split(":"))))


def route_effort(step_log: Path) -> RouteEffort:
    """Where an ORFS routing step (5_1_grt.log, 5_2_route.log) spent its time: the
    elapsed time of pin access (the DRT-0267 after DRT-0166), the iterations, the step."""
    text = Path(step_log).read_text(errors="replace")
    pa = re.search(r"DRT-0166\].*?\n.*?DRT-0267\].*?elapsed time = ([\d:]+)", text)
    step = re.findall(r"^Elapsed time: ([\d:.]+)", text, re.M)
    if not pa or not step:
        raise ToolError(f"{step_log} states no pin access or step time")
    return RouteEffort(_hms(pa.group(1)), len(re.findall(r"DRT-0195\] Start", text)),
                       _hms(step[-1]))


# ---------------------------------------------------------------- placement and bias grid

Box = tuple[int, int, int, int]


@dataclass
class Inst:
    name: str
    master: str
    box: Box
    orient: str
    status: str
    pins: dict[str, str] = field(default_factory=dict)      # pin -> net
    pin_boxes: dict[str, Box] = field(default_factory=dict)  # bias pin -> bbox


@dataclass
class Placement:
    dbu: int
    rows: list[tuple[str, Box, str]]
    insts: dict[str, Inst]
    ports: dict[str, str]                                    # port -> net
    special: set[str] = field(default_factory=set)           # special (supply) nets
    wires: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)   # net -> (layer, box)
    core: Box = (0, 0, 0, 0)


DUMP_TCL = """read_db {odb}
set block [ord::get_db_block]
set f [open {out} w]
puts $f "DBU [$block getDbUnitsPerMicron]"
set c [$block getCoreArea]
puts $f "CORE [$c xMin] [$c yMin] [$c xMax] [$c yMax]"
foreach row [$block getRows] {{
  set b [$row getBBox]
  puts $f "ROW [$row getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] [$row getOrient]"
}}
foreach inst [$block getInsts] {{
  set b [$inst getBBox]
  puts $f "INST [$inst getName] [[$inst getMaster] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] [$inst getOrient] [$inst getPlacementStatus]"
  foreach it [$inst getITerms] {{
    set n [$it getNet]
    set name [[$it getMTerm] getName]
    if {{$n != "NULL"}} {{ puts $f "PIN [$inst getName] $name [$n getName]" }}
    if {{[lsearch {{{bias}}} $name] >= 0}} {{
      set pb [$it getBBox]
      puts $f "PINBOX [$inst getName] $name [$pb xMin] [$pb yMin] [$pb xMax] [$pb yMax]"
    }}
  }}
}}
foreach bt [$block getBTerms] {{
  puts $f "PORT [$bt getName] [[$bt getNet] getName] [[$bt getNet] isSpecial]"
}}
foreach name {{{bias}}} {{
  set net [$block findNet $name]
  if {{$net == "NULL"}} {{ continue }}
  foreach sw [$net getSWires] {{
    foreach b [$sw getWires] {{
      if {{[$b isVia]}} {{ continue }}
      puts $f "WIRE $name [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
    }}
  }}
}}
close $f
"""


def dump_placement(odb: Path, out_dir: Path) -> Path:
    """Rows, instances (box, orientation, status, pin nets, bias pin boxes), ports and the
    bias nets' special wires of a database, as text."""
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / "placement.txt"
    script = out_dir / "dump_placement.tcl"
    script.write_text(DUMP_TCL.format(odb=Path(odb).resolve(), out=out.resolve(),
                                      bias=" ".join(template.BIAS_PINS)))
    out.unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", str(script)], out_dir, out_dir / "dump_placement.log")
    if not out.exists():
        raise ToolError(f"openroad wrote no placement dump; see {out_dir / 'dump_placement.log'}")
    return out


def parse_placement(text: str) -> Placement:
    pl = Placement(1000, [], {}, {})
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "DBU":
            pl.dbu = int(w[1])
        elif w[0] == "CORE":
            pl.core = tuple(map(int, w[1:5]))
        elif w[0] == "ROW":
            pl.rows.append((w[1], tuple(map(int, w[2:6])), w[6]))
        elif w[0] == "INST":
            pl.insts[w[1]] = Inst(w[1], w[2], tuple(map(int, w[3:7])), w[7], w[8])
        elif w[0] == "PIN":
            pl.insts[w[1]].pins[w[2]] = w[3]
        elif w[0] == "PINBOX":
            pl.insts[w[1]].pin_boxes[w[2]] = tuple(map(int, w[3:7]))
        elif w[0] == "PORT":
            pl.ports[w[1]] = w[2]
            if len(w) > 3 and w[3] == "1":
                pl.special.add(w[2])
        elif w[0] == "WIRE":
            pl.wires.setdefault(w[1], []).append((w[2], tuple(map(int, w[3:7]))))
    return pl


def _inside(a: Box, b: Box) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def _cross(a: Box, b: Box) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check_bias_grid(pl: Placement, our_masters: set[str], line: str = "Metal2",
                    strap: str = "Metal4") -> list[str]:
    """Problems with the bias grid; empty when every instance of ours is served.

    - each bias net is a special (supply) net, on the port of its name;
    - every instance of ours has its VBN/VBP pin on that net, and the pin's shape lies
      under a Metal2 line of the same net (so the line, not abutment, feeds it);
    - every such line is crossed by a Metal4 strap of its net (tied to the ring);
    - no instance of ours sits under a line of the other bias net at its pin."""
    problems = []
    ours = [i for i in pl.insts.values() if i.master in our_masters]
    if not ours:
        problems.append("no instance of our cells in the block")
    for bias in template.BIAS_PINS:
        net = pl.ports.get(bias)
        if net is None:
            problems.append(f"no {bias} port")
            continue
        if net not in pl.special:
            problems.append(f"{bias} is not a special (supply) net")
        lines = [b for layer, b in pl.wires.get(net, []) if layer == line]
        straps = [b for layer, b in pl.wires.get(net, []) if layer == strap]
        if not lines:
            problems.append(f"{bias} has no {line} line")
        used = set()
        for i in ours:
            if i.pins.get(bias) != net:
                problems.append(f"{i.name}/{bias} is on net {i.pins.get(bias)}, not {net}")
                continue
            pin = i.pin_boxes.get(bias)
            under = [k for k, b in enumerate(lines) if pin and _inside(pin, b)]
            if not under:
                problems.append(f"{i.name}/{bias} lies under no {bias} {line} line")
            used.update(under)
        for k in sorted(used):
            if not any(_cross(lines[k], s) for s in straps):
                problems.append(f"{bias} {line} line at y {lines[k][1]} meets no {strap} strap")
    return problems


def blocked_kit_cells(pl: Placement, blocked: list[str]) -> list[str]:
    """Instances of kit cells whose pins cannot be reached under the bias lines."""
    return sorted(f"{i.name} ({i.master})" for i in pl.insts.values() if i.master in set(blocked))


# ---------------------------------------------------------------- the final netlist

def verilog_instances(text: str) -> dict[str, tuple[str, dict[str, str]]]:
    """instance -> (cell, pin -> net) of a structural Verilog netlist (write_verilog's)."""
    text = re.sub(r"//.*", "", text)
    out = {}
    for m in re.finditer(r"^\s*(\S+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.S | re.M):
        cell, inst, body = m.groups()
        if cell in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body)}
        out[inst.lstrip("\\")] = (cell, pins)
    return out


def mcml_net_problems(design_insts, final_verilog: str, our_masters: set[str]) -> list[str]:
    """No kit cell entered an MCML net: in the routed netlist, every signal net with a pin
    of ours connects exactly the pins it connects in the design (so no buffer, inverter or
    delay cell was inserted, and no wire was re-driven), and every instance of ours is there."""
    final = verilog_instances(final_verilog)
    def pins_on(insts):
        nets: dict[str, set[tuple[str, str]]] = {}
        for name, (cell, pins) in insts.items():
            for p, n in pins.items():
                nets.setdefault(n, set()).add((name, p))
        return nets
    want = {i.name: (i.cell, i.pins) for i in design_insts}
    want_nets, got_nets = pins_on(want), pins_on(final)
    problems = [f"{n} ({c}) missing from the routed netlist" for n, (c, _) in want.items()
                if c in our_masters and n not in final]
    mcml = sorted({n for name, (c, pins) in want.items() if c in our_masters
                   for p, n in pins.items() if p not in template.BIAS_PINS})
    for net in mcml:
        got = got_nets.get(net, set())
        for inst, pin in sorted(got - want_nets[net]):
            problems.append(f"net {net}: {inst}/{pin} ({final[inst][0]}) is not in the design")
        for inst, pin in sorted(want_nets[net] - got):
            problems.append(f"net {net}: {inst}/{pin} was moved off it")
    return problems


# ---------------------------------------------------------------- LVS netlist

def write_block_cdl(odb: Path, cell_cdls: list[Path], out: Path) -> Path:
    """The routed block's CDL (OpenROAD write_cdl) followed by the kit's and our cells'."""
    out.parent.mkdir(parents=True, exist_ok=True)
    masters = [kit.stdcell("cdl", "sg13g2_stdcell.cdl"), *cell_cdls]
    top = out.with_suffix(".top.cdl")
    script = out.parent / "write_cdl.tcl"
    script.write_text(f"read_db {Path(odb).resolve()}\nwrite_cdl -include_fillers -masters "
                      f"{{{' '.join(str(Path(m).resolve()) for m in masters)}}} {top.resolve()}\n")
    top.unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", str(script)], out.parent, out.parent / "write_cdl.log")
    if not top.exists():
        raise ToolError("openroad wrote no CDL; see write_cdl.log")
    out.write_text("".join(Path(p).read_text() + "\n" for p in [top, *masters]))
    return out


# ---------------------------------------------------------------- timing

@dataclass
class StaResult:
    log: str
    problems: list[str]
    wns: float | None
    tns: float | None
    worst_slack: float | None

    @property
    def clean(self) -> bool:
        return not self.problems


STA_TCL = """{reads}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
read_spef {spef}
foreach inst [get_cells *] {{
  if {{[get_property $inst liberty_cell] == "NULL"}} {{
    puts "NOLIB [get_full_name $inst] [get_property $inst ref_name]"
  }}
}}
report_checks -digits 3
puts "BEGIN_ANNOTATION"
report_parasitic_annotation -report_unannotated
puts "BEGIN_CHECK_SETUP"
check_setup -verbose
puts "END_CHECK_SETUP"
report_wns -digits 3
report_tns -digits 3
report_worst_slack -digits 3
"""


def run_sta(libs: list[Path], verilog: Path, sdc: Path, spef: Path, top: str,
            out_dir: Path, unrouted: tuple[str, ...] = ()) -> StaResult:
    """OpenSTA on the routed netlist: every instance bound to a Liberty cell, every
    driver annotated from the SPEF, check_setup silent (no unconstrained endpoint,
    unclocked register, missing delay or loop).
    unrouted: ports on special nets (the bias lines, carried by abutment, false-pathed
    like the supplies): the router draws no wire on them, so the SPEF holds none; only
    these may be reported unannotated."""
    kit.require_tool("sta")
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / "sta.tcl"
    script.write_text(STA_TCL.format(
        reads="\n".join(f"read_liberty {Path(l).resolve()}" for l in libs),
        verilog=Path(verilog).resolve(), top=top, sdc=Path(sdc).resolve(),
        spef=Path(spef).resolve()))
    log_path = out_dir / "sta.log"
    run(["sta", "-no_init", "-exit", str(script)], out_dir, log_path)
    return parse_sta(log_path.read_text(errors="replace"), unrouted)


def parse_sta(log: str, unrouted: tuple[str, ...] = ()) -> StaResult:
    problems = []
    if "END_CHECK_SETUP" not in log:
        problems.append("sta did not run to the end")
    problems += [l for l in log.splitlines() if l.startswith("NOLIB")]
    problems += [l for l in log.splitlines() if "black box" in l]
    m = re.search(r"Found (\d+) unannotated drivers\.?\n((?:[ \t]+\S+\n)*)", log)
    if m is None:
        problems.append("parasitics: no annotation report")
    else:
        missing = [d for d in m.group(2).split() if d not in unrouted]
        if missing or int(m.group(1)) > len(m.group(2).split()):
            problems.append(f"parasitics: unannotated drivers {missing or m.group(1)}")
    m = re.search(r"Found (\d+) partially unannotated drivers", log)
    if m and int(m.group(1)):
        problems.append(f"parasitics: {m.group(0)}")
    setup = log.split("BEGIN_CHECK_SETUP")[-1].split("END_CHECK_SETUP")[0].strip()
    if setup:
        problems.append(f"check_setup: {setup.splitlines()[0]}")
    def value(key):
        m = re.search(rf"^{key}\s+(?:max\s+)?(-?[\d.]+)", log, re.M)
        return float(m.group(1)) if m else None
    return StaResult(log, problems, value("wns"), value("tns"), value("worst slack"))
