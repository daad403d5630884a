"""Reports generated from runs (never typed): corners tables, lab comparisons."""
from __future__ import annotations

import json
import sys
from pathlib import Path


def verdict_of(cell: str, verdict_file: Path | None, report: str) -> dict | None:
    """A grade's verdict as plain data: read from an mcml-grade --json file, or graded now.
    None (and one line on stderr) when the file grades another cell."""
    if verdict_file:
        verdict = json.loads(verdict_file.read_text())
    else:
        from ..grader.engine import grade
        v = grade(cell)
        verdict = json.loads(json.dumps(v.__dict__ | {"levels": [l.__dict__ for l in v.levels]},
                                        default=str))
    if verdict["cell"] != cell:
        print(f"{report} report: the verdict grades {verdict['cell']}, not {cell}", file=sys.stderr)
        return None
    return verdict
