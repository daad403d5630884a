"""The replica-bias circuit (mcml/study/replica_bias.py, CIRCUIT_CDL) and damaged copies of
it as CDL text, written by code from the good one: the schematic judges must reject each."""
from __future__ import annotations

from mcml.study.replica_bias import circuit_cdl


def _regate(cdl: str, gates: dict[str, tuple[str, str]]) -> str:
    """Move the gate of each named device from one net to another (checked, so a renamed
    net fails here instead of leaving the copy undamaged)."""
    out, seen = [], set()
    for line in cdl.splitlines():
        w = line.split()
        if w and w[0] in gates:
            old, new = gates[w[0]]
            if w[2] != old:
                raise ValueError(f"{w[0]}'s gate is {w[2]}, not {old}")
            w[2] = new
            line = " ".join(w)
            seen.add(w[0])
        out.append(line)
    if seen != set(gates):
        raise ValueError(f"no device {sorted(set(gates) - seen)} in the circuit")
    return "\n".join(out) + "\n"


def good() -> str:
    return circuit_cdl()


def inputs_swapped() -> str:
    """The OTA's two inputs exchanged (REP on the side that lowers G): positive feedback,
    VBP runs to a rail and the replica's swing leaves the reference."""
    return _regate(circuit_cdl(), {"MA1": ("REP", "VREF"), "MA2": ("VREF", "REP")})


def feedback_cut() -> str:
    """The replica load's gate taken off VBP onto VSS: the loop no longer sees VBP, the
    amplifier runs VBP to a rail and the replica's swing no longer follows it."""
    return _regate(circuit_cdl(), {"MRL": ("VBP", "VSS")})


def no_dominant_pole() -> str:
    """The gate capacitor on G left out: the DC is unchanged, the loop's crossover moves
    up to the follower's pole and the phase margin goes."""
    lines = [l for l in circuit_cdl().splitlines() if not l.startswith("MCG ")]
    if len(lines) == len(circuit_cdl().splitlines()):
        raise ValueError("no MCG in the circuit")
    return "\n".join(lines) + "\n"
