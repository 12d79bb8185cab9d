import numpy as np
import pytest

from retrace_rc.cells import grid

# A table whose corners all differ and which is not bilinear, so each axis shows its own error
SLEWS = [0.01e-9, 0.1e-9, 1.0e-9]
LOADS = [1e-15, 10e-15, 100e-15]
VALUES = np.array([[1.0, 4.0, 9.0],
                   [2.0, 7.0, 20.0],
                   [5.0, 11.0, 40.0]]) * 1e-12


def test_bilinear_off_grid_in_both_axes():
    x, y = 0.03e-9, 4e-15
    u = (x - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    v = (y - LOADS[0]) / (LOADS[1] - LOADS[0])
    hand = ((1 - u) * (1 - v) * 1.0 + u * (1 - v) * 2.0 + (1 - u) * v * 4.0 + u * v * 7.0) * 1e-12
    assert grid.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(hand, rel=1e-12, abs=0)


def test_bilinear_in_last_interval_of_both_axes():
    x, y = 0.7e-9, 80e-15
    u = (x - SLEWS[1]) / (SLEWS[2] - SLEWS[1])
    v = (y - LOADS[1]) / (LOADS[2] - LOADS[1])
    hand = ((1 - u) * (1 - v) * 7.0 + u * (1 - v) * 11.0 + (1 - u) * v * 20.0 + u * v * 40.0) * 1e-12
    assert grid.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(hand, rel=1e-12, abs=0)


def test_bilinear_at_the_last_corner():
    assert grid.bilinear(SLEWS, LOADS, VALUES, SLEWS[-1], LOADS[-1]) == pytest.approx(40e-12, rel=1e-6, abs=0)


def test_bilinear_outside_the_table_fails():
    with pytest.raises(grid.GridError):
        grid.bilinear(SLEWS, LOADS, VALUES, 1.1e-9, 5e-15)
    with pytest.raises(grid.GridError):
        grid.bilinear(SLEWS, LOADS, VALUES, 0.05e-9, 0.5e-15)


def test_bilinear_rejects_a_table_of_the_wrong_shape():
    with pytest.raises(grid.GridError):
        grid.bilinear(SLEWS, LOADS, VALUES[:2], 0.05e-9, 5e-15)


def test_geometric_axis_ends_exactly():
    axis = grid.geometric(0.01e-9, 1.5e-9, 7)
    assert axis[0] == 0.01e-9 and axis[-1] == 1.5e-9
    assert axis[3] == pytest.approx(np.sqrt(0.01e-9 * 1.5e-9), rel=1e-12, abs=0)
    with pytest.raises(grid.GridError):
        grid.geometric(1.5e-9, 0.01e-9, 7)


def _flat_tables(value):
    return {name: np.full((3, 3), value) for name in grid.TABLES}


def _centres_with(error, name="cell_rise", cell=(0, 0), base=100e-12):
    centres = {table: np.full((2, 2), base) for table in grid.TABLES}
    centres[name][cell] = base + error
    return centres


@pytest.mark.parametrize("share_of_limit, fails", [(0.999, False), (1.001, True)])
def test_refinement_share_just_either_side(share_of_limit, fails):
    # 100 ps entries: half of 5% of the simulated centre is above half of 2 ps
    share = 0.5 * 0.05 * share_of_limit
    error = share * 100e-12 / (1 - share)
    tables = _flat_tables(100e-12)
    centres = _centres_with(error, base=100e-12)
    _, _, failing = grid.refine(SLEWS, LOADS, tables, centres, 5.0, 2.0, 0.5)
    assert bool(failing) == fails


@pytest.mark.parametrize("share_of_limit, fails", [(0.99, False), (1.01, True)])
def test_refinement_floor_in_picoseconds(share_of_limit, fails):
    # 10 ps entries: half of 2 ps (1 ps) is above half of 5% (0.25 ps)
    tables = _flat_tables(10e-12)
    centres = _centres_with(1e-12 * share_of_limit, base=10e-12)
    _, _, failing = grid.refine(SLEWS, LOADS, tables, centres, 5.0, 2.0, 0.5)
    assert bool(failing) == fails


def test_refinement_inserts_a_row_where_the_slew_axis_bends():
    # the table bends along the slew axis only, so the new point is a slew
    values = np.array([[10.0, 10.0, 10.0], [20.0, 20.0, 20.0], [100.0, 100.0, 100.0]]) * 1e-12
    tables = {name: values for name in grid.TABLES}
    centres = {name: np.array([[15.0, 15.0], [50.0, 50.0]]) * 1e-12 for name in grid.TABLES}
    index_1, index_2, failing = grid.refine(SLEWS, LOADS, tables, centres, 5.0, 2.0, 0.5)
    assert index_2 == LOADS
    assert len(index_1) == 4 and (SLEWS[1] + SLEWS[2]) / 2 in index_1
    assert failing


def test_refinement_inserts_a_column_where_the_load_axis_bends():
    values = np.array([[10.0, 20.0, 100.0]] * 3) * 1e-12
    tables = {name: values for name in grid.TABLES}
    centres = {name: np.array([[15.0, 50.0], [15.0, 50.0]]) * 1e-12 for name in grid.TABLES}
    index_1, index_2, _ = grid.refine(SLEWS, LOADS, tables, centres, 5.0, 2.0, 0.5)
    assert index_1 == SLEWS
    assert len(index_2) == 4 and (LOADS[1] + LOADS[2]) / 2 in index_2


@pytest.mark.parametrize("order", [0, 1])
def test_worst_failing_cell_in_either_order(order):
    small = ("cell_rise", 0, 0, 100e-12, 3e-12, 2.5e-12)
    large = ("cell_fall", 1, 1, 100e-12, 6e-12, 2.5e-12)
    failing = [small, large] if order == 0 else [large, small]
    assert grid.worst(failing) == large


def test_refinement_rejects_a_centre_that_is_not_finite():
    tables = _flat_tables(100e-12)
    centres = _centres_with(np.nan)
    with pytest.raises(grid.GridError):
        grid.refine(SLEWS, LOADS, tables, centres, 5.0, 2.0, 0.5)


# CUT REFINEMENT OF COARSE TABLES
@pytest.mark.parametrize("ratio, parts", [(4.0, 2), (4.01, 3), (9.0, 3), (9.01, 4), (1000.0, 4), (0.0, 2)])
def test_cuts_just_either_side_of_each_count(ratio, parts):
    # twice the part over the limit is the square of the parts needed
    assert grid.cuts(ratio / 2 * 1e-12, 1e-12, 4) == parts


@pytest.mark.parametrize("part, limit, most", [(-1e-12, 1e-12, 4), (np.nan, 1e-12, 4), (1e-12, 0.0, 4),
                                               (1e-12, 1e-12, 1)])
def test_cuts_reject_a_garbled_error(part, limit, most):
    with pytest.raises(grid.GridError):
        grid.cuts(part, limit, most)


AXIS = [1.0, 2.0, 3.0]


def _geometric_cuts(low, high, parts):
    return [low * (high / low) ** (k / parts) for k in range(1, parts)]


def test_cut_points_are_of_equal_ratio():
    points = grid.cut_points(122.47e-12, 1500e-12, 4)
    ratios = [high / low for low, high in zip([122.47e-12] + points, points + [1500e-12])]
    assert ratios == pytest.approx([ratios[0]] * 4, rel=1e-12, abs=0)
    with pytest.raises(grid.GridError):
        grid.cut_points(0.0, 1.0, 2)
    with pytest.raises(grid.GridError):
        grid.cut_points(1.0, 2.0, 1)


def _bowl(along_1_ps, along_2_ps, bump_ps=0.0):
    """A table of 10 ps plus a parabola on each axis. With unit intervals each axis's second-difference term is
    along_k, which is also the error of linear interpolation at the middle of each edge, and every centre misses
    bilinear interpolation by the sum of the two (plus bump_ps), at a limit of 1 ps (half of the 2 ps floor).
    A negative along_k bends the axis the other way."""
    a, b = 4 * along_1_ps, 4 * along_2_ps
    values = np.array([[10 + a * (x - 2) ** 2 + b * (y - 2) ** 2 for y in AXIS] for x in AXIS]) * 1e-12
    centre = np.array([[10 + a * (x - 2) ** 2 + b * (y - 2) ** 2 + bump_ps for y in (1.5, 2.5)]
                       for x in (1.5, 2.5)]) * 1e-12
    return {"rise_constraint": values}, {"rise_constraint": centre}


@pytest.mark.parametrize("order", [0, 1])
def test_refine_cut_cuts_the_axis_with_the_larger_part_by_its_error(order):
    # 3 ps on one axis wants three parts; 0.49 ps on the other is under half the limit
    parts = (3.0, 0.49) if order == 0 else (0.49, 3.0)
    tables, centres = _bowl(*parts)
    index_1, index_2, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    thirds = sorted(AXIS + _geometric_cuts(1.0, 2.0, 3) + _geometric_cuts(2.0, 3.0, 3))
    cut, kept = (index_1, index_2) if order == 0 else (index_2, index_1)
    assert cut == pytest.approx(thirds, rel=1e-12, abs=0)
    assert kept == AXIS
    assert len(failing) == 4 and failing[0][4] == pytest.approx(-3.49e-12, rel=1e-9, abs=0)
    assert failing[0][6] == "centre"


def test_refine_cut_also_halves_the_other_axis_just_past_half_the_limit():
    tables, centres = _bowl(3.0, 0.51)
    index_1, index_2, _ = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert index_1 == pytest.approx(sorted(AXIS + _geometric_cuts(1.0, 2.0, 3) + _geometric_cuts(2.0, 3.0, 3)),
                                    rel=1e-12, abs=0)
    assert index_2 == pytest.approx([1.0, 2 ** 0.5, 2.0, 6 ** 0.5, 3.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("total_ps, fails", [(0.99, False), (1.01, True)])
def test_refine_cut_limit_just_either_side(total_ps, fails):
    tables, centres = _bowl(total_ps / 2, total_ps / 2)
    _, _, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert bool(failing) == fails


def test_refine_cut_stops_at_its_most_parts():
    tables, centres = _bowl(100.0, 0.0)
    index_1, _, _ = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert len(index_1) == 9


def test_refine_cut_fails_a_cell_whose_axes_cancel_at_the_centre():
    # +3 ps along one axis and -3 ps along the other leave the centre exact, while each edge misses by 3 ps
    tables, centres = _bowl(3.0, -3.0)
    index_1, index_2, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert len(failing) == 4 and failing[0][6] == "index_1 edge"
    assert failing[0][4] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert len(index_1) == len(index_2) == 7


@pytest.mark.parametrize("edge_ps, fails", [(0.99, False), (1.01, True)])
def test_refine_cut_edge_estimate_just_either_side(edge_ps, fails):
    tables, centres = _bowl(edge_ps, -edge_ps)
    _, _, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert bool(failing) == fails


def test_refine_cut_shares_an_unexplained_centre_error_between_both_axes():
    # a plane through the grid with a centre 30 ps off: neither second difference explains it
    tables, centres = _bowl(0.0, 0.0, bump_ps=30.0)
    index_1, index_2, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert failing and index_1 == index_2 and len(index_1) == 9


def test_refine_cut_gives_the_rest_of_a_centre_error_to_the_other_axis():
    # 3 ps explained on the first axis and 2.5 ps more at the centre, in the same sense: the second axis takes
    # the rest
    tables, centres = _bowl(3.0, 0.0, bump_ps=-2.5)
    index_1, index_2, _ = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert len(index_1) == 7
    assert len(index_2) == 7                   # cuts(2.5 ps, 1 ps) is three parts


@pytest.mark.parametrize("order", [0, 1])
def test_refine_cut_cuts_an_interval_once_by_the_most_parts_asked(order):
    # two tables ask three and four parts of the same first interval
    three, _ = _bowl(3.0, 0.0)
    four, _ = _bowl(5.0, 0.0)
    _, centres_three = _bowl(3.0, 0.0)
    _, centres_four = _bowl(5.0, 0.0)
    names = ("rise_constraint", "fall_constraint") if order == 0 else ("fall_constraint", "rise_constraint")
    tables = {names[0]: three["rise_constraint"], names[1]: four["rise_constraint"]}
    centres = {names[0]: centres_three["rise_constraint"], names[1]: centres_four["rise_constraint"]}
    index_1, _, _ = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert index_1 == pytest.approx(sorted(AXIS + _geometric_cuts(1.0, 2.0, 4) + _geometric_cuts(2.0, 3.0, 4)),
                                    rel=1e-12, abs=0)


def test_the_five_percent_bound_takes_the_size_of_a_negative_value():
    assert grid.allowed(-67.6e-12, 5.0, 2.0) == pytest.approx(3.38e-12, rel=1e-12, abs=0)


def test_refine_cut_rejects_a_centre_that_is_not_finite_and_a_short_axis():
    tables, centres = _bowl(3.0, 0.0)
    centres["rise_constraint"][1, 0] = np.inf
    with pytest.raises(grid.GridError, match="not finite"):
        grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    with pytest.raises(grid.GridError, match="three points"):
        grid.refine_cut(AXIS[:2], AXIS, {"rise_constraint": np.zeros((2, 3))},
                        {"rise_constraint": np.zeros((1, 2))}, 5.0, 2.0, 0.5, 4)


# CREASES OF TABLES THAT ARE THE LARGER OF TWO CASES
@pytest.mark.parametrize("order", [0, 1])
def test_crease_against_the_hand_figure(order):
    # one case flat at 50 ps, the other rising from 40 to 60 ps along index_1: the larger of the two turns at the
    # middle, where interpolation of the larger corners lies 5 ps above it
    flat = [[50.0, 50.0], [50.0, 50.0]]
    rising = [[40.0, 40.0], [60.0, 60.0]]
    excess, changes = grid.crease([flat, rising] if order == 0 else [rising, flat])
    assert excess == pytest.approx(5.0, rel=1e-12, abs=0)
    assert changes == pytest.approx((20.0, 0.0), rel=1e-12, abs=0)


def test_no_crease_where_one_case_is_the_larger_at_every_corner():
    assert grid.crease([[[50.0, 51.0], [52.0, 53.0]], [[40.0, 40.0], [49.0, 49.0]]]) == (0.0, (0.0, 0.0))


@pytest.mark.parametrize("corners", [
    [[[50.0, 50.0], [50.0, 50.0]]],
    [[[50.0, 50.0], [50.0, 50.0]], [[40.0, 40.0]]],
    [[[50.0, np.nan], [50.0, 50.0]], [[40.0, 40.0], [60.0, 60.0]]],
])
def test_a_garbled_crease_fails(corners):
    with pytest.raises(grid.GridError):
        grid.crease(corners)


def _creased():
    """A 3 by 3 table, in ps, that is the larger of a flat case at 50 and a case rising 20 an interval along
    index_1 from 35; the cases cross three quarters into the first interval."""
    flat = np.full((3, 3), 50.0)
    rising = np.array([[35.0 + 20 * k] * 3 for k in range(3)])
    table = np.maximum(flat, rising)
    centre = np.array([[max(50.0, 35 + 20 * x) for _ in (0, 1)] for x in (0.5, 1.5)])
    return ({"rise_constraint": table * 1e-12}, {"rise_constraint": centre * 1e-12},
            {"rise_constraint": [flat * 1e-12, rising * 1e-12]})


@pytest.mark.parametrize("order", [0, 1])
def test_refine_cut_cuts_across_a_crease_into_parts_that_fall_linearly(order):
    tables, centres, cases = _creased()
    if order == 1:
        cases["rise_constraint"].reverse()
    index_1, index_2, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4, cases)
    # 3.75 ps against 1.25 ps asks six parts, so four; each case is a plane, so the second interval has no bend
    assert index_1 == pytest.approx(sorted(AXIS + _geometric_cuts(1.0, 2.0, 4)), rel=1e-12, abs=0)
    assert index_2 == AXIS
    assert failing[0][6] == "crease" and failing[0][4] == pytest.approx(3.75e-12, rel=1e-9, abs=0)


def test_refine_cut_without_the_cases_sees_no_crease():
    tables, centres, _ = _creased()
    _, _, failing = grid.refine_cut(AXIS, AXIS, tables, centres, 5.0, 2.0, 0.5, 4)
    assert "crease" not in {cell[6] for cell in failing}


@pytest.mark.parametrize("order", [0, 1])
def test_a_crease_on_a_grid_line_fails_no_cell(order):
    # the cases cross exactly at the middle line, and each is a plane: the table's own second difference puts
    # 5 ps at the middle of each edge against 3.5 ps, while interpolation is exact in every cell
    flat = np.full((3, 3), 50.0)
    rising = np.array([[10.0 + 40 * k] * 3 for k in range(3)])
    table = np.maximum(flat, rising)
    centre = np.array([[max(50.0, 10 + 40 * x) for _ in (0, 1)] for x in (0.5, 1.5)])
    cases = [flat * 1e-12, rising * 1e-12]
    if order:
        cases.reverse()
    _, _, failing = grid.refine_cut(AXIS, AXIS, {"rise_constraint": table * 1e-12},
                                    {"rise_constraint": centre * 1e-12}, 5.0, 2.0, 1.0, 4,
                                    {"rise_constraint": cases})
    assert failing == []
