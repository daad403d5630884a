"""The stage generator as a KLayout PCell (library MCML_Devices): an MCML buffer drawn
from design targets, exactly as the registry's buffer cells are drawn."""
from __future__ import annotations

import klayout.db as db

from .buffer import draw_buffer
from .sizes import LOADS, size_stage_drawn


class BufferPCell(db.PCellDeclarationHelper):
    def __init__(self) -> None:
        super().__init__()
        self.param("i_ss", self.TypeDouble, "Tail current I_SS", default=50e-6, unit="A")
        self.param("swing", self.TypeDouble, "Single-ended swing", default=0.35, unit="V")
        self.param("nm", self.TypeDouble, "Noise margin", default=0.10, unit="V")
        self.param("load", self.TypeString, "Load", default="pmos",
                   choices=[[k, k] for k in LOADS])

    def display_text_impl(self) -> str:
        return f"mcml_buf_{self.load}(I_SS={self.i_ss * 1e6:g}u, swing={self.swing:g})"

    def produce_impl(self) -> None:
        # a resistor load is drawn for R_D at typical 27 C here (no graded conditions)
        draw_buffer(self.layout, self.cell,
                    size_stage_drawn(self.i_ss, self.swing, self.nm, self.load))
