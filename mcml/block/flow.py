"""Run OpenROAD-flow-scripts on the generated design, with every output under build/block/orfs."""
from __future__ import annotations

import json
import os
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..harness.common import ToolError, run
from .design import BLOCK_DIR, DESIGN, Design

PLATFORM = "ihp-sg13g2"
# Threads ORFS may use: CI runs on 2 cores (override with MCML_BLOCK_CORES).
CORES = int(os.environ.get("MCML_BLOCK_CORES", "2"))


def orfs_flow() -> Path:
    """The ORFS flow folder: $FLOW_HOME, as OpenROAD-flow-scripts' own env.sh sets it."""
    if not os.environ.get("FLOW_HOME"):
        raise kit.KitError("FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)")
    flow = Path(os.environ["FLOW_HOME"])
    if not (flow / "Makefile").is_file():
        raise kit.KitError(f"no OpenROAD-flow-scripts at FLOW_HOME={flow}")
    return flow


@dataclass
class FlowRun:
    work: Path
    seconds: float

    def _dir(self, kind: str) -> Path:
        return self.work / kind / PLATFORM / DESIGN / "base"

    @property
    def results(self) -> Path:
        return self._dir("results")

    @property
    def logs(self) -> Path:
        return self._dir("logs")

    @property
    def reports(self) -> Path:
        return self._dir("reports")

    @property
    def odb(self) -> Path:
        return self.results / "6_final.odb"

    @property
    def gds(self) -> Path:
        return self.results / "6_final.gds"

    def metrics(self) -> dict:
        return json.loads((self.logs / "6_report.json").read_text())


def run_flow(design: Design, work: Path | None = None) -> FlowRun:
    """A clean single `make` (stage targets would rerun synthesis), outputs in `work`."""
    kit.require_tool("openroad")
    work = Path(work or BLOCK_DIR / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()
    rc = run(["make", "-C", str(orfs_flow()), f"DESIGN_CONFIG={design.config.resolve()}",
              f"WORK_HOME={work}"], work, work / "make.log",
             env={"PDK": PLATFORM, "OMP_NUM_THREADS": "1", "NUM_CORES": str(CORES)}, tool="orfs")
    result = FlowRun(work, time.monotonic() - start)
    if rc != 0 or not result.gds.is_file():
        tail = (work / "make.log").read_text(errors="replace")[-3000:]
        raise ToolError(f"ORFS stopped (status {rc}):\n{tail}")
    return result
