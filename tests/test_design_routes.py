import math
from pathlib import Path

import pytest

from retrace_rc.design.library import LibraryPin, Table, read_library
from retrace_rc.design.netlist import read_netlist
from retrace_rc.design.place import place
from retrace_rc.design.routes import (GRID_UM, SECTION_UM, STRETCH_SHARE, STRETCH_UM, RouteError, bound_check,
                                      extract, hold_back, pin_loads, route_design, route_net)
from retrace_rc.design.techlef import read_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
DRIVER = "sky130_fd_sc_hd__test_driver"
LOAD = "sky130_fd_sc_hd__test_load"


@pytest.fixture(scope="module")
def tech():
    return read_corner("tt")


def library(max_capacitance=1.0, slope=0.0, floor=0.05, capacitance=0.002):
    """A driver whose transition is floor + slope * load (ns, pF) at every input transition."""
    table = Table((0.01, 1.5), (0.0, 2.0), ((floor, floor + 2.0 * slope),) * 2)
    return {DRIVER: {"Y": LibraryPin("Y", "output", 0.0, max_capacitance, False, (table,))},
            LOAD: {"A": LibraryPin("A", "input", capacitance, None, False, ())}}


def two_sinks(near=(10.0, 0.0), far=(60.0, 0.0), reverse=False):
    loads = [("far:A", "li1", *far), ("near:A", "li1", *near)]
    if reverse:
        loads.reverse()
    return [("driver:Y", "li1", 0.0, 0.0), *loads]


CELLS = {"driver:Y": DRIVER, "near:A": LOAD, "far:A": LOAD}


# GEOMETRY

def test_runs_are_cut_into_sections_on_their_own_layers(tech):
    route = route_net("n", [("d:Y", "li1", 0.0, 0.0), ("l:A", "li1", 25.0, 13.0)], drivers=1)
    wires = [piece for piece in route.pieces if piece.length > 0.0]
    assert all(piece.length <= SECTION_UM for piece in wires)
    assert sum(piece.length for piece in wires if piece.layer == "met1") == pytest.approx(25.0, rel=1e-12, abs=0)
    assert sum(piece.length for piece in wires if piece.layer == "met2") == pytest.approx(13.0, rel=1e-12, abs=0)
    assert [piece.layer for piece in route.pieces if piece.length == 0.0] == ["mcon", "mcon", "via", "via"]


def test_a_section_just_past_ten_um_is_cut_in_two(tech):
    route = route_net("n", [("d:Y", "met1", 0.0, 0.0), ("l:A", "met1", 10.005, 0.0)], drivers=1)
    assert [piece.length for piece in route.pieces] == [10.005 / 2, 10.005 / 2]
    route = route_net("n", [("d:Y", "met1", 0.0, 0.0), ("l:A", "met1", 10.0, 0.0)], drivers=1)
    assert [piece.length for piece in route.pieces] == [10.0]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_far_sink_joins_the_nearer_sink_in_either_order(reverse):
    route = route_net("n", two_sinks(reverse=reverse), drivers=1)
    assert route.length_um == pytest.approx(60.0, rel=1e-12, abs=0)


def test_a_pin_on_another_layer_and_coincident_pins_stop():
    with pytest.raises(RouteError, match="on met2"):
        route_net("n", [("d:Y", "met2", 0.0, 0.0), ("l:A", "li1", 5.0, 0.0)], drivers=1)
    with pytest.raises(RouteError, match="same point"):
        route_net("n", [("d:Y", "li1", 1.0, 1.0), ("l:A", "li1", 1.0, 1.0)], drivers=1)


# TWO DRIVERS

def test_a_two_driver_net_is_stored_unrooted_and_its_sink_delays_differ_by_root(tech):
    terminals = [("first:Z", "li1", 0.0, 0.0), ("second:Z", "li1", 80.0, 0.0), ("load:A", "li1", 10.0, 0.0)]
    rc = extract(route_net("bus", terminals, drivers=2), tech)
    with pytest.raises(RouteError, match="name the active one"):
        rc.tree()
    near, far = rc.elmore("first:Z")["load:A"], rc.elmore("second:Z")["load:A"]
    assert far > 2.0 * near > 0.0
    assert rc.tree("second:Z").names[0] == "second:Z"


def test_the_idle_driver_loads_the_net_with_its_off_state_capacitance(tech):
    pins = {"sky130_fd_sc_hd__ebufn_4": {"Z": LibraryPin("Z", "output", 0.0094, 0.26, True, ())},
            LOAD: {"A": LibraryPin("A", "input", 0.002, None, False, ())}}
    terminals = [("first:Z", "li1", 0.0, 0.0), ("second:Z", "li1", 80.0, 0.0), ("load:A", "li1", 10.0, 0.0)]
    route = route_net("bus", terminals, drivers=2)
    route.cells = {"first:Z": "sky130_fd_sc_hd__ebufn_4", "second:Z": "sky130_fd_sc_hd__ebufn_4", "load:A": LOAD}
    loads = pin_loads(extract(route, tech), pins, "first:Z")
    assert loads == {"load:A": pytest.approx(0.002e-12, rel=1e-12, abs=0),
                     "second:Z": pytest.approx(0.0094e-12, rel=1e-12, abs=0)}


# STRETCH BOUNDS

def total_pf(route, tech, pins):
    rc = extract(route, tech)
    return (sum(rc.capacitance.values()) + sum(pin_loads(rc, pins, "driver:Y").values())) / 1e-12


def test_a_stretch_past_max_capacitance_is_held_back(tech):
    pins = library(max_capacitance=0.05)
    stretch = hold_back("n", two_sinks(), 1, CELLS, 1000.0, [(tech, pins)], 1.5)
    assert stretch.held_by == "max_capacitance"
    assert 50.0 < stretch.length_um < 1000.0

    # kept length meets the bound, and one grid step more breaks it
    kept = route_net("n", two_sinks(), 1, stretch.length_um - stretch.routed_um)
    longer = route_net("n", two_sinks(), 1, stretch.length_um - stretch.routed_um + GRID_UM)
    for route in (kept, longer):
        route.cells = CELLS
    assert total_pf(kept, tech, pins) <= 0.05 < total_pf(longer, tech, pins)
    assert bound_check(extract(kept, tech), pins, 1.5) is None
    assert bound_check(extract(longer, tech), pins, 1.5) == "max_capacitance"


def test_a_stretch_past_the_far_end_slew_is_held_back(tech):
    pins = library(max_capacitance=10.0, slope=20.0)
    stretch = hold_back("n", two_sinks(), 1, CELLS, 1000.0, [(tech, pins)], 1.5)
    assert stretch.held_by == "max_slew"
    kept = route_net("n", two_sinks(), 1, stretch.length_um - stretch.routed_um)
    longer = route_net("n", two_sinks(), 1, stretch.length_um - stretch.routed_um + GRID_UM)
    for route in (kept, longer):
        route.cells = CELLS
    assert bound_check(extract(kept, tech), pins, 1.5) is None
    assert bound_check(extract(longer, tech), pins, 1.5) == "max_slew"
    assert total_pf(longer, tech, pins) < 10.0


def test_a_stretch_within_both_bounds_is_kept_whole(tech):
    stretch = hold_back("n", two_sinks(), 1, CELLS, 400.0, [(tech, library())], 1.5)
    assert (stretch.length_um, stretch.held_by) == (400.0, None)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_slowest_sink_decides_the_slew_bound_in_either_order(tech, reverse):
    # Only the far sink, 1.5 mm out on met2, has a wire slew (about 0.19 ns) past a bound of 0.1 ns.
    terminals = two_sinks(near=(1.0, 0.0), far=(0.0, 1500.0), reverse=reverse)
    route = route_net("n", terminals, 1)
    route.cells = CELLS
    rc = extract(route, tech)
    assert bound_check(rc, library(floor=0.0), 0.1) == "max_slew"
    near_only = route_net("n", terminals[:1] + [terminal for terminal in terminals[1:] if terminal[0] == "near:A"], 1)
    near_only.cells = CELLS
    assert bound_check(extract(near_only, tech), library(floor=0.0), 0.1) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_greatest_transition_table_is_used_in_either_order(order):
    tables = [Table((0.01, 1.5), (0.0, 1.0), ((0.1, 0.2), (0.1, 0.2))),
              Table((0.01, 1.5), (0.0, 1.0), ((0.3, 0.5), (0.3, 0.5)))]
    pin = LibraryPin("Y", "output", 0.0, 1.0, False, tuple(tables[index] for index in order))
    assert pin.transition(1.5, 0.5) == pytest.approx(0.4, rel=1e-12, abs=0)


def test_a_driver_without_max_capacitance_stops(tech):
    pins = library()
    pins[DRIVER]["Y"] = LibraryPin("Y", "output", 0.0, None, False, pins[DRIVER]["Y"].transitions)
    route = route_net("n", two_sinks(), 1)
    route.cells = CELLS
    with pytest.raises(RouteError, match="no max_capacitance"):
        bound_check(extract(route, tech), pins, 1.5)


# PLACEMENT AND THE DESIGN

def test_placement_is_seeded_on_the_site_grid(tech):
    netlist = read_netlist(CASES / "mapcheck_mapped.v")
    first, again, other = (place(netlist, tech, seed) for seed in (3, 3, 4))
    assert first.sites == again.sites and first.sites != other.sites
    for name, site in first.sites.items():
        assert math.isclose(site.x / tech.site_width, round(site.x / tech.site_width), abs_tol=1e-9)
        assert math.isclose(site.y / tech.site_height, round(site.y / tech.site_height), abs_tol=1e-9)
        assert site.flipped == (round(site.y / tech.site_height) % 2 == 1)
        assert site.x + first.cells[name].width <= first.width + 1e-9
    rows = {}
    for name, site in first.sites.items():
        rows.setdefault(site.y, []).append((site.x, site.x + first.cells[name].width))
    for spans in rows.values():
        spans.sort()
        assert all(left[1] <= right[0] + 1e-9 for left, right in zip(spans, spans[1:]))


def test_the_design_stretches_its_share_within_the_bounds(tech, working_library):
    netlist = read_netlist(CASES / "mapcheck_mapped.v")
    pins = read_library(working_library)
    routes, stretches = route_design(netlist, place(netlist, tech, 5), [(tech, pins)], seed=5, max_slew_ns=1.5)
    eligible = [name for name, route in routes.items() if all(driver in route.cells for driver in route.drivers)]
    assert len(stretches) == round(STRETCH_SHARE * len(eligible))
    for name, stretch in stretches.items():
        assert STRETCH_UM[0] <= stretch.wanted_um <= STRETCH_UM[1]
        kept = routes[name].length_um
        assert kept == pytest.approx(stretch.length_um if stretch.length_um >= STRETCH_UM[0] else stretch.routed_um,
                                     rel=1e-9, abs=0)
        assert bound_check(extract(routes[name], tech), pins, 1.5) is None


def test_a_two_driver_net_is_stretched_within_the_bounds_of_both_drivers(tech, working_library, monkeypatch):
    from retrace_rc.design import routes as routing

    netlist = read_netlist(CASES / "bus.v")
    pins = read_library(working_library)
    monkeypatch.setattr(routing, "STRETCH_SHARE", 1.0)
    routes, stretches = route_design(netlist, place(netlist, tech, 1), [(tech, pins)], seed=1, max_slew_ns=1.5)
    assert "shared" in stretches and len(routes["shared"].drivers) == 2
    assert routes["shared"].length_um > stretches["shared"].routed_um
    assert bound_check(extract(routes["shared"], tech), pins, 1.5) is None
    # the far sink's Elmore delay differs by root once the net is stretched
    rc = extract(routes["shared"], tech)
    first, second = (rc.elmore(driver) for driver in rc.drivers)
    assert first != second


def test_a_bus_with_a_driver_that_is_not_three_state_stops(tech, working_library, tmp_path):
    text = (CASES / "bus.v").read_text().replace("sky130_fd_sc_hd__ebufn_4 second_driver (\n    .A(second),\n"
                                                 "    .TE_B(second_off),\n    .Z(shared)",
                                                 "sky130_fd_sc_hd__inv_1 second_driver (\n    .A(second),\n"
                                                 "    .Y(shared)")
    path = tmp_path / "bus.v"
    path.write_text(text.replace("  input second_off;\n  wire second_off;\n", "").replace(" second_off,", ""))
    netlist = read_netlist(path)
    with pytest.raises(RouteError, match="not three-state"):
        route_design(netlist, place(netlist, tech, 1), [(tech, read_library(working_library))], 1, 1.5)


# GARBLED INPUTS

def test_a_missing_or_garbled_library_fails(tmp_path, working_library):
    from retrace_rc.design.library import LibraryError

    with pytest.raises(LibraryError, match="cannot read Liberty"):
        read_library(tmp_path / "absent.lib")
    text = working_library.read_text()
    garbled = tmp_path / "garbled.lib"
    inv_1 = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    limit = text.index("max_capacitance : ", inv_1) + len("max_capacitance : ")
    garbled.write_text(text[:limit] + "-" + text[limit:])
    with pytest.raises(LibraryError, match=r"sky130_fd_sc_hd__inv_1/Y max_capacitance is -0\.\d+, which is not"):
        read_library(garbled)
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(LibraryError, match="does not parse as Liberty"):
        read_library(garbled)


def test_a_cell_pin_without_a_shape_fails(tmp_path):
    from retrace_rc.cells import kit
    from retrace_rc.design.place import PlaceError, read_cell_shape

    text = kit.lef_path().read_text()
    start = text.index("MACRO sky130_fd_sc_hd__inv_1\n")
    end = text.index("END sky130_fd_sc_hd__inv_1\n", start)
    macro = text[start:end + len("END sky130_fd_sc_hd__inv_1\n")]
    pin_start = macro.index("  PIN A\n")
    lef = tmp_path / "cells.lef"
    lef.write_text(macro[:pin_start] + macro[pin_start:].replace("LAYER li1 ;", "LAYER met3 ;", 1))
    with pytest.raises(PlaceError, match="pin A of sky130_fd_sc_hd__inv_1 .* has no rectangle on li1 or met1"):
        read_cell_shape("inv_1", lef)
