"""KLayout library "MCML_Devices": PCells over the plain drawing functions.

register() makes the library visible to KLayout (GUI or batch). In the GUI, with the
kit's technology loaded:
    klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -rm klayout/mcml_devices.py
then Library browser -> MCML_Devices. Each PCell calls draw_mos / draw_res, so a cell
drawn by a PCell and one drawn by the function are the same geometry.
"""
from __future__ import annotations

import klayout.db as db

from . import mos, resistor

LIBRARY = "MCML_Devices"
TECHNOLOGY = "sg13g2"   # the <name> of the kit's sg13g2.lyt


class MosPCell(db.PCellDeclarationHelper):
    def __init__(self, kind: str) -> None:
        super().__init__()
        self.kind = kind
        self.param("w", self.TypeDouble, "Total width", default=1.0, unit="um")
        self.param("l", self.TypeDouble, "Length", default=0.13, unit="um")
        self.param("ng", self.TypeInt, "Fingers", default=1)
        self.param("gate", self.TypeString, "Gate contact", default="top",
                   choices=[["top", "top"], ["bottom", "bottom"]])
        self.param("strap", self.TypeBoolean, "Strap S and D in Metal1", default=True)
        self.param("tap", self.TypeBoolean, "Body tap", default=True)

    def display_text_impl(self) -> str:
        return f"{mos.MODEL[self.kind]} w={self.w:g} l={self.l:g} ng={self.ng}"

    def produce_impl(self) -> None:
        mos.draw_mos(self.layout, self.cell, self.kind, self.w, self.l, self.ng,
                     gate=self.gate, strap=self.strap, tap=self.tap)


class ResPCell(db.PCellDeclarationHelper):
    def __init__(self, kind: str) -> None:
        super().__init__()
        self.kind = kind
        self.param("w", self.TypeDouble, "Width", default=0.5, unit="um")
        self.param("l", self.TypeDouble, "Length (body)", default=2.0, unit="um")
        self.param("tap", self.TypeBoolean, "Substrate tap", default=True)

    def display_text_impl(self) -> str:
        return f"{self.kind} w={self.w:g} l={self.l:g}"

    def produce_impl(self) -> None:
        resistor.draw_res(self.layout, self.cell, self.kind, self.w, self.l, tap=self.tap)


PCELLS = {
    "sg13_lv_nmos": lambda: MosPCell("nmos"),
    "sg13_lv_pmos": lambda: MosPCell("pmos"),
    "rppd": lambda: ResPCell("rppd"),
    "rhigh": lambda: ResPCell("rhigh"),
    "mcml_buf": lambda: _buffer_pcell(),
}


def _buffer_pcell() -> db.PCellDeclarationHelper:
    from ..stage.pcell import BufferPCell   # the stage draws with this package's devices
    return BufferPCell()


class DevicesLibrary(db.Library):
    def __init__(self) -> None:
        super().__init__()
        self.description = "MCML devices for IHP SG13G2 (own PCells)"
        # Shown in the GUI's library browser for layouts of the kit's technology.
        self.technology = TECHNOLOGY
        for name, make in PCELLS.items():
            self.layout().register_pcell(name, make())
        self.register(LIBRARY)


_library: DevicesLibrary | None = None


def register() -> db.Library:
    """Register MCML_Devices once per process; returns the library."""
    global _library
    if _library is None:
        _library = DevicesLibrary()
    return _library
