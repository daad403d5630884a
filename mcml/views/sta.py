"""OpenSTA reads our Liberty beside the kit's: one small design per corner that
instantiates every one of our cells and a kit cell, fully constrained, then check_setup.
Clean means: no error, no warning, check_setup silent, every arc of ours timed."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from . import liberty

KIT_CELL = ("sg13g2_buf_1", "A", "X")


@dataclass
class StaResult:
    ok: bool
    problems: list[str] = field(default_factory=list)
    log: str = ""


def _cells(lib: Path) -> dict[str, dict[str, str]]:
    """cell -> pin -> direction, read back from one of our Liberty files."""
    cells: dict[str, dict[str, str]] = {}
    cell = pin = None
    for line in Path(lib).read_text().splitlines():
        if m := re.match(r"^  cell \((\S+)\)", line):
            cell = cells.setdefault(m.group(1), {})
        elif cell is not None and (m := re.match(r"^    pin \((\S+)\)", line)):
            pin = m.group(1)
        elif pin and (m := re.match(r'^      direction : "(\w+)"', line)):
            cell[pin] = m.group(1)
    return cells


def design(libs: list[Path]) -> tuple[str, list[str]]:
    """Verilog top with one instance of each cell; returns (verilog, our output ports)."""
    ports, decls, insts, outs = [], [], [], []
    for i, lib in enumerate(sorted(libs)):
        for cell, pins in sorted(_cells(lib).items()):
            conns = []
            for pin, direction in sorted(pins.items()):
                net = f"u{i}_{pin.lower()}"
                ports.append(net)
                decls.append(f"  {direction} {net};")
                if direction == "output":
                    outs.append(net)
                conns.append(f".{pin}({net})")
            insts.append(f"  {cell} u{i} ({', '.join(conns)});")
    name, a, x = KIT_CELL
    ports += ["k_in", "k_out"]
    decls += ["  input k_in;", "  output k_out;"]
    insts.append(f"  {name} k0 (.{a}(k_in), .{x}(k_out));")
    text = f"module top ({', '.join(ports)});\n" + "\n".join(decls + insts) + "\nendmodule\n"
    return text, outs + ["k_out"]


def check(libs: list[Path], corner: str, run_dir: Path) -> StaResult:
    kit.require_tool("sta")
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog, outs = design(libs)
    (run_dir / "top.v").write_text(verilog)
    reads = [f"read_liberty {liberty.kit_liberty(corner)}"] + \
        [f"read_liberty {Path(l).resolve()}" for l in sorted(libs)]
    script = reads + [
        "read_verilog top.v", "link_design top",
        "create_clock -name vclk -period 1",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        f"set_load {liberty.LOADS[1]} [all_outputs]",
        f"set_input_transition {liberty.SLEWS[1]} [all_inputs]",
        "puts CHECK_SETUP_BEGIN", "check_setup -verbose", "puts CHECK_SETUP_END",
    ] + [f"report_checks -to {o} -format end" for o in outs] + ["puts STA_DONE"]
    (run_dir / "check.tcl").write_text("\n".join(script) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-exit", "check.tcl"], cwd=run_dir,
                          capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (run_dir / "sta.log").write_text(log)
    problems = [l.strip() for l in log.splitlines() if re.match(r"\s*(Error|Warning)", l)]
    if "STA_DONE" not in log:
        problems.append(f"sta stopped early (status {proc.returncode})")
    else:
        setup = log.split("CHECK_SETUP_BEGIN", 1)[1].split("CHECK_SETUP_END", 1)[0].strip()
        if setup:
            problems.append(f"check_setup: {setup[:400]}")
        for o in outs:
            if not re.search(rf"^{re.escape(o)} \(output\).*\(MET\)$", log, re.M):
                problems.append(f"no timed path to {o}")
    return StaResult(not problems, problems, log)
