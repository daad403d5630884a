import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

# Each xdist worker builds into its own folder (set before mcml is imported, which reads
# MCML_BUILD once): workers writing the same GDS or cache file at once would race.
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
os.environ["MCML_BUILD"] = str(ROOT / "build" / "tests" / "workers" / WORKER)
BUILD_TESTS = Path(os.environ["MCML_BUILD"]) / "tests"
# What workers of one run deliberately share (the block flow, under a lock).
SHARED_TESTS = ROOT / "build" / "tests" / "shared"


def tiered(params, fast=lambda *p: True):
    """Parameters of a per-cell test, each marked for its tier: the fast tier (`make test`,
    what CI runs) takes drive 1 of every family (a name ending in _1) where `fast` also
    accepts the parameters; the rest are `slow` and run in `make test-full`.
    A parameter is a cell name or a tuple that starts with one."""
    out = []
    for p in params:
        args = p if isinstance(p, tuple) else (p,)
        quick = args[0].endswith("_1") and fast(*args)
        out.append(pytest.param(*args, marks=() if quick else pytest.mark.slow))
    return out


def buffer_or_filler(name: str, *rest) -> bool:
    """For the simulation-heavy per-cell checks (Liberty regenerated, an arc re-simulated,
    the two extractors compared): the fast tier takes the drive-1 buffers and fillers,
    the gates run in make test-full."""
    return "_buf_" in name or "_fill_" in name
