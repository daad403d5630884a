"""CDL helpers. One hand-written CDL per cell uses M/R device lines (what the kit's
KLayout LVS reads); ngspice and netgen want the kit's devices as X subcircuit calls.
The X form is derived here, never written by hand a second time."""
from __future__ import annotations

import re
from pathlib import Path

_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")


def _text(cdl: Path | str) -> str:
    if isinstance(cdl, Path):
        return cdl.read_text()
    if "\n" not in cdl and Path(cdl).is_file():
        return Path(cdl).read_text()
    return cdl


def _logical_lines(text: str) -> list[str]:
    """Join `+` continuation lines; keep comments as they are."""
    out: list[str] = []
    for raw in text.splitlines():
        stripped = raw.lstrip()
        if stripped.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + stripped[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def read_subckt_ports(cdl: Path | str, name: str) -> list[str]:
    """Ports of `.SUBCKT name ...` in order (parameters `k=v` and CDL's `/` are skipped)."""
    for line in _logical_lines(_text(cdl)):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w and w != "/"]
    raise KeyError(f"no .SUBCKT {name} in the CDL")


def _is_param(word: str) -> bool:
    return "=" in word


def _convert(line: str) -> str:
    words = line.split()
    if not words or words[0][0] in "*$.":
        return line
    head = words[0][0].upper()
    nodes_then = [w for w in words[1:] if not _is_param(w)]
    params = [w for w in words[1:] if _is_param(w)]
    # Parameter names lower-case: the kit's subcircuits declare w, l, ng, m, b.
    params = [p.split("=", 1)[0].lower() + "=" + p.split("=", 1)[1] for p in params]
    if head == "M" and len(nodes_then) == 5:
        return " ".join([f"X{words[0]}", *nodes_then, *params])
    # A kit resistor: three pins and a model name, not `R a b 1k`.
    if head == "R" and len(nodes_then) == 4 and not _NUMBER.match(nodes_then[3]):
        return " ".join([f"X{words[0]}", *nodes_then, *params])
    return line


def cdl_to_xdevices(cdl_text: str) -> str:
    """M and model-R device lines become X calls; everything else is kept."""
    return "\n".join(_convert(line) for line in _logical_lines(cdl_text)) + "\n"
