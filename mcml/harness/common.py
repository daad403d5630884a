"""Shared helpers for the tool runners: build folders and subprocess calls."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

BUILD = Path(os.environ.get("MCML_BUILD", Path(__file__).resolve().parents[2] / "build"))


class ToolError(RuntimeError):
    """A tool did not run to the end (as opposed to a design that fails a check)."""


def run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None, timeout: int = 1800) -> int:
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, **(env or {}))
    with open(log, "w") as out:
        proc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                              env=full_env, timeout=timeout)
    return proc.returncode


def run_kit_script(tool: str, args: list[str], run_dir: Path, report_glob: str,
                   topcell: str) -> Path:
    """Run the kit's run_<tool>.py in a fresh run_dir and return the report it wrote.

    The kit's scripts do not give a usable verdict in their exit status, so the caller
    reads the report; a missing report means the tool itself broke."""
    from .. import kit
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    script = kit.klayout_tech() / tool / f"run_{tool}.py"
    run([kit.kit_python(), str(script), *args, f"--topcell={topcell}",
         f"--run_dir={run_dir.resolve()}"], run_dir, run_dir / "run.log")
    reports = sorted(run_dir.glob(report_glob))
    if not reports:
        tail = (run_dir / "run.log").read_text(errors="replace")[-2000:]
        raise ToolError(f"{tool.upper()} of {topcell} wrote no {report_glob}:\n{tail}")
    return reports[0]
