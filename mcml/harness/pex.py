"""Parasitic extraction with Magic and the kit's magicrc: devices, C, coupling C, and R.

Magic can exit 0 after failing (a missing cell is created empty, a bad GDS is skipped),
so the result is judged from the files it wrote, never from its exit status."""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from .common import BUILD, ToolError, run

# Magic leaves each resistor body as a node with only capacitors on it; without a shunt
# to ground ngspice reports a singular matrix (TOOLCHAIN.md).
RSHUNT_OPTION = ".option rshunt=1e12"


class PexError(ToolError):
    """Extraction did not produce a usable netlist (bad input or a Magic failure)."""


@dataclass
class PexResult:
    cell: str
    netlist: Path
    ports: list[str]
    devices: int
    resistors: int = 0            # parasitic R elements
    capacitors: int = 0           # parasitic C elements
    seconds: float = 0.0
    log: Path | None = None

    def bench_lines(self) -> str:
        """What a testbench needs to use this netlist: the include and the R shunt."""
        return f".include {self.netlist.resolve()}\n{RSHUNT_OPTION}\n"


@dataclass
class _Parsed:
    ports: list[str] = field(default_factory=list)
    devices: int = 0
    resistors: int = 0
    capacitors: int = 0


def _magicrc() -> Path:
    return kit.kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")


def _script(gds: Path, topcell: str, out_name: str, resistance: bool) -> str:
    lines = [
        f"gds read {gds}",
        # Extract a flat copy under the top cell's own name: hierarchical ext2spice gave
        # repeated child instances wrong (zero or merged) junction areas. Child labels are
        # dropped so that only the top cell's pins become ports.
        f"cellname rename {topcell} {topcell}__hier",
        f"load {topcell}__hier",
        f"flatten -nolabels -dotoplabels {topcell}",
        f"load {topcell}",
        "select top cell",
        "extract path ext",
        "extract do capacitance",
        "extract do coupling",
    ]
    if resistance:
        lines.append("extract do resistance")
    lines.append("extract all")
    if resistance:
        # extresist reads the .sim/.nodes files that ext2sim writes
        lines += ["ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all"]
    lines += [
        "ext2spice lvs",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice rthresh 0",
    ]
    if resistance:
        lines.append("ext2spice extresist on")
    lines += [f"ext2spice -p ext -o {out_name}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def _gds_top_cells(gds: Path) -> list[str]:
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise PexError(f"cannot read GDS {gds}: {err}") from None
    return [layout.cell(i).name for i in layout.each_top_cell()], layout


def _expected_ports(layout: db.Layout, topcell: str) -> set[str]:
    """Names of the top cell's own text labels lying on a .pin shape of the same metal.
    Labels inside child cells name the child's pins, not the top cell's ports."""
    top = layout.cell(topcell)
    names = set()
    for lname, (ln, dt) in kit.layers().items():
        if not lname.endswith(".pin"):
            continue
        base = lname[:-4]
        text_ld = kit.layers().get(f"{base}.text")
        pin_idx = layout.find_layer(ln, dt)
        if pin_idx is None:
            continue
        pins = db.Region(top.begin_shapes_rec(pin_idx))
        if pins.is_empty():
            continue
        for ld in filter(None, (text_ld, (ln, dt))):
            idx = layout.find_layer(*ld)
            if idx is None:
                continue
            for shape in top.shapes(idx).each():
                if shape.is_text():
                    pos = db.Point() + shape.text.trans.disp
                    probe = db.Region(db.Box(pos - db.Vector(1, 1), pos + db.Vector(1, 1)))
                    if pins.interacting(probe).count():
                        names.add(shape.text.string)
    return names


def parse_netlist(text: str, topcell: str) -> _Parsed | None:
    """Ports and element counts of .subckt topcell, or None when it is absent."""
    # Join SPICE continuation lines first.
    joined = re.sub(r"\n\+", " ", text)
    parsed = None
    inside = False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == topcell:
            parsed, inside = _Parsed(ports=words[2:]), True
        elif key == ".ends":
            inside = False
        elif inside and parsed is not None:
            if key[0] == "x" or key[0] == "m":
                parsed.devices += 1
            elif key[0] == "r":
                parsed.resistors += 1
            elif key[0] == "c":
                parsed.capacitors += 1
    return parsed


def extract(gds: Path, topcell: str, run_dir: Path | None = None,
            resistance: bool = True) -> PexResult:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"GDS file not found: {gds}")
    tops, layout = _gds_top_cells(gds)
    if layout.cell(topcell) is None:
        raise PexError(f"cell {topcell!r} is not in {gds.name} (top cells: {', '.join(tops)})")
    expected = _expected_ports(layout, topcell)

    run_dir = Path(run_dir or BUILD / "pex" / topcell).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out_name = f"{topcell}_pex.spice"
    script = run_dir / "extract.tcl"
    script.write_text(_script(gds, topcell, out_name, resistance))
    log = run_dir / "magic.log"
    cmd = [kit.require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(_magicrc()),
           script.name]
    t0 = time.monotonic()
    run(cmd, run_dir, log, env={"PDK": kit.KIT_NAME}, tool="extraction")
    seconds = time.monotonic() - t0

    netlist = run_dir / out_name
    tail = log.read_text(errors="replace")[-2000:] if log.exists() else ""
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise PexError(f"Magic wrote no netlist for {topcell}; log tail:\n{tail}")
    parsed = parse_netlist(netlist.read_text(errors="replace"), topcell)
    if parsed is None:
        raise PexError(f"Magic's netlist {netlist} has no .subckt {topcell}; log tail:\n{tail}")
    missing = sorted(expected - set(parsed.ports))
    if missing:
        raise PexError(f"pins {missing} of {topcell} are not ports of the extracted subckt "
                       f"(ports: {parsed.ports}); is the label on its pin shape?")
    return PexResult(topcell, netlist, parsed.ports, parsed.devices, parsed.resistors,
                     parsed.capacitors, seconds, log)


def instance_line(pex: PexResult, inst_name: str, net_map: dict[str, str]) -> str:
    """`X<inst> <nets in port order> <cell>`, the bench's nets given by port name."""
    missing = [p for p in pex.ports if p not in net_map]
    extra = [p for p in net_map if p not in pex.ports]
    if missing or extra:
        raise KeyError(f"net map for {pex.cell} does not fit its ports {pex.ports}: "
                       f"missing {missing}, unknown {extra}")
    name = inst_name if inst_name[:1].upper() == "X" else f"X{inst_name}"
    return f"{name} {' '.join(net_map[p] for p in pex.ports)} {pex.cell}"
