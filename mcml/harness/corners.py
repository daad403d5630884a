"""Process, supply and temperature corners: the one place these facts live.

Sections are those of the kit's cornerMOSlv.lib and cornerRES.lib; the supply is
1.2 V nominal with +-10 % at the fast/slow corners."""
from __future__ import annotations

from dataclasses import dataclass

VDD_NOMINAL = 1.20
VDD_LOW = 1.08    # -10 %, paired with slow devices
VDD_HIGH = 1.32   # +10 %, paired with fast devices


@dataclass(frozen=True)
class Corner:
    name: str
    mos_lib_section: str    # cornerMOSlv.lib section, e.g. 'mos_tt'
    res_lib_section: str    # cornerRES.lib section, e.g. 'res_typ'
    vdd: float


CORNERS = {
    "typical": Corner("typical", "mos_tt", "res_typ", VDD_NOMINAL),
    "slow": Corner("slow", "mos_ss", "res_wcs", VDD_LOW),
    "fast": Corner("fast", "mos_ff", "res_bcs", VDD_HIGH),
}

# The skewed corners keep the typical resistor and supply: they probe N/P imbalance only.
_SKEWED = {
    "sf": Corner("sf", "mos_sf", "res_typ", VDD_NOMINAL),
    "fs": Corner("fs", "mos_fs", "res_typ", VDD_NOMINAL),
}

TEMPERATURES = (-40, 27, 125)   # degrees C

# The supply each cornerMOSlv.lib section is run at (the kit's Liberty pairs slow devices
# with 1.08 V and fast with 1.32 V); the resistor corner does not move the supply.
MOS_SUPPLY = {"mos_tt": VDD_NOMINAL, "mos_ss": VDD_LOW, "mos_ff": VDD_HIGH,
              "mos_sf": VDD_NOMINAL, "mos_fs": VDD_NOMINAL}
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")   # cornerRES.lib


def corner_matrix() -> list[Corner]:
    """Every cornerMOSlv x cornerRES combination, named e.g. 'ss_bcs', at its MOS supply."""
    return [Corner(f"{mos.removeprefix('mos_')}_{res.removeprefix('res_')}", mos, res, vdd)
            for mos, vdd in MOS_SUPPLY.items() for res in RES_SECTIONS]


def all_mos_corners() -> list[Corner]:
    """tt, ss, ff, sf, fs, each with its matching resistor section and supply."""
    tt, ss, ff = CORNERS["typical"], CORNERS["slow"], CORNERS["fast"]
    return [Corner("tt", tt.mos_lib_section, tt.res_lib_section, tt.vdd),
            Corner("ss", ss.mos_lib_section, ss.res_lib_section, ss.vdd),
            Corner("ff", ff.mos_lib_section, ff.res_lib_section, ff.vdd),
            _SKEWED["sf"], _SKEWED["fs"]]
