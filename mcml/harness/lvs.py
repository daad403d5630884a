"""LVS with the kit's run_lvs.py against a hand-written CDL.

run_lvs.py exits 0 even on a mismatch, so the verdict is read from the .lvsdb
cross-reference, never from the exit status."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .common import BUILD, run_kit_script


@dataclass
class LvsResult:
    cell: str
    match: bool
    unmatched_nets: list[str] = field(default_factory=list)
    unmatched_devices: list[str] = field(default_factory=list)
    unmatched_pins: list[str] = field(default_factory=list)
    circuits: list[str] = field(default_factory=list)   # circuit pairs that differ
    report: Path | None = None

    def summary(self) -> str:
        if self.match:
            return "match"
        parts = []
        for title, items in (("nets", self.unmatched_nets), ("devices", self.unmatched_devices),
                             ("pins", self.unmatched_pins), ("circuits", self.circuits)):
            if items:
                parts.append(f"{title}: {', '.join(items[:8])}" + (" ..." if len(items) > 8 else ""))
        return "; ".join(parts) or "mismatch"


def _name(obj) -> str:
    if obj is None:
        return "-"
    for attr in ("expanded_name", "name"):
        if hasattr(obj, attr):
            value = getattr(obj, attr)()
            if value:
                return str(value)
    return str(obj)


def read_lvsdb(path: Path, cell: str) -> LvsResult:
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    ok_status = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    result = LvsResult(cell, True, report=path)
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if cp.status() not in ok_status and (a is None or b is None):
            result.circuits.append(f"{_name(a)}/{_name(b)}")
            continue
        for np in xref.each_net_pair(cp):
            if np.status() not in ok_status:
                result.unmatched_nets.append(f"{_name(np.first())}/{_name(np.second())}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok_status:
                result.unmatched_devices.append(f"{_name(dp.first())}/{_name(dp.second())}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok_status:
                result.unmatched_pins.append(f"{_name(pp.first())}/{_name(pp.second())}")
        if cp.status() not in ok_status and not (result.unmatched_nets or result.unmatched_devices
                                                  or result.unmatched_pins):
            result.circuits.append(f"{_name(a)}/{_name(b)}")
    result.match = not (result.unmatched_nets or result.unmatched_devices
                        or result.unmatched_pins or result.circuits)
    return result


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path | None = None,
            run_mode: str = "flat") -> LvsResult:
    run_dir = Path(run_dir or BUILD / "lvs" / topcell)
    # run_lvs.py exits 0 on a mismatch: the .lvsdb cross-reference is the verdict.
    report = run_kit_script("lvs", [f"--layout={Path(gds).resolve()}",
                                    f"--netlist={Path(cdl).resolve()}", f"--run_mode={run_mode}"],
                            run_dir, "*.lvsdb", topcell)
    result = read_lvsdb(report, topcell)
    # The deck also fails on port mismatches the cross-reference may not show (an unnamed
    # net left where a pin label was): its Outcome line must agree with our reading.
    outcome = re.search(r"Outcome\s*\|\s*([^|]*)", (run_dir / "run.log").read_text(errors="replace"))
    if result.match and outcome and "FAIL" in outcome.group(1):
        result.match = False
        result.circuits.append(f"deck reports {outcome.group(1).strip()}")
    return result
