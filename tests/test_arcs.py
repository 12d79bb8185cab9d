import pytest

from retrace_rc.cells import catalogue
from retrace_rc.cells.arcs import Function, FunctionError, enumerate_arcs


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("(A B)", {"A": 1, "B": 0}, 0),
    ("A+B", {"A": 0, "B": 1}, 1),
    ("A^B^CIN", {"A": 1, "B": 1, "CIN": 1}, 1),
    ("!((A0&!S)|(A1&S))", {"A0": 0, "A1": 1, "S": 1}, 0),
])
def test_function_values(text, values, expected):
    assert Function(text)(values) == expected


@pytest.mark.parametrize("text", ["", "A &", "(A|B", "A % B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_missing_input_value_fails():
    with pytest.raises(FunctionError):
        Function("A&B")({"A": 1})


def test_nand2_arcs_are_negative_unate_with_the_other_input_high():
    arcs = enumerate_arcs("Y", catalogue.spec("nand2_1").functions["Y"])
    assert [(arc.related_pin, arc.timing_sense, arc.states, arc.when) for arc in arcs] == [
        ("A", "negative_unate", ((("B", 1),),), None),
        ("B", "negative_unate", ((("A", 1),),), None),
    ]


def test_mux2i_select_is_split_by_when():
    arcs = enumerate_arcs("Y", catalogue.spec("mux2i_2").functions["Y"])
    select = [arc for arc in arcs if arc.related_pin == "S"]
    assert [(arc.timing_sense, arc.when, arc.sdf_cond) for arc in select] == [
        ("positive_unate", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
        ("negative_unate", "!A0&A1", "A0 == 1'b0 && A1 == 1'b1"),
    ]
    data = [arc for arc in arcs if arc.related_pin == "A0"]
    assert len(data) == 1 and data[0].when is None
    assert data[0].states == ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))


def test_full_adder_sum_splits_into_two_states_a_sense():
    arcs = enumerate_arcs("SUM", "A^B^CIN")
    assert len(arcs) == 6
    assert all(len(arc.states) == 2 for arc in arcs)
    assert arcs[0].when == "(!B&!CIN)|(B&CIN)"


def test_an_input_that_never_reaches_the_output_fails():
    with pytest.raises(FunctionError):
        enumerate_arcs("Y", "A|(A&B)")


def test_unknown_cell_fails():
    with pytest.raises(catalogue.CatalogueError):
        catalogue.spec("nand9_1")
