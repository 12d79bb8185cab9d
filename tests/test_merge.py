import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from retrace_rc.cells.header import load_header
from retrace_rc.cells.liberty import write_fragment
from retrace_rc.cells.merge import MergeError, check_tables, merge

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
    assert sorted(str(group.args[0].value) for group in library.get_groups("lu_table_template")) == \
        ["retrace_delay_3", "retrace_delay_3x3"]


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


# TABLES THAT DO NOT READ
def plant(path, old, new, occurrence=0):
    """Replace one occurrence of a text in a fragment, and return the line it is on."""
    text = path.read_text(encoding="utf-8")
    start = -1
    for _ in range(occurrence + 1):
        start = text.index(old, start + 1)
    path.write_text(text[:start] + new + text[start + len(old):], encoding="utf-8")
    return text.count("\n", 0, start) + 1


BAD_TABLES = [
    ("garbage", '"0.060123457, 0.13024682, 0.36135791"', '"0.060123457, garbage, 0.36135791"', 0,
     r"cell_rise \(retrace_delay_3x3\): values: 'garbage' is not a number"),
    ("short row", '"0.060123457, 0.13024682, 0.36135791"', '"0.060123457, 0.13024682"', 0,
     "a row of values has 2 columns but index_2 has 3"),
    ("missing row", '"0.020134567, 0.080246813, 0.31357913", \\\n          ', "", 0,
     "values has 2 rows but index_1 has 3"),
    ("index_1 not increasing", '"0.01, 0.3, 1.5"', '"0.01, 1.5, 0.3"', 1,
     r"cell_fall \(retrace_delay_3x3\): index_1 does not increase"),
    ("index_2 repeated", '"0.0005, 0.01, 0.05"', '"0.0005, 0.01, 0.01"', 0, "index_2 does not increase"),
    ("index longer than its template", '"0.0005, 0.01, 0.05"', '"0.0005, 0.01, 0.05, 0.1"', 0,
     "index_2 has 4 values but template retrace_delay_3x3 has 3"),
    ("infinite", '"0.16012346, 0.24024681, 0.49135792"', '"0.16012346, inf, 0.49135792"', 0,
     "values: inf is not a finite number"),
    ("not a number", '"0.14012346, 0.20024681, 0.38135792"', '"0.14012346, 0.20024681, nan"', 0,
     r"cell_fall \(retrace_delay_3x3\): values: nan is not a finite number"),
    ("unknown template", "cell_rise (retrace_delay_3x3)", "cell_rise (nokit_3x3)", 0,
     "template nokit_3x3 is not one that merge declares"),
]


@pytest.mark.parametrize("old, new, occurrence, says", [case[1:] for case in BAD_TABLES],
                         ids=[case[0] for case in BAD_TABLES])
def test_table_that_does_not_read_is_named_with_file_and_line(tmp_path, header, fragments, old, new, occurrence,
                                                                says):
    line = plant(fragments[0], old, new, occurrence)
    with pytest.raises(MergeError, match=rf"^{re.escape(str(fragments[0]))}:{line}: pin Y, related_pin A, "
                                         rf"combinational, .*{says}"):
        merge("tt", header, fragments, tmp_path / "out.lib", "retrace_tt", False)
    assert not (tmp_path / "out.lib").exists()


def test_table_of_a_miss_left_out_of_the_release_library_is_read_too(tmp_path, header, fragments):
    line = plant(fragments[2], '"0.060123457, 0.13024682, 0.36135791"', '"0.060123457, garbage, 0.36135791"')
    with pytest.raises(MergeError, match=rf"^{re.escape(str(fragments[2]))}:{line}: .*'garbage' is not a number"):
        merge("tt", header, fragments, tmp_path / "out.lib", "retrace_tt", False)


def test_scalar_table_with_two_values_is_named(tmp_path, header, fragments):
    line = plant(fragments[1], '"0"', '"0, 0"')
    with pytest.raises(MergeError, match=rf"^{re.escape(str(fragments[1]))}:{line}: pin Z, related_pin TE_B, "
                                         "three_state_disable, rise_transition \\(scalar\\): a row of values has 2 "
                                         "columns but a scalar has 1"):
        merge("tt", header, fragments, tmp_path / "out.lib", "retrace_tt", False)


def test_every_committed_fragment_reads(tmp_path, header):
    committed = sorted((Path(__file__).parents[1] / "lib" / "tt").glob("*.lib"))
    assert committed
    for path in committed:
        assert check_tables(path.read_text(encoding="utf-8"), path)


# ONE-DIMENSIONAL DISABLE TABLE
@pytest.fixture
def line_disable(tmp_path, header):
    """ebufn_4 as the writer gives it, with its disable delays over input_net_transition alone."""
    return fragment(tmp_path / "line", header, model("ebufn_4"))


def test_one_dimensional_disable_table_gets_its_template(tmp_path, header, line_disable):
    assert "cell_rise (retrace_delay_3) {" in line_disable.read_text(encoding="utf-8")
    out = tmp_path / "retrace_tt_work.lib"
    merge("tt", header, [line_disable], out, "retrace_tt_work", True)
    library = parse_liberty(out.read_text(encoding="utf-8"))
    names = sorted(str(group.args[0].value) for group in library.get_groups("lu_table_template"))
    assert names == ["retrace_delay_3", "retrace_delay_3x3"]
    template = library.get_group("lu_table_template", "retrace_delay_3")
    assert template["variable_1"] == "input_net_transition" and "variable_2" not in template
    assert len(template.get_array("index_1")[0]) == 3 and "index_2" not in template


def test_one_dimensional_disable_table_with_an_index_2_is_named(tmp_path, header, line_disable):
    line = plant(line_disable, '"0.01, 0.3, 1.5" \\\n        );\n        values',
                 '"0.01, 0.3, 1.5" \\\n        );\n        index_2 ("0.01");\n        values')
    with pytest.raises(MergeError, match=rf"^{re.escape(str(line_disable))}:{line + 2}: pin Z, related_pin TE_B, "
                                         r"three_state_disable, cell_rise \(retrace_delay_3\): index_2 is not an axis "
                                         "of template retrace_delay_3"):
        merge("tt", header, [line_disable], tmp_path / "out.lib", "retrace_tt_work", True)


def test_opensta_reads_and_interpolates_the_one_dimensional_disable_table(tmp_path, header, line_disable):
    out = tmp_path / "retrace_tt_work.lib"
    merge("tt", header, [line_disable], out, "retrace_tt_work", True)
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, enable_n, z);\n  input a, enable_n;\n  output z;\n"
                       "  sky130_fd_sc_hd__ebufn_4 driver (.A(a), .TE_B(enable_n), .Z(z));\nendmodule\n")
    script = tmp_path / "disable.tcl"
    script.write_text(f"read_liberty {out}\nread_verilog {netlist}\nlink_design top\n"
                      "set_input_transition 0.1 [all_inputs]\nset_load 0.01 [get_ports z]\n"
                      "report_dcalc -digits 6 -from driver/TE_B -to driver/Z\n")
    run = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^\s*(Warning|Error)", log, re.M), log

    # at 0.1 ns, between the index points 0.01 and 0.3 ns, each disable delay lies on the line between its two
    arc = next(arc for arc in model("ebufn_4")["arcs"] if arc["timing_type"] == "three_state_disable")
    assert arc["index_1_s"][:2] == [1e-11, 3e-10]
    share = (0.1 - 0.01) / (0.3 - 0.01)
    expected = [1e9 * (arc[name][0] + share * (arc[name][1] - arc[name][0])) for name in ("cell_rise", "cell_fall")]
    disable = log[log.index("Arc type: tristate disable"):log.index("Arc type: tristate enable")]
    found = [float(value) for value in re.findall(r"^Delay = (\S+)$", disable, re.M)]
    assert found == pytest.approx(expected, abs=1e-6)
