"""ngspice runner with the kit's models: one deck -> SpiceResult, many decks in parallel.

Measures are read from ngspice's `name = value` lines (meas, print of a scalar).
A meas that fails prints no such line, so it is missing from .measures, never 0."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from .corners import Corner

# ngspice messages that mean the numbers cannot be trusted, whatever the exit status.
FATAL_PATTERNS = (
    "singular matrix",
    "timestep too small",
    "no convergence",
    "gmin stepping failed",
    "source stepping failed",
    "unknown subckt",
    "could not find a valid modelname",
    "unable to find definition of model",
    "fatal error",
    "error: circuit not parsed",
    "error on line",
    "simulation(s) aborted",
    "is not a valid",          # a deck line ngspice ignored: the circuit is not the one written
)

_MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                      r"\s*(?:$|targ=|from=|at=)", re.IGNORECASE)
# ngspice's ways of saying a meas found nothing: "meas tran t1 when ... failed!" and
# "Error: measure  t1  when(WHEN) : out of interval".
_FAILED_MEASURE = re.compile(r"^\s*(?:meas(?:ure)?\s+\w+\s+(\S+)\s.*failed!|"
                             r"Error: measure\s+(\S+)\s)", re.IGNORECASE | re.MULTILINE)
# Lines that look like `name = value` but are not measures (ngspice's own chatter).
_NOT_MEASURES = {"temp", "tnom", "doing", "reference", "binary", "note"}


def model_lines(corner: Corner) -> str:
    """The .lib lines for a corner, with $PDK_ROOT expanded (ngspice does not expand it)."""
    models = kit.kit_path("libs.tech", "ngspice", "models")
    return (f".lib {models / 'cornerMOSlv.lib'} {corner.mos_lib_section}\n"
            f".lib {models / 'cornerRES.lib'} {corner.res_lib_section}\n")


@dataclass
class SpiceResult:
    name: str
    ok: bool
    measures: dict[str, float] = field(default_factory=dict)
    log: str = ""
    reason: str = ""          # why .ok is False
    failed_measures: list[str] = field(default_factory=list)   # meas that found no value
    seconds: float = 0.0
    run_dir: Path | None = None


def parse_measures(log: str) -> dict[str, float]:
    found: dict[str, float] = {}
    for line in log.splitlines():
        m = _MEASURE.match(line)
        if m and m.group(1).lower() not in _NOT_MEASURES:
            found[m.group(1).lower()] = float(m.group(2))
    return found


def parse_failed_measures(log: str) -> list[str]:
    names = []
    for m in _FAILED_MEASURE.finditer(log):
        name = (m.group(1) or m.group(2)).lower()
        if name not in names:
            names.append(name)
    return names


def _fatal_reason(log: str) -> str:
    low = log.lower()
    for pattern in FATAL_PATTERNS:
        idx = low.find(pattern)
        if idx >= 0:
            line_start = low.rfind("\n", 0, idx) + 1
            line_end = low.find("\n", idx)
            return log[line_start:line_end if line_end >= 0 else None].strip()
    return ""


def _place_spiceinit(run_dir: Path) -> None:
    """ngspice reads .spiceinit from its working folder; it loads the OSDI models.
    Copied under a unique name, then renamed: parallel decks share a folder, and a
    plain copy lets one ngspice read a half-written file and miss the models."""
    target = run_dir / ".spiceinit"
    source = kit.kit_path("libs.tech", "ngspice", ".spiceinit")
    tmp = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(source, tmp)
    os.replace(tmp, target)


def run_deck(deck: str, run_dir: Path, name: str, tool: str = "spice") -> SpiceResult:
    """Write deck to run_dir/name.cir and run `ngspice -b` there with the kit's .spiceinit,
    within the limit of `tool` in mcml/limits.py."""
    from .common import ToolTimeout, run_bounded
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _place_spiceinit(run_dir)
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck if deck.endswith("\n") else deck + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        status, log = run_bounded([kit.require_tool("ngspice"), "-b", cir.name], tool,
                                  cwd=run_dir, env=env, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
    except ToolTimeout as err:
        log, status, timeout_reason = "", None, str(err)
    seconds = time.monotonic() - t0
    (run_dir / f"{name}.log").write_text(log)
    reason = _fatal_reason(log)
    if status is None:
        reason = timeout_reason
    elif status != 0 and not reason:
        reason = f"ngspice exited with status {status}"
    measures = parse_measures(log)
    failed = [m for m in parse_failed_measures(log) if m not in measures]
    return SpiceResult(name, not reason, measures, log, reason, failed, seconds, run_dir)


def run_many(jobs, workers: int | None = None, progress: bool = True,
             tool: str = "spice") -> list[SpiceResult]:
    """Run (deck, run_dir, name) jobs over all cores; results come back in job order.
    Threads suffice: each job is its own ngspice process (OMP_NUM_THREADS=1 each)."""
    jobs = list(jobs)
    if not jobs:
        return []
    workers = workers or len(os.sched_getaffinity(0)) or 1
    results: list[SpiceResult | None] = [None] * len(jobs)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = {pool.submit(run_deck, deck, Path(run_dir), name, tool): i
                   for i, (deck, run_dir, name) in enumerate(jobs)}
        for done, fut in enumerate(as_completed(futures), 1):
            i = futures[fut]
            results[i] = fut.result()
            if progress:
                r = results[i]
                state = "ok" if r.ok else f"FAILED ({r.reason})"
                print(f"[spice {done}/{len(jobs)} {time.monotonic() - t0:6.1f}s] {r.name}: "
                      f"{state} in {r.seconds:.2f}s", file=sys.stderr, flush=True)
    return results  # type: ignore[return-value]
