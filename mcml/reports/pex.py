"""`python -m mcml.reports.pex` (`make pex-check`): every registry cell extracted by Magic
(R+C, mcml.harness.pex, the extractor that gates) and by klayout-pex (2.5D R+C,
mcml.harness.kpex); reports/pex.md from the run, never typed.

Per cell and output net: total C from each. Per cell with a datasheet: t_PD, swing and
input C at typical 27 C from each netlist in the same fan-out-of-one bench (mcml.bench).
The two must agree within the bounds of BOUNDS_WHY (tests/test_pex_check.py fails a cell
past them); total C is reported, not bounded."""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

from .. import bench, cells, labs
from ..harness import kpex, pex, spice
from ..harness.common import BUILD
from ..harness.corners import CORNERS

REPORTS = Path(__file__).resolve().parents[2] / "reports"
CORNER, TEMP = "typical", 27
SUBSTRATE = "VSS"   # Magic's substrate node in our cells
TPD_MARGIN = 0.05   # kpex's t_PD: from Magic-with-coupling-halved -5 % to Magic +5 %
SWING_REL = 0.03    # |swing(kpex) - swing(Magic)| / swing(Magic)
BOUNDS_WHY = (
    "Why the two differ, and the bound. On a plain pair of long parallel Metal1 lines "
    "(tests/cases/pex_parallel_lines.py, checked by tests/test_pex_lines.py) both give the "
    "same C to substrate, but klayout-pex 0.6.12 gives half the line-to-line coupling that "
    "the kit's own table states (defaultsidewall for metal1 in ihp-sg13g2-extract.tech, C = "
    "L k / (s + offset)), which Magic 8.3.629 applies in full; kpex's value lies barely above "
    "the bare plate between the two sidewalls from the kit's ITF, which fringing must exceed. "
    "So total C differs wherever coupling matters. Column 'Magic, coupling halved' is "
    "Magic's netlist with every capacitor not to the substrate halved: kpex's t_PD falls "
    "between it and Magic's own, so the coupling factor explains the difference. Bound: "
    f"kpex's t_PD must lie from {100 * TPD_MARGIN:.0f} % below 'Magic, coupling halved' to "
    f"{100 * TPD_MARGIN:.0f} % above Magic, and its swing within {100 * SWING_REL:.0f} % of "
    "Magic's. Magic gates: it applies the kit's table as written, and its netlist is the "
    "larger, safer one.")


@dataclass
class CellCheck:
    cell: str
    nets: dict[str, tuple[float, float]] = field(default_factory=dict)  # net: (Magic, kpex) F
    bench: dict[str, tuple[float, float]] = field(default_factory=dict)  # tpd, swing, cin
    seconds: tuple[float, float] = (0.0, 0.0)

    tpd_half: float = 0.0     # Magic's netlist with its coupling halved

    def disagreements(self) -> list[str]:
        if not self.bench:
            return []
        out = []
        (tm, tk), (sm, sk) = self.bench["tpd"], self.bench["swing"]
        lo, hi = self.tpd_half * (1 - TPD_MARGIN), tm * (1 + TPD_MARGIN)
        if not lo <= tk <= hi:
            out.append(f"{self.cell}: t_PD {tk * 1e12:.1f} ps (kpex) outside "
                       f"{lo * 1e12:.1f} .. {hi * 1e12:.1f} ps (Magic {tm * 1e12:.1f} ps, "
                       f"coupling halved {self.tpd_half * 1e12:.1f} ps)")
        if abs(sk - sm) > SWING_REL * abs(sm):
            out.append(f"{self.cell}: swing {sk:.4f} V (kpex) against {sm:.4f} V (Magic), "
                       f"beyond +-{100 * SWING_REL:.0f} %")
        return out


def _lab_of(entry) -> labs.Lab | None:
    """The cell as the grader sees it (its datasheet), or None for a filler."""
    return None if entry.is_filler else labs.load_lab(entry.name)


def _bench(lab: labs.Lab, netlist: Path, run_dir: Path) -> dict[str, float]:
    from .lab1 import input_caps
    ds = lab.datasheet
    res = spice.run_deck(bench.delay_deck(ds, netlist, CORNERS[CORNER], TEMP), run_dir, "delay")
    missing = [k for k in ("tpd", "swing") if k not in res.measures]
    if not res.ok or missing:
        raise RuntimeError(f"delay bench on {netlist} failed: {res.reason or missing}")
    cin = input_caps(lab, netlist, [(CORNER, TEMP)], run_dir / "cin")[(CORNER, TEMP)]
    return {"tpd": res.measures["tpd"], "swing": res.measures["swing"], "cin": cin}


def halve_coupling(netlist: str) -> str:
    """Every capacitor not to the substrate at half its value (a diagnostic netlist)."""
    out = []
    for line in netlist.splitlines():
        w = line.split()
        if w and w[0][0].upper() == "C" and SUBSTRATE not in w[1:3]:
            line = f"{w[0]} {w[1]} {w[2]} {pex._value(w[3]) * 0.5e15:.6g}f"
        out.append(line)
    return "\n".join(out) + "\n"


def check_cell(entry, run_dir: Path,
               damage: Callable[[str, str], str] | None = None) -> CellCheck:
    """Extract entry's cell with both tools and run the bench on both netlists.
    damage(netlist_text, cell) -> text alters klayout-pex's netlist first (tests only)."""
    gds = cells.build_cell(entry, run_dir / "gds")
    mag = pex.extract(gds, entry.name, run_dir / "magic")
    kp = kpex.extract(gds, entry.name, run_dir / "kpex")
    k_netlist = kp.netlist
    if damage:
        k_netlist = run_dir / "kpex" / f"{entry.name}_damaged.spice"
        k_netlist.write_text(damage(kp.netlist.read_text(), entry.name))
    out = CellCheck(entry.name, seconds=(mag.seconds, kp.seconds))
    lab = _lab_of(entry)
    tm = pex.net_totals(mag.netlist.read_text(), entry.name)
    tk = pex.net_totals(k_netlist.read_text(), entry.name)
    nets = lab.datasheet["pins"]["outputs"] if lab else sorted(set(mag.ports))
    out.nets = {n: (tm.get(n, 0.0), tk.get(n, 0.0)) for n in nets}
    if lab:
        bm = _bench(lab, mag.netlist, run_dir / "bench_magic")
        bk = _bench(lab, k_netlist, run_dir / "bench_kpex")
        out.bench = {k: (bm[k], bk[k]) for k in bm}
        half = run_dir / "magic" / f"{entry.name}_coupling_halved.spice"
        half.write_text(halve_coupling(mag.netlist.read_text()))
        res = spice.run_deck(bench.delay_deck(lab.datasheet, half, CORNERS[CORNER], TEMP),
                             run_dir / "bench_half", "delay")
        if not res.ok or "tpd" not in res.measures:
            raise RuntimeError(f"delay bench on {half} failed: {res.reason}")
        out.tpd_half = res.measures["tpd"]
    return out


def _pct(m: float, k: float) -> str:
    return f"{100 * (k - m) / m:+.1f} %" if m else "-"


def write_report(checks: list[CellCheck], path: Path) -> None:
    L = ["# Parasitic extraction: Magic against klayout-pex", "",
         "Generated by `make pex-check` (`.venv/bin/python -m mcml.reports.pex`); commit the "
         "output, never edit it. Magic 8.3: R+C, extresist's double-counted coupling removed "
         "(mcml/harness/pex.py). klayout-pex 0.6.12: `--2.5D --mode RC` with its bundled "
         f"IHP SG13G2 tech. Bench: fan-out of one (mcml/bench.py), {CORNER} {TEMP} C, "
         "both netlists in the same deck; C_in from the Liberty views' AC bench.", "",
         BOUNDS_WHY, "",
         "## Total capacitance per net (fF)", "",
         "Every capacitor with one end on the net, coupling to other nets included. Output "
         "nets for cells with a datasheet, every pin for the others (fillers).", "",
         "| cell | net | Magic | klayout-pex | difference |", "|---|---|---|---|---|"]
    for c in checks:
        for net, (m, k) in c.nets.items():
            L.append(f"| {c.cell} | {net} | {m * 1e15:.3f} | {k * 1e15:.3f} | {_pct(m, k)} |")
    L += ["", f"## Bench at {CORNER} {TEMP} C", "",
          "| cell | t_PD Magic (ps) | t_PD kpex (ps) | diff | t_PD Magic, coupling halved (ps) "
          "| swing Magic (V) | swing kpex (V) | diff | C_in Magic (fF) | C_in kpex (fF) | diff "
          "| verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in checks:
        if not c.bench:
            continue
        (tm, tk), (sm, sk), (cm, ck) = c.bench["tpd"], c.bench["swing"], c.bench["cin"]
        verdict = "agree" if not c.disagreements() else "DISAGREE"
        L.append(f"| {c.cell} | {tm * 1e12:.1f} | {tk * 1e12:.1f} | {_pct(tm, tk)} | "
                 f"{c.tpd_half * 1e12:.1f} | {sm:.3f} | "
                 f"{sk:.3f} | {_pct(sm, sk)} | {cm * 1e15:.2f} | {ck * 1e15:.2f} | "
                 f"{_pct(cm, ck)} | {verdict} |")
    L += ["", "Extraction wall time (s), Magic (two runs) / klayout-pex: "
          + ", ".join(f"{c.cell} {c.seconds[0]:.1f} / {c.seconds[1]:.1f}" for c in checks), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mcml.reports.pex", description=__doc__)
    parser.add_argument("--out", type=Path, default=REPORTS / "pex.md")
    args = parser.parse_args(argv)
    root = BUILD / "pex-check"
    checks = []
    for entry in cells.CELLS:
        print(f"pex-check: {entry.name}", file=sys.stderr, flush=True)
        checks.append(check_cell(entry, root / entry.name))
    write_report(checks, args.out)
    (root / "checks.json").write_text(json.dumps([asdict(c) for c in checks], indent=1))
    print(args.out.read_text())
    bad = [d for c in checks for d in c.disagreements()]
    for d in bad:
        print(f"pex-check: {d}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
