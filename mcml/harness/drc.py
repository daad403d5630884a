"""DRC with the kit's run_drc.py (full deck incl. extra rules, no density)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .common import BUILD, run_kit_script


@dataclass
class DrcResult:
    cell: str
    counts: dict[str, int] = field(default_factory=dict)   # rule -> markers
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return not self.counts

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    def summary(self) -> str:
        if self.clean:
            return "clean"
        return ", ".join(f"{k}: {v}" for k, v in sorted(self.counts.items()))


def count_markers(lyrdb: Path) -> dict[str, int]:
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    counts: dict[str, int] = {}
    for cat in db.each_category():
        n = cat.num_items()
        if n:
            counts[cat.name()] = counts.get(cat.name(), 0) + n
    return counts


def run_drc(gds: Path, topcell: str, run_dir: Path | None = None) -> DrcResult:
    run_dir = Path(run_dir or BUILD / "drc" / topcell)
    # run_drc.py exits 1 on violations too, so its status is not the verdict: the report is.
    report = run_kit_script("drc", [f"--path={Path(gds).resolve()}", "--no_density"],
                            run_dir, "*.lyrdb", topcell)
    reports = sorted(report.parent.glob("*.lyrdb"))
    counts: dict[str, int] = {}
    for rep in reports:
        for k, v in count_markers(rep).items():
            counts[k] = counts.get(k, 0) + v
    return DrcResult(topcell, counts, reports[0])
