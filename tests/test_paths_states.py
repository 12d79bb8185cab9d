import pytest

from retrace_rc.paths import states
from retrace_rc.paths.states import CellStage, StateError

FA = "sky130_fd_sc_hd__fa_1"


def _stage(cell, from_pin, to_pin, from_edge, to_edge):
    return CellStage("u1", f"sky130_fd_sc_hd__{cell}", from_pin, to_pin, from_edge, to_edge, 0.1, 0.01)


def test_a_unate_arc_allows_every_sensitising_state():
    allowed = states.allowed_states(_stage("a222oi_1", "A2", "Y", "fall", "rise"))
    assert len(allowed) == 9
    assert all(dict(state)["A1"] == 1 for state in allowed)
    assert all(not (dict(state)["B1"] and dict(state)["B2"]) for state in allowed)
    assert all(not (dict(state)["C1"] and dict(state)["C2"]) for state in allowed)


def test_fa_1_cin_to_cout_needs_a_and_b_unequal():
    assert set(states.allowed_states(_stage("fa_1", "CIN", "COUT", "rise", "rise"))) == \
        {(("A", 0), ("B", 1)), (("A", 1), ("B", 0))}


def test_edges_against_the_arcs_sense_fail():
    with pytest.raises(StateError, match="fits no negative_unate arc"):
        states.allowed_states(_stage("fa_1", "A", "COUT", "rise", "fall"))


def test_an_enabled_three_state_output_has_te_b_low():
    assert states.allowed_states(_stage("ebufn_4", "A", "Z", "fall", "fall")) == ((("TE_B", 0),),)


@pytest.mark.parametrize("edge, level", [("rise", 1), ("fall", 0)])
def test_a_launch_flop_holds_the_new_level_at_d_with_scan_off(edge, level):
    assert states.allowed_states(_stage("sdfxtp_1", "CLK", "Q", "rise", edge)) == \
        ((("D", level), ("SCD", 0), ("SCE", 0)),)


def test_a_falling_clock_does_not_launch():
    with pytest.raises(StateError, match="does not launch"):
        states.allowed_states(_stage("sdfxtp_1", "CLK", "Q", "fall", "rise"))


def test_an_output_the_cell_does_not_have_fails():
    with pytest.raises(StateError, match="not an output"):
        states.allowed_states(_stage("fa_1", "A", "Y", "rise", "rise"))


def test_the_slowest_state_is_taken_in_either_order_and_the_first_of_equal_ones():
    assert states.slowest_state(("s0", "s1"), (1.0e-10, 1.2e-10)) == 1
    assert states.slowest_state(("s0", "s1"), (1.2e-10, 1.0e-10)) == 0
    assert states.slowest_state(("s0", "s1", "s2"), (1.2e-10, 0.9e-10, 1.2e-10)) == 0


@pytest.mark.parametrize("names, delays", [(("s0", "s1"), (1e-10,)), ((), ()), (("s0", "s1"), (1e-10, None))])
def test_missing_state_delays_fail(names, delays):
    with pytest.raises(StateError):
        states.slowest_state(names, delays)
