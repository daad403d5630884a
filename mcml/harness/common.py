"""Shared helpers for the tool runners: build folders and subprocess calls."""
from __future__ import annotations

import os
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
