"""Magic R+C on a structure whose parasitics the kit states: two long parallel Metal1 lines
over field (tests/cases/pex_parallel_lines.py). Coupling and ground C are checked against
the C-only run and the kit's own tables (its Magic extraction rules and its ITF process
stack), the wire R against the ITF's sheet and contact resistance; a netlist with the
extresist double count (Magic's own, and one made by tests/cases) must fail."""
from __future__ import annotations

import os
import re

import numpy as np
import pytest

from cases import pex_parallel_lines as case
from mcml import kit
from mcml.harness import pex
from mcml.harness.common import BUILD

OUT = BUILD / "tests" / "pex_lines" / os.environ.get("PYTEST_XDIST_WORKER", "main")
EPS0 = 8.854e-18          # F/um
TOTAL_REL = pex.TOTAL_C_REL


def _magic_rule(kind: str, layer: str) -> list[float]:
    """`default<kind> allm1 metal1 <values>` from the kit's Magic extraction rules."""
    text = kit.kit_path("libs.tech", "magic", "ihp-sg13g2-extract.tech").read_text()
    m = re.search(rf"^\s*default{kind}\s+\S+\s+{layer}\s+([-\d.\s]+)$", text, re.M)
    return [float(x) for x in m.group(1).split()]


def _itf() -> dict[str, dict[str, float]]:
    """name -> {THICKNESS, ER, RPSQ, RPV, ...} from the kit's typical ITF."""
    text = kit.kit_path("libs.tech", "parasitics", "itf", "sg13g2_typ.itf").read_text()
    out = {}
    for name, body in re.findall(r"^\s*(?:DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}",
                                 text, re.M):
        out[name] = {k: float(v) for k, v in re.findall(r"(\w+)=([-\d.]+)", body)}
    return out


@pytest.fixture(scope="module")
def lines():
    gds = case.build(OUT / "cell")
    res = pex.extract(gds, case.CELL, OUT / "pex")
    d = res.netlist.parent
    return {"fixed": res.netlist.read_text(),
            "magic": (d / "rc" / res.netlist.name).read_text(),
            "c_only": (d / "c" / res.netlist.name).read_text(), "result": res}


def _cap(text: str, a: str, b: str) -> float:
    """Sum of capacitors between nets a and b (b='VSS': to the substrate)."""
    nets = pex.node_nets(text, case.CELL)
    _, body, _ = pex._subckt_lines(text, case.CELL)
    return sum(c for x, y, c in pex._capacitors(body)
               if {nets.get(x, x), nets.get(y, y)} == {a, b})


def _resistance(text: str, a: str, b: str) -> float:
    """Effective resistance between nodes a and b of the netlist's R network."""
    _, body, _ = pex._subckt_lines(text, case.CELL)
    net = pex.node_nets(text, case.CELL)
    rs = [(w[1], w[2], pex._value(w[3])) for w in (l.split() for l in body)
          if w and w[0][0].upper() == "R" and net[w[1]] == net[a]]
    nodes = sorted({n for x, y, _ in rs for n in (x, y)})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for x, y, r in rs:
        i, j = idx[x], idx[y]
        g[i, i] += 1 / r; g[j, j] += 1 / r; g[i, j] -= 1 / r; g[j, i] -= 1 / r
    keep = [i for i in range(len(nodes)) if i != idx[b]]      # b grounded
    rhs = np.zeros(len(keep)); rhs[keep.index(idx[a])] = 1.0   # 1 A into a
    v = np.linalg.solve(g[np.ix_(keep, keep)], rhs)
    return float(v[keep.index(idx[a])])


def test_total_c_per_net_equals_c_only(lines):
    assert lines["result"].resistors > 0
    assert pex.compare_totals(lines["fixed"], lines["c_only"], case.CELL, TOTAL_REL) == []


def test_magic_extresist_double_count_is_caught(lines):
    """Magic 8.3's own R+C netlist carries the double count: the check must see it."""
    bad = pex.compare_totals(lines["magic"], lines["c_only"], case.CELL, TOTAL_REL)
    assert any(b.startswith("A:") for b in bad) and any(b.startswith("B:") for b in bad)
    with pytest.raises(AssertionError):
        _check_against_kit_tables(lines["magic"])


def test_damaged_double_count_is_caught(lines):
    damaged = case.double_count(lines["fixed"])
    bad = pex.compare_totals(damaged, lines["c_only"], case.CELL, TOTAL_REL)
    assert any(b.startswith("A:") for b in bad)
    with pytest.raises(AssertionError):
        _check_against_kit_tables(damaged)


def _check_against_kit_tables(text: str) -> None:
    L, W, S = case.LENGTH, case.WIDTH, case.SPACE
    side, offset = _magic_rule("sidewall", "metal1")
    area, = _magic_rule("areacap", "metal1")
    fringe, = _magic_rule("perimeter", "metal1")
    itf = _itf()
    coupling = _cap(text, "A", "B")
    # Magic's sidewall law: C = L * k / (S + offset), aF/um
    expect = L * side / (S + offset) * 1e-18
    assert abs(coupling - expect) < 0.05 * expect, (coupling, expect)
    # ITF lower bound: the plate between the two sidewalls (T x L at S, in ox1)
    t, er = itf["Metal1"]["THICKNESS"], itf["ox1"]["ER"]
    assert coupling > er * EPS0 * t * L / S
    for line in ("A", "B"):
        ground = _cap(text, line, "VSS")
        # area + the outer edge's fringe at least, the whole perimeter's fringe at most
        # (the inner edge is partly shielded by the other line)
        lo = (L * W * area + (L + 2 * W) * fringe) * 1e-18
        hi = (L * W * area + 2 * (L + W) * fringe) * 1e-18
        assert lo < ground < hi, (line, ground, lo, hi)
        # ITF: at least the plate over the dielectrics under Metal1 (field oxide side)
        under = sum(itf[d]["THICKNESS"] / itf[d]["ER"] for d in ("dummyOx", "nitride", "fox"))
        assert ground > EPS0 * L * W / under


def test_coupling_and_ground_against_kit_tables(lines):
    _check_against_kit_tables(lines["fixed"])
    _check_against_kit_tables(lines["c_only"])


def test_wire_resistance_against_itf(lines):
    """Port A to the NMOS gate: the Metal1 wire plus one gate contact (ITF RPSQ, RPV)."""
    text = lines["fixed"]
    gate = next(l.split()[2] for l in text.splitlines()
                if l.startswith("X") and l.split()[2].split(".")[0] == "A")
    itf = _itf()
    expect = itf["Metal1"]["RPSQ"] * case.LENGTH / case.WIDTH + itf["Cont"]["RPV"]
    r = _resistance(text, "A", gate)
    assert abs(r - expect) < 0.10 * expect, (r, expect)


def test_extract_refuses_a_double_counted_netlist(monkeypatch):
    """Every R+C run checks itself: with the rebuild undone (Magic's own netlist kept),
    extract() stops instead of handing on the double count."""
    monkeypatch.setattr(pex, "rebuild_capacitors", lambda raw, c_only, cell: raw)
    gds = case.build(OUT / "cell_guard")
    with pytest.raises(pex.PexError, match="does not keep the C-only totals"):
        pex.extract(gds, case.CELL, OUT / "pex_guard")


def test_klayout_pex_on_the_lines(lines):
    """What reports/pex.md states about klayout-pex 0.6.12: the same C to substrate as
    Magic, about half its line-to-line coupling. Fails when a kpex release changes that,
    so the bound in mcml/reports/pex.py is revisited."""
    from mcml.harness import kpex
    res = kpex.extract(OUT / "cell" / f"{case.CELL}.gds", case.CELL, OUT / "kpex")
    text = res.netlist.read_text()
    for line in ("A", "B"):
        k, m = _cap(text, line, "VSS"), _cap(lines["fixed"], line, "VSS")
        assert abs(k - m) < 0.05 * m, (line, k, m)
    ratio = _cap(text, "A", "B") / _cap(lines["fixed"], "A", "B")
    assert 0.4 < ratio < 0.6, ratio
    t, er = _itf()["Metal1"]["THICKNESS"], _itf()["ox1"]["ER"]
    plate = er * EPS0 * t * case.LENGTH / case.SPACE
    assert _cap(text, "A", "B") < 1.15 * plate      # barely above the bare sidewall plate
