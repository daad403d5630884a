"""mcml_nand2_pmos_1: Z = !(A & B). The AND2 drawing with Z_P and Z_N swapped."""
from mcml.stage.series import Direct, Pair, build as _build, drawn_sizes

LOWER = ("B_P", "B_N")
SLOTS = (Pair(gates=("A_N", "A_P"), drains=("Z_N", "Z_P")),   # X1: A_P pulls Z_P low
         Direct("Z_N"))                         # X2 (B low): Z_N low, Z = 1


def sizes() -> dict:
    return drawn_sizes()


def build(layout, name: str = "mcml_nand2_pmos_1"):
    return _build(layout, name, LOWER, SLOTS)
