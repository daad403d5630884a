"""The shared MCML stage generator: every row cell is a short composition over it.

  sizes.py  drawn sizes from the design targets (mcml/sizing.py: 000_09eb028cc732efb4.txt
            eqs. 1, 3-4, 10, 12; resistor length eq. 14): one StageSizes object that the
            drawing, the benches and the study read, so no size is typed twice
  nmos.py   the NMOS half: tail on VBN (ng=2 halves sharing drains), differential pair(s)
            on a Metal2 source strap, input tabs and output pin bars
  loads.py  the loads: triode sg13_lv_pmos on VBP (over the drains, or beside the NMOS half
            when one finger does not fit), rppd / rhigh strips in the NWell band
  buffer.py the one-level stage (buffer at any drive) composed from the three above
Two-level series-gated stacks (AND2, XOR2, MUX2, the latch) are in series.py.
"""
from .sizes import StageSizes, size_stage_drawn   # noqa: F401
from .buffer import buffer_cdl, draw_buffer, finish   # noqa: F401
