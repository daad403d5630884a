"""mcml_dff_pmos_1: D flip-flop on the rising edge of CLK: two latches of the latch
floorplan (mcml/stage/flip_flop.py), the master tracking while CLK is low (its L_t on
CLK_N), the slave while CLK is high. The master's outputs cross into the slave's D
swapped (n on the left tab, p on the right), so the slave's n drains carry Q_P."""
from mcml.stage import size_stage_drawn
from mcml.stage.flip_flop import LatchNets, draw_flip_flop
from mcml.stage.series import Pair
from mcml.stage.sizes import LATCH_HOLD_UNITS

MASTER = LatchNets(lower=("CLK_N", "CLK_P"),
                   track=Pair(gates=("D_P", "D_N"), drains=("MQ_N", "MQ_P")))
SLAVE = LatchNets(lower=("CLK_P", "CLK_N"),
                  track=Pair(gates=("MQ_N", "MQ_P"), drains=("Q_P", "Q_N")))


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            hold_units=LATCH_HOLD_UNITS)


def draw(layout, cell, sz) -> None:
    draw_flip_flop(layout, cell, MASTER, SLAVE, sz)
