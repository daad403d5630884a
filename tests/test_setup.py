"""`make setup` stops with one line naming a missing tool or a kit that is not there."""
import os
import subprocess
import sys
from pathlib import Path

from mcml import kit


def check_tools(env_changes):
    env = dict(os.environ, **env_changes)
    return subprocess.run([sys.executable, "-m", "mcml.cli", "check-tools"],
                          capture_output=True, text=True, env=env)


def test_tools_present():
    out = check_tools({})
    assert out.returncode == 0, out.stderr
    assert "tools ok" in out.stdout


def test_missing_tool_is_named(tmp_path):
    # A PATH that keeps every tool but magic: symlink the others into a private folder.
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in kit.TOOLS:
        if tool == "magic":
            continue
        for folder in os.environ["PATH"].split(os.pathsep):
            if (Path(folder) / tool).is_file():
                (bindir / tool).symlink_to(Path(folder) / tool)
                break
    out = check_tools({"PATH": str(bindir)})
    assert out.returncode == 2
    assert out.stderr.strip() == "mcml: required tool 'magic' is not on PATH"


def test_kit_missing_is_named(tmp_path):
    out = check_tools({"PDK_ROOT": str(tmp_path)})
    assert out.returncode == 2
    assert out.stderr.strip() == f"mcml: $PDK_ROOT ({tmp_path}) has no ihp-sg13g2 folder"
    assert "Traceback" not in out.stderr
