"""Shared helpers for the tool runners: build folders and subprocess calls."""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
from pathlib import Path

from .. import limits

BUILD = Path(os.environ.get("MCML_BUILD", Path(__file__).resolve().parents[2] / "build"))


class ToolError(RuntimeError):
    """A tool did not run to the end (as opposed to a design that fails a check)."""


class ToolTimeout(ToolError):
    """A tool ran past its limit in mcml/limits.py; its processes were ended."""


def end_group(proc: subprocess.Popen) -> None:
    """Kill the process group `proc` leads (the kit's scripts start KLayout as a child,
    which a kill of the script alone would leave running)."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()


def run_bounded(cmd: list[str], tool: str, **popen) -> tuple[int, str]:
    """Run cmd in a process group of its own under the time limit of `tool`; on timeout
    the whole group is ended and ToolTimeout raised. Returns (status, output or "")."""
    limit = limits.tool_seconds(tool)
    proc = subprocess.Popen(cmd, start_new_session=True, **popen)
    try:
        out, _ = proc.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        end_group(proc)
        raise ToolTimeout(f"{tool} timed out after {limit} s (limit in mcml/limits.py); "
                          f"its processes were ended") from None
    except BaseException:
        end_group(proc)
        raise
    return proc.returncode, out or ""


def run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None,
        tool: str = "other") -> int:
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, **(env or {}))
    with open(log, "w") as out:
        status, _ = run_bounded(cmd, tool, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                env=full_env)
    return status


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
         f"--run_dir={run_dir.resolve()}"], run_dir, run_dir / "run.log", tool=tool)
    reports = sorted(run_dir.glob(report_glob))
    if not reports:
        tail = (run_dir / "run.log").read_text(errors="replace")[-2000:]
        raise ToolError(f"{tool.upper()} of {topcell} wrote no {report_glob}:\n{tail}")
    return reports[0]
