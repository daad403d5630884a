"""The IHP SG13G2 kit: paths from $PDK_ROOT, layer table from the kit's .lyp,
rule values from the kit's sg13g2_tech.json (techParams, by rule-manual name)."""
from __future__ import annotations

import functools
import json
import os
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """A tool or a kit file the project needs is missing."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT_NAME
    if not kit.is_dir():
        raise KitError(f"$PDK_ROOT ({root}) has no {KIT_NAME} folder")
    return kit


def kit_path(*parts: str) -> Path:
    return pdk_root().joinpath(*parts)


def klayout_tech() -> Path:
    return kit_path("libs.tech", "klayout", "tech")


def stdcell(*parts: str) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


def kit_python() -> str:
    """The interpreter the kit's run_drc.py / run_lvs.py need (klayout, docopt, pandas)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise KitError("no Python for the kit's scripts: set PYTHON_EXE")
    return exe


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"required tool '{name}' is not on PATH")
    return path


@functools.lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0), read from the kit's sg13g2.lyp."""
    lyp = klayout_tech() / "sg13g2.lyp"
    table: dict[str, tuple[int, int]] = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(layer), int(datatype))
    return table


def layer(name: str) -> tuple[int, int]:
    """Kit layer by name: 'Metal1' means drawing, 'Metal1.pin' a purpose."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KitError(f"layer {name!r} is not in the kit's layer table") from None


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    path = kit_path("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    return json.loads(path.read_text())["techParams"]


def rule(name: str) -> float:
    """A design-rule value in um by its rule-manual name, e.g. rule('Cnt_a')."""
    value = rules().get(name)
    if value is None:
        raise KitError(f"rule {name!r} has no value in the kit's techParams")
    return float(value)


TOOLS = ("klayout", "magic", "ngspice", "netgen", "yosys", "iverilog", "sta", "openroad")


def check_tools(names=TOOLS) -> None:
    """Raise KitError naming the first thing the project needs and does not find."""
    pdk_root()
    for name in names:
        require_tool(name)
    # The kit's run_drc.py / run_lvs.py import these under $PYTHON_EXE.
    import subprocess
    probe = subprocess.run([kit_python(), "-c", "import klayout.db, docopt, yaml"],
                           capture_output=True, text=True)
    if probe.returncode != 0:
        missing = probe.stderr.strip().splitlines()[-1] if probe.stderr.strip() else "?"
        raise KitError(f"{kit_python()} cannot run the kit's scripts ({missing}); "
                       f"set PYTHON_EXE to a Python with klayout, docopt and pyyaml")
