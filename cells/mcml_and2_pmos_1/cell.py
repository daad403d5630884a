"""mcml_and2_pmos_1: Z = A & B. B on the lower pair (reports/headroom.md), A on the upper."""
from mcml.stage.series import Direct, Pair, build as _build, drawn_sizes

LOWER = ("B_P", "B_N")                          # B_P steers the tail current to X1
SLOTS = (Pair(gates=("A_N", "A_P"), drains=("Z_P", "Z_N")),   # X1: A_P pulls Z_N low
         Direct("Z_P"))                         # X2 (B low): Z_P low


def sizes() -> dict:
    return drawn_sizes()


def build(layout, name: str = "mcml_and2_pmos_1"):
    return _build(layout, name, LOWER, SLOTS)
