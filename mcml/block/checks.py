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


# ---------------------------------------------------------------- placement

@dataclass
class Inst:
    name: str
    master: str
    box: tuple[int, int, int, int]
    orient: str
    status: str
    pins: dict[str, str] = field(default_factory=dict)   # pin -> net


@dataclass
class Placement:
    dbu: int
    rows: list[tuple[str, tuple[int, int, int, int], str]]
    insts: dict[str, Inst]
    ports: dict[str, str]                                   # port -> net
    special: set[str] = field(default_factory=set)          # special nets (not routed)
    port_boxes: dict[str, list[tuple[str, tuple[int, int, int, int]]]] = field(default_factory=dict)


DUMP_TCL = """read_db {odb}
set block [ord::get_db_block]
set f [open {out} w]
puts $f "DBU [$block getDbUnitsPerMicron]"
foreach row [$block getRows] {{
  set b [$row getBBox]
  puts $f "ROW [$row getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] [$row getOrient]"
}}
foreach inst [$block getInsts] {{
  set b [$inst getBBox]
  puts $f "INST [$inst getName] [[$inst getMaster] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] [$inst getOrient] [$inst getPlacementStatus]"
  foreach it [$inst getITerms] {{
    set n [$it getNet]
    if {{$n != "NULL"}} {{ puts $f "PIN [$inst getName] [[$it getMTerm] getName] [$n getName]" }}
  }}
}}
foreach bt [$block getBTerms] {{
  puts $f "PORT [$bt getName] [[$bt getNet] getName] [[$bt getNet] isSpecial]"
  foreach pin [$bt getBPins] {{
    foreach b [$pin getBoxes] {{
      puts $f "PORTBOX [$bt getName] [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
    }}
  }}
}}
close $f
"""


def dump_placement(odb: Path, out_dir: Path) -> Path:
    """Rows, instances (box, orientation, status, pin nets) and ports of a database, as text."""
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / "placement.txt"
    script = out_dir / "dump_placement.tcl"
    script.write_text(DUMP_TCL.format(odb=Path(odb).resolve(), out=out.resolve()))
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
        elif w[0] == "ROW":
            pl.rows.append((w[1], tuple(map(int, w[2:6])), w[6]))
        elif w[0] == "INST":
            pl.insts[w[1]] = Inst(w[1], w[2], tuple(map(int, w[3:7])), w[7], w[8])
        elif w[0] == "PIN":
            pl.insts[w[1]].pins[w[2]] = w[3]
        elif w[0] == "PORT":
            pl.ports[w[1]] = w[2]
            if len(w) > 3 and w[3] == "1":
                pl.special.add(w[2])
        elif w[0] == "PORTBOX":
            pl.port_boxes.setdefault(w[1], []).append((w[2], tuple(map(int, w[3:7]))))
    return pl


def check_placement(pl: Placement, group: list[str], our_masters: set[str]) -> list[str]:
    """Problems with the abutting group and the bias wiring; empty when all is well.

    - every library cell is placed at least once;
    - the group's instances sit in one row (same y, the row's orientation), each
      touching the next (x edges equal), with no other instance inside the span;
    - the group holds our cells next to at least one kit cell;
    - every instance of our cells has VBN/VBP on the nets of the top-level ports;
    - the bias lines are carried by abutment: VBN/VBP are special (unrouted) nets, our
      cells are one unbroken run at the group's start, and each bias port has a Metal2
      pin that meets the first cell's bias track edge to edge."""
    problems = []
    masters = {i.master for i in pl.insts.values()}
    problems += [f"cell {m} is not in the block" for m in sorted(our_masters - masters)]
    missing = [g for g in group if g not in pl.insts]
    if missing:
        return problems + [f"group instance {g} is missing" for g in missing]
    insts = [pl.insts[g] for g in group]
    y0, y1 = insts[0].box[1], insts[0].box[3]
    row = next((r for r in pl.rows if r[1][1] == y0 and r[1][3] == y1), None)
    if row is None:
        problems.append(f"{insts[0].name} is not on a row (y {y0})")
    for a in insts:
        if (a.box[1], a.box[3]) != (y0, y1):
            problems.append(f"{a.name} is not in the row of {insts[0].name} (y {a.box[1]} vs {y0})")
        if row and a.orient != row[2]:
            problems.append(f"{a.name} is {a.orient} in a {row[2]} row")
        if a.status not in ("FIRM", "FIXED", "LOCKED"):
            problems.append(f"{a.name} is {a.status}, not fixed")
    for a, b in zip(insts, insts[1:]):
        if a.box[2] != b.box[0]:
            problems.append(f"{a.name} and {b.name} do not abut (x {a.box[2]} vs {b.box[0]})")
    span = (insts[0].box[0], insts[-1].box[2])
    for i in pl.insts.values():
        if i.name not in group and i.box[1] < y1 and i.box[3] > y0 \
                and i.box[0] < span[1] and i.box[2] > span[0]:
            problems.append(f"{i.name} ({i.master}) lies inside the group")
    kinds = [i.master in our_masters for i in insts]
    if not any(x != y for x, y in zip(kinds, kinds[1:])):
        problems.append("no kit cell abuts one of our cells in the group")
    for i in pl.insts.values():
        if i.master not in our_masters:
            continue
        for bias in template.BIAS_PINS:
            net = i.pins.get(bias)
            if net is None or pl.ports.get(bias) != net:
                problems.append(f"{i.name}/{bias} is on net {net}, not the {bias} port")
    problems += _bias_line_problems(pl, insts, our_masters)
    return problems


def _bias_line_problems(pl: Placement, insts: list[Inst], our_masters: set[str]) -> list[str]:
    problems = []
    n_ours = sum(i.master in our_masters for i in insts)
    if any(i.master not in our_masters for i in insts[:n_ours]):
        problems.append("a kit cell breaks the run of our cells (the bias line would break)")
    first = insts[0]
    height = first.box[3] - first.box[1]
    for bias, y in (("VBN", template.VBN_Y), ("VBP", template.VBP_Y)):
        net = pl.ports.get(bias)
        if net not in pl.special:
            problems.append(f"{bias} is not a special net: the router would try to join the line")
        y = template.um(y) * pl.dbu // 1000
        yc = first.box[1] + (height - y if first.orient == "MX" else y)
        half = template.um(template.BIAS_WIDTH / 2) * pl.dbu // 1000
        want = (first.box[0], yc - half, yc + half)
        if not any(layer == "Metal2" and (b[2], b[1], b[3]) == want
                   for layer, b in pl.port_boxes.get(bias, [])):
            problems.append(f"{bias} port has no Metal2 pin meeting {first.name}'s {bias} track")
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
