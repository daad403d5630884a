"""Every logic cell of the registry (cells/<name>/): it builds from its composition, keeps
the slice template, is clean in the kit's DRC, and its layout matches its hand-written CDL
in the kit's LVS (sizes included: LVS compares W, L and ng). One test per cell, from the
registry: a new cell folder is checked here without a new test file."""
from pathlib import Path

import pytest

from mcml import cells
from mcml.harness.common import BUILD
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs
from mcml.template_check import check_template

NAMES = [e.name for e in cells.LOGIC_CELLS + cells.DRAFT_CELLS]   # drafts are checked too


def _out(worker_id: str) -> Path:
    return BUILD / "tests" / f"cells-{worker_id}"


@pytest.fixture(scope="module")
def built(worker_id) -> dict[str, Path]:
    return {n: cells.build_cell(cells.entry(n), _out(worker_id) / "gds") for n in NAMES}


def test_registry_finds_every_cell_folder():
    folders = sorted(p.name for p in cells.CELLS_DIR.iterdir() if p.is_dir()
                     and not p.name.startswith(("_", ".")))
    assert folders == sorted(NAMES)
    assert not {e.name for e in cells.DRAFT_CELLS} & {e.name for e in cells.CELLS}
    assert all(cells.load_cell(n).kind in cells.KINDS for n in NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_template_kept(built, name):
    assert check_template(built[name], name) == []


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(built, name, worker_id):
    res = run_drc(built[name], name, _out(worker_id) / "drc" / name)
    assert res.clean, res.summary()


@pytest.mark.parametrize("name", NAMES)
def test_lvs_matches_the_hand_written_cdl(built, name, worker_id):
    res = run_lvs(built[name], cells.load_cell(name).cdl, name, _out(worker_id) / "lvs" / name)
    assert res.match, res.summary()


def test_a_datasheet_of_unknown_kind_is_refused(tmp_path):
    folder = tmp_path / "mcml_bogus_1"
    folder.mkdir()
    (folder / "datasheet.yaml").write_text("cell: mcml_bogus_1\nkind: analogue\n")
    with pytest.raises(cells.CellError, match="kind must be one of"):
        cells.Cell("mcml_bogus_1", folder).kind


def test_a_number_yaml_reads_as_text_is_refused(tmp_path):
    """YAML 1.1 reads 1.24e9 (no dot or no exponent sign) as text: refused in one line that
    names the key, not left to crash a judge comparing it with a measurement."""
    folder = tmp_path / "mcml_bogus_1"
    folder.mkdir()
    (folder / "datasheet.yaml").write_text(
        "cell: mcml_bogus_1\nkind: sequential\ntargets:\n  timing:\n"
        "    f_toggle: {typical: 1.24e9}\n")
    with pytest.raises(cells.CellError, match=r"targets.timing.f_toggle.typical is the text '1.24e9'"):
        cells.Cell("mcml_bogus_1", folder).kind
