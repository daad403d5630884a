"""mcml_or2_pmos_1: Z = A | B. The AND2 drawing with every input's and the output's P/N
swapped (De Morgan: A | B = !(!A & !B))."""
from mcml.stage.series import Direct, Pair, build as _build, drawn_sizes

LOWER = ("B_N", "B_P")                          # B low steers the tail current to X1
SLOTS = (Pair(gates=("A_P", "A_N"), drains=("Z_N", "Z_P")),   # X1: A_N pulls Z_P low
         Direct("Z_N"))                         # X2 (B high): Z_N low, Z = 1


def sizes() -> dict:
    return drawn_sizes()


def build(layout, name: str = "mcml_or2_pmos_1"):
    return _build(layout, name, LOWER, SLOTS)
