import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

# Each xdist worker builds into its own folder (set before mcml is imported, which reads
# MCML_BUILD once): workers writing the same GDS or cache file at once would race.
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
os.environ["MCML_BUILD"] = str(ROOT / "build" / "tests" / "workers" / WORKER)
BUILD_TESTS = Path(os.environ["MCML_BUILD"]) / "tests"
# What workers of one run deliberately share (the block flow, under a lock).
SHARED_TESTS = ROOT / "build" / "tests" / "shared"
