"""Poly resistor R(l) measured with ngspice on the kit's models, fitted as R = r*l + R_0.

r (ohm per um of length at the drawn width) and R_0 (both heads and contacts) give the
length for a wanted R_D (000_09eb028cc732efb4.txt, eq. 14). Nothing here is typed from a
datasheet: the numbers come from the kit's cornerRES.lib.

    .venv/bin/python -m mcml.study.sheet     writes labs/lab2/res_fit.yaml
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import yaml

from .. import kit
from ..harness.common import BUILD
from ..harness.corners import CORNERS, TEMPERATURES
from ..harness.spice import model_lines, run_deck

REPO = Path(__file__).resolve().parents[2]
FIT_FILE = REPO / "labs" / "lab2" / "res_fit.yaml"
COMMAND = ".venv/bin/python -m mcml.study.sheet"
KINDS = ("rppd", "rhigh")
LENGTHS = (2.0, 5.0, 10.0, 20.0)     # um: spans the lengths the labs draw
V_TEST = 0.35                        # V across the resistor: the swing the labs use
WIDER = (1.0, 2.0)                   # um: wider strips for low R_D (high I_SS), at typical 27 C


def width(kind: str) -> float:
    """The labs draw every resistor at its minimum width (Rppd.a / Rhi.a)."""
    return kit.rule({"rppd": "Rppd_a", "rhigh": "Rhi_a"}[kind])


def measure(kind: str, corner: str, temp: float, out: Path, w: float | None = None
            ) -> tuple[float, float]:
    """(r ohm/um, R_0 ohm) at one corner and temperature, at width w (default: minimum)."""
    c = CORNERS[corner]
    w = w or width(kind)
    body = [f"* {kind} R(l)", model_lines(c).rstrip(), f".temp {temp}", "vs a 0 0"]
    for i, l in enumerate(LENGTHS):
        body += [f"vm{i} a n{i} 0", f"XR{i} n{i} 0 0 {kind} w={w}u l={l}u b=0 m=1"]
    body += [".control", "op", *(f"let ia{i} = i(vm{i})" for i in range(len(LENGTHS))),
             "print " + " ".join(f"ia{i}" for i in range(len(LENGTHS)))]
    deck = "\n".join(body).replace("vs a 0 0", f"vs a 0 {V_TEST}") + "\n.endc\n.end\n"
    res = run_deck(deck, out, f"{kind}_{corner}_{temp}_w{w:g}")
    if not res.ok:
        raise RuntimeError(f"{kind} {corner} {temp}: {res.reason}")
    r = [V_TEST / abs(res.measures[f"ia{i}"]) for i in range(len(LENGTHS))]
    slope, icpt = np.polyfit(LENGTHS, r, 1)
    return float(slope), float(icpt)


def fit(out: Path | None = None) -> dict:
    out = Path(out or BUILD / "lab2" / "sheet")
    data = {}
    for kind in KINDS:
        data[kind] = {"w": width(kind)}
        for corner in ("typical", "slow", "fast"):
            for temp in TEMPERATURES:
                r, r0 = measure(kind, corner, temp, out)
                data[kind][f"{corner}_{temp}"] = {"r_per_um": float(f"{r:.5g}"),
                                                 "r_heads": float(f"{r0:.4g}"),
                                                 "r_sq": float(f"{r * width(kind):.4g}")}
        # r is not r_sq / w (the kit's model has a width offset): measured per width
        data[kind]["widths"] = {}
        for w in (width(kind), *WIDER):
            r, r0 = measure(kind, "typical", 27, out, w)
            data[kind]["widths"][w] = {"r_per_um": float(f"{r:.5g}"), "r_heads": float(f"{r0:.4g}")}
    return data


def load(path: Path = FIT_FILE) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `{COMMAND}`")
    return yaml.safe_load(path.read_text())["resistors"]


def widths(kind: str, fit_data: dict | None = None) -> list[float]:
    """Widths with a measured R(l) at typical 27 C, narrowest first."""
    return sorted((fit_data or load())[kind].get("widths", {width(kind): None}))


def length_for(kind: str, r_d: float, key: str = "typical_27", fit_data: dict | None = None,
               w: float | None = None) -> float:
    """Drawn length (um, on the kit grid) for R_D: eq. 14 with the heads' R_0 taken off.
    w: a width other than the minimum (typical 27 C only)."""
    data = (fit_data or load())[kind]
    f = data[key] if w is None or abs(w - width(kind)) < 1e-9 else data["widths"][w]
    grid = kit.rule("grid")
    l = (r_d - f["r_heads"]) / f["r_per_um"]
    return round(round(l / grid) * grid, 3)


def length_centred(kind: str, r_d: float, keys: list[str], fit_data: dict | None = None) -> float:
    """Minimum-width length whose R is R_D in the middle of its spread over the condition keys
    ('slow_125', ...): the swing I_SS * R then sits centred in its tolerance band over them."""
    data = (fit_data or load())[kind]
    r_at = [lambda l, f=data[k]: f["r_per_um"] * l + f["r_heads"] for k in keys]
    # R is linear in l at every condition, so the mid-range is too: solve at two lengths.
    mid = lambda l: (max(r(l) for r in r_at) + min(r(l) for r in r_at)) / 2
    slope = mid(2.0) - mid(1.0)
    l = 1.0 + (r_d - mid(1.0)) / slope
    grid = kit.rule("grid")
    return round(round(l / grid) * grid, 3)


def main() -> int:
    data = fit()
    FIT_FILE.write_text(f"# Written by `{COMMAND}`: do not edit by hand.\n"
                        f"# r_per_um, r_heads: R = r_per_um * l + r_heads at w, V = {V_TEST} V, "
                        f"l = {list(LENGTHS)} um.\n"
                        + yaml.safe_dump({"resistors": data}, sort_keys=False))
    print(FIT_FILE.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
