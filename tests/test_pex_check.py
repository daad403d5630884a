"""Magic and klayout-pex agree on every cell with a datasheet within the bound stated in
mcml/reports/pex.py (what `make pex-check` reports); a damaged klayout-pex netlist fails."""
from __future__ import annotations

import pytest

from cases import pex_damage
from conftest import BUILD_TESTS, buffer_or_filler, tiered
from mcml import cells
from mcml.reports import pex as pex_report

LAB_CELLS = [e for e in cells.CELLS if not e.is_filler]


@pytest.mark.parametrize("name", tiered([e.name for e in LAB_CELLS], buffer_or_filler))
def test_extractors_agree(name):
    entry = cells.entry(name)
    check = pex_report.check_cell(entry, BUILD_TESTS / "pex_check" / entry.name)
    assert check.bench and check.tpd_half > 0
    assert check.disagreements() == []


def test_damaged_netlist_disagrees():
    entry = cells.entry("mcml_buf_pmos_1")
    check = pex_report.check_cell(entry, BUILD_TESTS / "pex_check" / "damaged",
                                  damage=pex_damage.loaded_outputs("lab1"))
    assert any("t_PD" in d for d in check.disagreements())
