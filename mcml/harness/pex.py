"""Parasitic extraction with Magic and the kit's magicrc: devices, C, coupling C, and R.

Magic can exit 0 after failing (a missing cell is created empty, a bad GDS is skipped),
so the result is judged from the files it wrote, never from its exit status.

R+C is two Magic runs. Magic 8.3's extresist moves every coupling capacitor of a net it
splits to the substrate, spread over the net's new nodes, and ext2spice still writes the
coupling capacitor too: coupling is counted twice (open Magic issue 550). So the R+C
netlist keeps extresist's devices and wire resistors, and its capacitors are rebuilt from
the C-only run: each C-only capacitor is spread over the R network's nodes of its two
nets in proportion to the capacitance extresist put on each node (where along the wire it
sits). Per net, the total C is then the C-only total, coupling stays coupling."""
from __future__ import annotations

import re
import shutil
from collections import defaultdict
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from .common import BUILD, ToolError, run
from .netlist import _logical_lines

# Magic leaves each resistor body as a node with only capacitors on it; without a shunt
# to ground ngspice reports a singular matrix (TOOLCHAIN.md).
RSHUNT_OPTION = ".option rshunt=1e12"
TOTAL_C_REL = 0.02     # R+C total C per net against the C-only run (issue 14)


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


def _run_magic(gds: Path, topcell: str, run_dir: Path, resistance: bool) -> tuple[Path, Path]:
    """One Magic run in a fresh run_dir; (netlist, log)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out_name = f"{topcell}_pex.spice"
    script = run_dir / "extract.tcl"
    script.write_text(_script(gds, topcell, out_name, resistance))
    log = run_dir / "magic.log"
    cmd = [kit.require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(_magicrc()),
           script.name]
    run(cmd, run_dir, log, env={"PDK": kit.KIT_NAME}, tool="extraction")
    netlist = run_dir / out_name
    tail = log.read_text(errors="replace")[-2000:] if log.exists() else ""
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise PexError(f"Magic wrote no netlist for {topcell}; log tail:\n{tail}")
    if parse_netlist(netlist.read_text(errors="replace"), topcell) is None:
        raise PexError(f"Magic's netlist {netlist} has no .subckt {topcell}; log tail:\n{tail}")
    return netlist, log


def checked_input(gds: Path, topcell: str) -> tuple[Path, set[str]]:
    """(the GDS's absolute path, the ports the netlist must have), or PexError with the
    reason: no such file, or no such cell in it."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"GDS file not found: {gds}")
    tops, layout = _gds_top_cells(gds)
    if layout.cell(topcell) is None:
        raise PexError(f"cell {topcell!r} is not in {gds.name} (top cells: {', '.join(tops)})")
    return gds, _expected_ports(layout, topcell)


def extract(gds: Path, topcell: str, run_dir: Path | None = None,
            resistance: bool = True) -> PexResult:
    """C-only (resistance=False) or R+C extraction of topcell into run_dir/<cell>_pex.spice.
    R+C also leaves Magic's own extresist netlist in run_dir/rc/ and the C-only one in
    run_dir/c/ (the module docstring says why both are needed)."""
    gds, expected = checked_input(gds, topcell)

    run_dir = Path(run_dir or BUILD / "pex" / topcell).resolve()
    t0 = time.monotonic()
    if resistance:
        if run_dir.exists():
            shutil.rmtree(run_dir)
        c_only, _ = _run_magic(gds, topcell, run_dir / "c", resistance=False)
        raw, log = _run_magic(gds, topcell, run_dir / "rc", resistance=True)
        netlist = run_dir / f"{topcell}_pex.spice"
        netlist.write_text(rebuild_capacitors(raw.read_text(), c_only.read_text(), topcell))
        # every run checks itself: per net, the R+C total is the C-only total
        bad = compare_totals(netlist.read_text(), c_only.read_text(), topcell, TOTAL_C_REL)
        if bad:
            raise PexError(f"R+C netlist of {topcell} does not keep the C-only totals: "
                           + "; ".join(bad))
    else:
        netlist, log = _run_magic(gds, topcell, run_dir, resistance=False)
    seconds = time.monotonic() - t0
    parsed = parse_netlist(netlist.read_text(errors="replace"), topcell)
    missing = sorted(expected - set(parsed.ports))
    if missing:
        raise PexError(f"pins {missing} of {topcell} are not ports of the extracted subckt "
                       f"(ports: {parsed.ports}); is the label on its pin shape?")
    return PexResult(topcell, netlist, parsed.ports, parsed.devices, parsed.resistors,
                     parsed.capacitors, seconds, log)


# --- capacitance per net ----------------------------------------------------------------

_UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(word: str) -> float:
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", word)
    if not m:
        raise ValueError(f"not a SPICE value: {word!r}")
    return float(m.group(1)) * _UNITS.get(m.group(2)[:1].lower(), 1.0)


def _subckt_lines(text: str, cell: str) -> tuple[list[str], list[str], list[str]]:
    """(lines before the body incl. .subckt, body lines, lines from .ends on) of cell."""
    lines = _logical_lines(text)
    head, body, tail, state = [], [], [], 0
    for line in lines:
        w = line.split()
        if state == 0:
            head.append(line)
            if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
                state = 1
        elif state == 1 and w and w[0].lower().startswith(".ends"):
            tail.append(line)
            state = 2
        elif state == 1:
            body.append(line)
        else:
            tail.append(line)
    if state == 0:
        raise PexError(f"no .subckt {cell} in the netlist")
    return head, body, tail


def _capacitors(body: list[str]) -> list[tuple[str, str, float]]:
    return [(w[1], w[2], _value(w[3])) for w in (l.split() for l in body)
            if w and w[0][0].upper() == "C"]


def node_nets(text: str, cell: str) -> dict[str, str]:
    """Node -> net of cell's netlist: nodes joined by parasitic resistors (R elements;
    devices are X lines) are one net, named by its member without a dot (a port or net
    name), else by the part before the first dot (Magic's extresist writes NET.t<k> and
    NET.n<k>, klayout-pex NET.$<k>.<layer> and NET.P<k>.<layer>)."""
    _, body, _ = _subckt_lines(text, cell)
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for line in body:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        for node in w[1:3] if w[0][0].upper() in "RC" else []:
            find(node)
        if w[0][0].upper() == "R":
            parent[find(w[1])] = find(w[2])
    groups: dict[str, list[str]] = defaultdict(list)
    for node in parent:
        groups[find(node)].append(node)
    out = {}
    for members in groups.values():
        plain = sorted(m for m in members if "." not in m)
        name = plain[0] if plain else sorted(members)[0].split(".")[0]
        for m in members:
            out[m] = name
    return out


def net_totals(text: str, cell: str) -> dict[str, float]:
    """Total capacitance (F) on each net of cell: every capacitor with one end on the net,
    coupling counted on both nets, capacitors within one net not at all. Net names lose
    Magic's trailing `#` (extresist drops it from the nodes it makes)."""
    _, body, _ = _subckt_lines(text, cell)
    nets = node_nets(text, cell)
    totals: dict[str, float] = defaultdict(float)
    for a, b, c in _capacitors(body):
        na, nb = nets.get(a, a).rstrip("#"), nets.get(b, b).rstrip("#")
        if na != nb:
            totals[na] += c
            totals[nb] += c
    return dict(totals)


def compare_totals(rc_text: str, c_text: str, cell: str, rel: float) -> list[str]:
    """Nets whose total C in the R+C netlist differs from the C-only one by more than rel
    (of the C-only total), with both values; [] when every net agrees."""
    rc, c = net_totals(rc_text, cell), net_totals(c_text, cell)
    return [f"{net}: {rc.get(net, 0.0) * 1e15:.4f} fF with R against "
            f"{c.get(net, 0.0) * 1e15:.4f} fF C-only"
            for net in sorted(set(rc) | set(c))
            if abs(rc.get(net, 0.0) - c.get(net, 0.0)) > rel * max(c.get(net, 0.0), 1e-18)]


def rebuild_capacitors(rc_text: str, c_text: str, cell: str) -> str:
    """extresist's netlist with its capacitors replaced by the C-only run's, each spread
    over the R network's nodes of its two nets by the capacitance extresist gave each
    node (to other nets). Total per net = C-only total; coupling stays coupling."""
    head, body, tail = _subckt_lines(rc_text, cell)
    _, c_body, _ = _subckt_lines(c_text, cell)
    nets = node_nets(rc_text, cell)
    weight: dict[str, float] = defaultdict(float)
    for a, b, c in _capacitors(body):
        if nets.get(a, a) != nets.get(b, b):
            weight[a] += c
            weight[b] += c
    members: dict[str, list[str]] = defaultdict(list)
    for node, net in nets.items():
        members[net].append(node)

    def spread(net: str) -> list[tuple[str, float]]:
        name = net if net in members else net.rstrip("#")
        nodes = members.get(name, [])
        w = {n: weight[n] for n in nodes if weight[n] > 0}
        total = sum(w.values())
        if not total:   # no R network or no C on it: the net's own node
            return [(name if nodes else net, 1.0)]
        return [(n, v / total) for n, v in sorted(w.items())]

    caps: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, c in _capacitors(c_body):
        for na, fa in spread(a):
            for nb, fb in spread(b):
                caps[(na, nb)] += c * fa * fb
    kept = [l for l in body if not (l.split() and l.split()[0][0].upper() == "C")]
    new = [f"C{i} {a} {b} {c * 1e15:.6g}f" for i, ((a, b), c) in enumerate(caps.items())]
    note = ["* capacitors: Magic's C-only run spread over extresist's nodes (mcml.harness.pex)"]
    return "\n".join(head + kept + note + new + tail) + "\n"


def instance_line(pex: PexResult, inst_name: str, net_map: dict[str, str]) -> str:
    """`X<inst> <nets in port order> <cell>`, the bench's nets given by port name."""
    missing = [p for p in pex.ports if p not in net_map]
    extra = [p for p in net_map if p not in pex.ports]
    if missing or extra:
        raise KeyError(f"net map for {pex.cell} does not fit its ports {pex.ports}: "
                       f"missing {missing}, unknown {extra}")
    name = inst_name if inst_name[:1].upper() == "X" else f"X{inst_name}"
    return f"{name} {' '.join(net_map[p] for p in pex.ports)} {pex.cell}"
