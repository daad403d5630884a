"""The datasheet's function (mcml/logic.py) agrees with each cell's Verilog model on every
input vector, and the sensitising holds the benches use really sensitise."""
import pytest

from mcml import cells, logic
from mcml.grader.function import input_vectors, logical_outputs, verilog_expected

# combinational cells: a sequential cell's function is a clocked sequence (tests/test_lab3.py)
NAMES = [e.name for e in cells.LOGIC_CELLS + cells.DRAFT_CELLS if e.kind == "combinational"]


def _model(cell: cells.Cell) -> list[dict[str, int]]:
    ds = cell.datasheet
    return verilog_expected(cell.verilog, cell.name, input_vectors(ds), logical_outputs(ds))


@pytest.mark.parametrize("name", NAMES)
def test_function_matches_the_verilog_model(name):
    cell = cells.load_cell(name)
    ds = cell.datasheet
    got = [logic.truth(ds, v) for v in input_vectors(ds)]
    assert got == _model(cell)


def test_a_wrong_function_is_caught():
    """The comparison above can fail: the buffer's function inverted differs from its model."""
    cell = cells.load_cell("mcml_buf_pmos_1")
    bad = dict(cell.datasheet, function="Z_P = !A_P")
    assert [logic.truth(bad, v) for v in input_vectors(bad)] != _model(cell)


@pytest.mark.parametrize("name", NAMES)
def test_every_input_has_a_sensitising_hold(name):
    ds = cells.load_cell(name).datasheet
    for toggled in logic.inputs_of(ds):
        hold = logic.sensitising_hold(ds, toggled)
        a, b = (logic.truth(ds, {**hold, toggled: bit}) for bit in (0, 1))
        assert a != b, (toggled, hold)


MUX = {"cell": "mux", "pins": {"inputs": ["D0_P", "D0_N", "D1_P", "D1_N", "S_P", "S_N"]},
       "function": "Z_P = (S_P & D1_P) | (!S_P & D0_P)"}


def test_mux_holds_select_for_each_data_input():
    assert logic.sensitising_hold(MUX, "D1")["S"] == 1
    assert logic.sensitising_hold(MUX, "D0")["S"] == 0


@pytest.mark.parametrize("expr, values, want", [
    ("A & B | C", {"A": 1, "B": 0, "C": 1}, 1),
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("!(A | B)", {"A": 0, "B": 1}, 0),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0),     # ^ binds tighter than &
])
def test_evaluator_precedence(expr, values, want):
    assert logic.evaluate(expr, values) == want


@pytest.mark.parametrize("expr", ["A &", "(A | B", "A | Q", "A $ B"])
def test_evaluator_refuses_bad_functions(expr):
    with pytest.raises(logic.FunctionError):
        logic.evaluate(expr, {"A": 1, "B": 0})


def test_an_output_that_ignores_an_input_is_refused():
    ds = {"cell": "x", "pins": {"inputs": ["A_P", "A_N", "B_P", "B_N"]}, "function": "Z_P = A_P"}
    with pytest.raises(logic.FunctionError, match="never follows"):
        logic.sensitising_hold(ds, "B")


@pytest.mark.parametrize("function, want", [
    ("Z_P = A_P & B_P", "positive"), ("Z_P = !(A_P & B_P)", "negative"), ("Z_P = A_P ^ B_P", "non")])
def test_unateness_for_liberty(function, want):
    ds = {"cell": "x", "pins": {"inputs": ["A_P", "A_N", "B_P", "B_N"]}, "function": function}
    assert logic.unate(ds, "A") == want
