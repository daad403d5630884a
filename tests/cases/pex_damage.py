"""Damaged extraction netlists for the extractor comparison (tests/test_pex_check.py)."""
from __future__ import annotations

from mcml import labs

EXTRA_C = "2f"      # a few times an output's own wiring C: what a lost shield or a doubled net adds


def loaded_outputs(lab_name: str):
    """damage(netlist, cell): EXTRA_C from each output of the lab's cell to VSS."""
    outputs = labs.load_lab(lab_name).datasheet["pins"]["outputs"]

    def damage(netlist: str, cell: str) -> str:
        extra = [f"Cdamage{i} {net} VSS {EXTRA_C}" for i, net in enumerate(outputs)]
        lines = netlist.splitlines()
        end = next(i for i, l in enumerate(lines) if l.lower().startswith(".ends"))
        return "\n".join(lines[:end] + extra + lines[end:]) + "\n"
    return damage
