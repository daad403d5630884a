"""`make views`: LEF (Magic) and Liberty (ngspice on the extracted netlist) for every cell
of the registry, written to views/<cell>/. Deterministic: the same sources give the same
bytes (see liberty.ROUND); a test regenerates and compares with the committed files."""
from __future__ import annotations

import shutil
import sys
import time
from pathlib import Path

from ..cells import CELLS, CellEntry, build_cell
from ..harness import spice
from ..harness.common import BUILD
from ..harness.lef import write_lefs
from ..harness.pex import extract
from . import liberty

VIEWS = Path(__file__).resolve().parents[2] / "views"
CORNER_ORDER = ("typical", "slow", "fast")


def signal_pins(e: CellEntry) -> dict[str, tuple[str, str]]:
    if e.is_filler:
        return {}
    pins = e.cell.datasheet["pins"]
    return {**{p: ("input", "signal") for p in pins["inputs"]},
            **{p: ("output", "signal") for p in pins["outputs"]}}


def draw(entries: list[CellEntry], work: Path) -> tuple[dict[str, Path], dict[str, Path]]:
    """Each entry's GDS and LEF under work/ (what generate() writes before it characterises)."""
    gds = {e.name: build_cell(e, work / "gds") for e in entries}
    return gds, write_lefs(gds, work / "lef", {e.name: signal_pins(e) for e in entries})


def generate(entries: list[CellEntry] | None = None, out_dir: Path | None = None,
             corners=CORNER_ORDER, work: Path | None = None, log=sys.stderr) -> dict[str, list[Path]]:
    """Write <out_dir>/<cell>/<cell>.lef and <cell>__<corner>.lib for each entry."""
    entries = list(entries or CELLS)
    out_dir = Path(out_dir or VIEWS).resolve()
    work = Path(work or BUILD / "views").resolve()
    t0 = time.monotonic()
    gds, lefs = draw(entries, work)
    pex = {e.name: extract(gds[e.name], e.name, work / "pex" / e.name) for e in entries}
    print(f"views: {len(entries)} cells built, extracted, LEF in {time.monotonic() - t0:.1f}s",
          file=log)

    t1 = time.monotonic()
    jobs, spans = [], {}
    for e in entries:
        if e.is_filler:
            continue
        ds = e.cell.datasheet
        for corner in corners:
            j = liberty.lab_jobs(ds, pex[e.name], corner, work / "spice" / e.name)
            spans[(e.name, corner)] = (len(jobs), len(jobs) + len(j))
            jobs += j
    results = spice.run_many(jobs, progress=False, tool="characterisation")
    print(f"views: characterisation ({len(jobs)} ngspice decks) in "
          f"{time.monotonic() - t1:.1f}s", file=log)

    written: dict[str, list[Path]] = {}
    for e in entries:
        folder = out_dir / e.name
        folder.mkdir(parents=True, exist_ok=True)
        lef = folder / f"{e.name}.lef"
        shutil.copyfile(lefs[e.name], lef)
        written[e.name] = [lef]
        for corner in corners:
            if e.is_filler:
                char = liberty.filler_char(e.name, gds[e.name], pex[e.name])
            else:
                a, b = spans[(e.name, corner)]
                char = liberty.lab_char(e.cell.datasheet, gds[e.name], corner,
                                        results[a:b])
            name = liberty.lib_name(e.name, corner)
            path = folder / f"{name}.lib"
            path.write_text(liberty.write_liberty([char], corner, name))
            written[e.name].append(path)
    print(f"views: done in {time.monotonic() - t0:.1f}s", file=log)
    return written
