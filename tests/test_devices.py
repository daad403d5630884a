"""Our own SG13G2 device PCells: one DRC and one LVS run over an array of all variants,
and damaged copies that each check must catch. Kit tool runs are started together in a
thread pool (they are subprocesses) so the whole file costs about one run's wall time."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from cases import devices_array as A
from cases import devices_damaged as D
from conftest import BUILD_TESTS, ROOT
from mcml import kit
from mcml.devices import mos, resistor
from mcml.devices.geometry import r
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs

# one folder per xdist worker: a worker that gets tests of this file runs the fixture itself
OUT = BUILD_TESTS / "devices" / os.environ.get("PYTEST_XDIST_WORKER", "main")


@pytest.fixture(scope="module")
def runs():
    """Every kit run of this file, started at once; returns name -> (result, seconds)."""
    if OUT.exists():
        shutil.rmtree(OUT)
    gds, cdl, vs = A.write(OUT / "array")
    small_top = "devices_small"
    small_layout, _ = D.good(small_top)
    small = D.write(small_layout, OUT / "small")
    small_cdl = OUT / "small" / f"{small_top}.cdl"
    small_cdl.write_text(A.cdl(D.SMALL, small_top))
    wrong_cdl = OUT / "small" / "wrong_size.cdl"
    wrong_cdl.write_text(D.wrong_size_cdl(small_top))
    gat_b = D.write(D.gat_b(), OUT / "gat_b")
    m1_b = D.write(D.m1_b(), OUT / "m1_b")
    nocont_layout = D.no_contact()
    nocont = D.write(nocont_layout, OUT / "no_contact")
    nocont_cdl = OUT / "no_contact" / "no_contact.cdl"
    nocont_cdl.write_text(A.cdl(D.SMALL, nocont_layout.top_cell().name))

    jobs = {
        "array_drc": lambda: run_drc(gds, A.TOP, OUT / "run" / "array_drc"),
        "array_lvs": lambda: run_lvs(gds, cdl, A.TOP, OUT / "run" / "array_lvs"),
        "small_drc": lambda: run_drc(small, small_top, OUT / "run" / "small_drc"),
        "small_lvs": lambda: run_lvs(small, small_cdl, small_top, OUT / "run" / "small_lvs"),
        "gat_b": lambda: run_drc(gat_b, "devices_gat_b", OUT / "run" / "gat_b"),
        "m1_b": lambda: run_drc(m1_b, "devices_m1_b", OUT / "run" / "m1_b"),
        "no_contact": lambda: run_lvs(nocont, nocont_cdl, "devices_no_contact",
                                      OUT / "run" / "no_contact"),
        "wrong_size": lambda: run_lvs(small, wrong_cdl, small_top, OUT / "run" / "wrong_size"),
    }

    def timed(fn):
        t = time.monotonic()
        return fn(), time.monotonic() - t

    with ThreadPoolExecutor(max_workers=max(2, os.cpu_count() or 2)) as pool:
        futures = {k: pool.submit(timed, fn) for k, fn in jobs.items()}
        results = {k: f.result() for k, f in futures.items()}
    lines = [f"{k}: {res.summary()} ({sec:.1f} s)" for k, (res, sec) in results.items()]
    (OUT / "runs.txt").write_text("\n".join(lines) + "\n")
    results["variants"] = vs
    return results


# ---- the array of good variants ----

def test_array_covers_the_brief(runs):
    vs = runs["variants"]
    kinds = {v.kind for v in vs}
    assert kinds == {"nmos", "pmos", "rppd", "rhigh"}
    # every MOS combination except those whose finger is narrower than Act.a
    assert len([v for v in vs if v.is_mos]) == 2 * 3 * 2 * 3 - len(A.skipped_mos())
    assert all(w / ng < r("Act_a") for _, w, _, ng in A.skipped_mos())
    assert {v.gate for v in vs if v.is_mos} == {"top", "bottom"}
    assert len([v for v in vs if not v.is_mos]) == 2 * 2 * 3


def test_array_drc_clean(runs):
    res, _ = runs["array_drc"]
    assert res.clean, res.summary()


def test_array_lvs_match(runs):
    res, _ = runs["array_lvs"]
    assert res.match, res.summary()


def test_small_good_case_is_clean(runs):
    """The damaged copies start from this layout: it must pass both checks itself."""
    assert runs["small_drc"][0].clean, runs["small_drc"][0].summary()
    assert runs["small_lvs"][0].match, runs["small_lvs"][0].summary()


# ---- damaged copies ----

def test_gatpoly_spacing_caught(runs):
    res, _ = runs["gat_b"]
    assert res.counts.get("Gat.b", 0) > 0, res.summary()


def test_metal1_spacing_caught(runs):
    res, _ = runs["m1_b"]
    assert res.counts.get("M1.b", 0) > 0, res.summary()


def test_missing_contact_caught(runs):
    # The gate poly becomes an unnamed net and G0 a dangling label: the kit's deck
    # (strict port mode) reports FAIL, which run_lvs reads from the log's Outcome.
    res, _ = runs["no_contact"]
    assert not res.match, res.summary()


def test_wrong_size_caught(runs):
    res, _ = runs["wrong_size"]
    assert not res.match
    assert res.unmatched_devices, res.summary()


# ---- plain functions, ports, parameter checks (no tool runs) ----

@pytest.mark.parametrize("gate", ["top", "bottom"])
def test_ports_sit_on_metal1(gate):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    ports = mos.draw_mos(layout, cell, "pmos", 1.0, 0.13, 2, gate=gate)
    metal = db.Region(cell.shapes(layout.layer(*kit.layer("Metal1"))))
    gate_y = ports["G"][0].center().y
    channel_y = ports["B"][0].center().y
    assert (gate_y > channel_y) == (gate == "top")
    for name, boxes in ports.items():
        for b in boxes:
            assert (db.Region(b.to_itype(layout.dbu)) - metal).is_empty(), name


def test_contacts_are_exact_squares():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    mos.draw_mos(layout, cell, "nmos", 2.5, 0.5, 4)
    resistor.draw_res(layout, cell, "rhigh", 1.0, 2.0, trans=db.DCplxTrans(0, 10))
    c = round(r("Cnt_a") / layout.dbu)
    conts = list(db.Region(cell.shapes(layout.layer(*kit.layer("Cont")))).each())
    assert conts and all(p.is_box() and p.bbox().width() == c and p.bbox().height() == c
                         for p in conts)


@pytest.mark.parametrize("call", [
    lambda: mos.mos_drawing("nmos", 0.3, 0.13, 4),                 # finger below Act_a
    lambda: mos.mos_drawing("nmos", 1.0, r("Gat_a") - r("grid"), 1),
    lambda: resistor.res_drawing("rppd", r("Rppd_a") - r("grid"), 2.0),
    lambda: resistor.res_drawing("rhigh", 0.5, r("Rhi_f") - r("grid")),
])
def test_illegal_sizes_refused(call):
    with pytest.raises(ValueError):
        call()


# ---- the KLayout library, headless ----

def test_library_registers_and_matches_functions(tmp_path):
    """klayout -b with the kit's technology runs the macro: library found, each PCell draws; its geometry equals
    the plain function's (so GUI instances and generated cells are the same)."""
    out = tmp_path / "lib.gds"
    proc = subprocess.run(
        [kit.require_tool("klayout"), "-b", "-nn", str(kit.klayout_tech() / "sg13g2.lyt"),
         "-rm", str(ROOT / "klayout" / "mcml_devices.py"),
         "-rd", "check=1", "-rd", f"out={out}"],
        capture_output=True, text=True, timeout=120, env=dict(os.environ))
    assert proc.returncode == 0 and "MCML_Devices OK" in proc.stdout, proc.stdout + proc.stderr
    got = db.Layout()
    got.read(str(out))
    want = db.Layout()
    want.dbu = got.dbu
    defaults = {"sg13_lv_nmos": lambda L, c: mos.draw_mos(L, c, "nmos", 1.0, 0.13, 1),
                "sg13_lv_pmos": lambda L, c: mos.draw_mos(L, c, "pmos", 1.0, 0.13, 1),
                "rppd": lambda L, c: resistor.draw_res(L, c, "rppd", 0.5, 2.0),
                "rhigh": lambda L, c: resistor.draw_res(L, c, "rhigh", 0.5, 2.0)}
    for name, draw in defaults.items():
        cell = next(c for c in got.each_cell() if c.name.startswith(name))
        ref = want.create_cell(name)
        draw(want, ref)
        drawn = 0
        for li in want.layer_indexes():
            info = want.get_info(li)
            a = db.Region(ref.begin_shapes_rec(li))
            b = db.Region(cell.begin_shapes_rec(got.layer(info)))
            drawn += a.count()
            assert (a ^ b).is_empty(), f"{name} {info} differs"
        assert drawn > 0, name
