"""Cells with no logic (the template fillers) get a stated DC test instead of vectors:
after Magic extraction, with VDD, VSS, VBN and VBP held at their working voltages, no pin
may draw more than I_LEAK_MAX: the rails, taps and bias tracks are separate nets."""
import pytest

from cases.filler_bridge import bridged_filler
from conftest import BUILD_TESTS
from mcml import cells
from mcml.harness import spice
from mcml.harness.corners import CORNERS
from mcml.harness.pex import PexError, extract
from mcml.template_cells import FILLER_SLICES, filler_name

I_LEAK_MAX = 1e-9          # A: junction leakage of the taps is pA; a short is mA
PINS = {"VDD": 1.2, "VSS": 0.0, "VBN": 0.6, "VBP": 0.3}
OUT = BUILD_TESTS / "filler_dc"


def dc_currents(gds, name, extra=()):
    pex = extract(gds, name, OUT / name / "pex")
    corner = CORNERS["typical"]
    nets = {p: f"n_{p.lower()}" for p in PINS}
    deck = [f"* DC test of {name}", spice.model_lines(corner).rstrip(), *pex.bench_lines().splitlines(),
            " ".join(["X1", *[nets[p] for p in pex.ports], name])]
    deck += [f"V{p} {nets[p]} 0 {v}" for p, v in PINS.items()] + list(extra)
    deck += [".op", ".control", "run", *[f"let i_{p.lower()} = i(v{p})" for p in PINS],
             "print " + " ".join(f"i_{p.lower()}" for p in PINS), ".endc", ".end"]
    res = spice.run_deck("\n".join(deck) + "\n", OUT / name / "sim", "dc")
    assert res.ok, res.reason
    return {p: res.measures[f"i_{p.lower()}"] for p in PINS}


@pytest.mark.parametrize("slices", FILLER_SLICES)
def test_filler_pins_draw_no_current(slices):
    name = filler_name(slices)
    gds = cells.build_cell(cells.entry(name), OUT / "gds")
    currents = dc_currents(gds, name)
    assert all(abs(i) < I_LEAK_MAX for i in currents.values()), currents


def test_a_bias_bridge_is_seen():
    # A short merges two pins into one net, so the extracted cell cannot be held at the four
    # voltages at all: the extraction refuses it and names the shorted pins.
    with pytest.raises(PexError, match='"VBP" and "VBN" are electrically shorted'):
        dc_currents(bridged_filler(OUT / "bridge" / "mcml_fill_2.gds"), "mcml_fill_2")


def test_a_leak_between_pins_fails_the_limit():
    """The current limit itself: the same filler with a 10 kohm leak from VBN to VSS added to
    its extracted netlist's bench draws tens of uA and must fail."""
    name = filler_name(1)
    gds = cells.build_cell(cells.entry(name), OUT / "gds_leak")
    currents = dc_currents(gds, name, extra=["Rleak n_vbn n_vss 10k"])
    assert not all(abs(i) < I_LEAK_MAX for i in currents.values()), currents
