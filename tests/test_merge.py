import json
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from retrace_rc.cells.header import load_header
from retrace_rc.cells.liberty import write_fragment
from retrace_rc.cells.merge import MergeError, merge

CASES = Path(__file__).parent / "cases" / "liberty"
LIB_DIR = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
MISS = "miss: cell_rise 7.2% at 0.3 ns and 10 fF"


@pytest.fixture(scope="module")
def header():
    return load_header(LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def model(name, **changes):
    entry = json.loads((CASES / f"{name}.model.json").read_text(encoding="utf-8"))
    entry.update(changes)
    return entry


def fragment(folder, header, entry):
    path = folder / f"{entry['short']}.lib"
    write_fragment(entry, header, path, "retrace-rc tests")
    return path


@pytest.fixture
def fragments(tmp_path, header):
    folder = tmp_path / "lib" / "tt"
    return [
        fragment(folder, header, model("inv_1")),
        fragment(folder, header, model("ebufn_4")),
        fragment(folder, header, model("inv_1", cell="sky130_fd_sc_hd__inv_2", short="inv_2", verdict=MISS)),
    ]


def cell_names(path):
    return [group.args[0].value for group in parse_liberty(path.read_text(encoding="utf-8")).get_groups("cell")]


# RELEASE AND WORKING LIBRARIES

def test_miss_is_left_out_of_release_and_kept_in_work(tmp_path, header, fragments):
    release = tmp_path / "retrace_tt.lib"
    work = tmp_path / "retrace_tt_work.lib"
    assert merge("tt", header, fragments, release, "retrace_tt", False) == \
        ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_4"]
    assert merge("tt", header, fragments, work, "retrace_tt_work", True) == \
        ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__inv_2"]
    assert cell_names(release) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_4"]
    assert cell_names(work) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__inv_2"]
    assert MISS not in release.read_text(encoding="utf-8")


def test_library_header_comes_from_the_shipped_header(tmp_path, header, fragments):
    out = tmp_path / "retrace_tt.lib"
    merge("tt", header, fragments, out, "retrace_tt", False)
    library = parse_liberty(out.read_text(encoding="utf-8"))
    assert library.args == ["retrace_tt"]
    assert library["delay_model"] == "table_lookup"
    assert library["time_unit"].value == "1ns"
    assert library["capacitive_load_unit"][0] == 1.0 and library["capacitive_load_unit"][1] == "pf"
    assert library["voltage_unit"].value == "1V" and library["pulling_resistance_unit"].value == "1kohm"
    for name in ("input_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                 "slew_upper_threshold_pct_fall", "slew_derate_from_library", "default_max_transition",
                 "nom_process", "nom_voltage", "nom_temperature"):
        assert library[name] == getattr(header, name)
    conditions = library.get_group("operating_conditions")
    assert conditions.args[0].value == "tt_025C_1v80"
    assert (conditions["voltage"], conditions["process"], conditions["temperature"]) == (1.8, 1.0, 25.0)
    assert library.get_attributes("voltage_map") == [["VPWR", 1.8], ["VGND", 0.0], ["VPB", 1.8], ["VNB", 0.0]]
    template = library.get_group("lu_table_template", "retrace_delay_3x3")
    assert (template["variable_1"], template["variable_2"]) == \
        ("input_net_transition", "total_output_net_capacitance")
    assert [len(template.get_array(axis)[0]) for axis in ("index_1", "index_2")] == [3, 3]
    assert len(library.get_groups("lu_table_template")) == 1


def test_ss_library_maps_its_own_voltage(tmp_path):
    header = load_header(LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib")
    path = fragment(tmp_path / "lib" / "ss", header, model("inv_1", corner="ss"))
    out = tmp_path / "retrace_ss.lib"
    merge("ss", header, [path], out, "retrace_ss", False)
    library = parse_liberty(out.read_text(encoding="utf-8"))
    assert library.get_attributes("voltage_map") == [["VPWR", 1.6], ["VGND", 0.0], ["VPB", 1.6], ["VNB", 0.0]]
    assert library.get_group("operating_conditions").args[0].value == "ss_100C_1v60"


# BROKEN FRAGMENTS

def test_fragment_that_does_not_parse_is_named(tmp_path, header, fragments):
    broken = fragments[1]
    text = broken.read_text(encoding="utf-8")
    broken.write_text(text[: text.rindex("}")], encoding="utf-8")
    with pytest.raises(MergeError, match=f"{broken}: the fragment does not parse"):
        merge("tt", header, fragments, tmp_path / "out.lib", "retrace_tt", False)
    assert not (tmp_path / "out.lib").exists()


def test_fragment_without_verdict_is_named(tmp_path, header, fragments):
    text = fragments[0].read_text(encoding="utf-8")
    fragments[0].write_text(text.replace("/* verdict: pass */\n", ""), encoding="utf-8")
    with pytest.raises(MergeError, match=f"{fragments[0]}: expected one verdict comment"):
        merge("tt", header, fragments, tmp_path / "out.lib", "retrace_tt", False)


def test_fragment_of_another_corner_is_named(tmp_path, header, fragments):
    entry = model("inv_1", corner="ss", cell="sky130_fd_sc_hd__inv_4", short="inv_4")
    other = fragment(tmp_path / "lib" / "ss", header, entry)
    with pytest.raises(MergeError, match=f"{other}: the fragment is for corner ss, not tt"):
        merge("tt", header, fragments + [other], tmp_path / "out.lib", "retrace_tt", False)


def test_repeated_cell_is_named(tmp_path, header, fragments):
    again = fragment(tmp_path / "again", header, model("inv_1"))
    with pytest.raises(MergeError, match=f"{again}: cell sky130_fd_sc_hd__inv_1 is also in {fragments[0]}"):
        merge("tt", header, fragments + [again], tmp_path / "out.lib", "retrace_tt", False)


def test_missing_fragment_is_named(tmp_path, header, fragments):
    missing = tmp_path / "lib" / "tt" / "nokit.lib"
    with pytest.raises(MergeError, match=f"{missing}: cannot read"):
        merge("tt", header, fragments + [missing], tmp_path / "out.lib", "retrace_tt", False)


@pytest.mark.parametrize("name, paths", [("retrace-tt", None), ("retrace_tt", [])])
def test_bad_library_name_or_no_fragments_fail(tmp_path, header, fragments, name, paths):
    with pytest.raises(MergeError):
        merge("tt", header, fragments if paths is None else paths, tmp_path / "out.lib", name, False)


# TABLES OF OTHER SHAPES
def _reshaped(name, cell, function, slews, loads):
    entry = model(name, cell=f"sky130_fd_sc_hd__{cell}", short=cell)
    entry["pins"][1]["function"] = function
    arc = entry["arcs"][0]
    arc["timing_sense"] = "positive_unate" if "!" not in function else "negative_unate"
    arc["index_1_s"] = [1e-11 * 3**k for k in range(slews)]
    arc["index_2_f"] = [5e-16 * 4**k for k in range(loads)]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc[table] = [[(1 + i + 2 * j) * 1e-11 for j in range(loads)] for i in range(slews)]
    return entry


def test_tables_of_unequal_shapes_get_their_own_templates_and_map(tmp_path, header):
    from retrace_rc.cells.mapcheck import mapcheck

    folder = tmp_path / "lib" / "tt"
    inverter = _reshaped("inv_1", "inv_1", "!A", 5, 4)
    buffer = _reshaped("inv_1", "buf_1", "A", 4, 6)
    paths = [fragment(folder, header, inverter), fragment(folder, header, buffer)]
    nand = model("inv_1", cell="sky130_fd_sc_hd__nand2_1", short="nand2_1")
    nand["pins"] = [dict(nand["pins"][0]), dict(nand["pins"][0], name="B"), dict(nand["pins"][1], function="!(A&B)")]
    second = dict(nand["arcs"][0], related_pin="B")
    nand["arcs"].append(second)
    paths.append(fragment(folder, header, nand))

    out = tmp_path / "retrace_tt.lib"
    merge("tt", header, paths, out, "retrace_tt", False)
    library = parse_liberty(out.read_text(encoding="utf-8"))
    names = sorted(str(group.args[0].value) for group in library.get_groups("lu_table_template"))
    assert names == ["retrace_delay_3x3", "retrace_delay_4x6", "retrace_delay_5x4"]

    counts = mapcheck(out, Path(__file__).parents[1] / "tests" / "cases" / "design" / "mapcheck.v", tmp_path / "map")
    assert set(counts) <= {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"}
