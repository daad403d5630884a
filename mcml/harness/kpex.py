"""Parasitic extraction with klayout-pex (PyPI klayout-pex, `kpex`), the second extractor:
its 2.5D engine with R and C and its own IHP SG13G2 tech data. Magic (mcml.harness.pex)
gates; this one is compared with it (mcml.reports.pex, `make pex-check`).

kpex runs its own KLayout LVS for connectivity; its "netlists don't match" message means
it keeps fingers as separate devices (no schematic given), not that the netlist is bad."""
from __future__ import annotations

import shutil
import sys
import time
from pathlib import Path

from .common import BUILD, run
from .pex import PexError, PexResult, checked_input, parse_netlist

THREADS = 3     # the machine is shared: kpex's default is 32 threads


def kpex_exe() -> str:
    """kpex from the project's own venv (it needs Python >= 3.12), else from PATH."""
    beside = Path(sys.executable).with_name("kpex")
    found = str(beside) if beside.is_file() else shutil.which("kpex")
    if not found:
        raise PexError("kpex (PyPI klayout-pex) is not installed: run `make setup`")
    return found


def extract(gds: Path, topcell: str, run_dir: Path | None = None) -> PexResult:
    """kpex --2.5D --mode RC into run_dir/<cell>_kpex.spice (subckt <cell>)."""
    gds, expected = checked_input(gds, topcell)
    run_dir = Path(run_dir or BUILD / "kpex" / topcell).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    netlist = run_dir / f"{topcell}_kpex.spice"
    log = run_dir / "kpex.log"
    cmd = [kpex_exe(), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", topcell,
           "--2.5D", "--mode", "RC", "--threads", str(THREADS), "--out-dir", str(run_dir / "out"),
           "--out-netlist", str(netlist)]
    t0 = time.monotonic()
    status = run(cmd, run_dir, log, tool="kpex")
    seconds = time.monotonic() - t0
    tail = log.read_text(errors="replace")[-2000:] if log.exists() else ""
    if status != 0 or not netlist.is_file() or netlist.stat().st_size == 0:
        raise PexError(f"kpex wrote no netlist for {topcell} (status {status}); log tail:\n{tail}")
    parsed = parse_netlist(netlist.read_text(errors="replace"), topcell)
    if parsed is None:
        raise PexError(f"kpex's netlist {netlist} has no .subckt {topcell}")
    missing = sorted(expected - set(parsed.ports))
    if missing:
        raise PexError(f"pins {missing} of {topcell} are not ports of kpex's subckt "
                       f"(ports: {parsed.ports})")
    return PexResult(topcell, netlist, parsed.ports, parsed.devices, parsed.resistors,
                     parsed.capacitors, seconds, log)
