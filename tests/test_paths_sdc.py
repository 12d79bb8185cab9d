from pathlib import Path

import pytest

from retrace_rc.paths.cells import CellsError, read_cells
from retrace_rc.paths.sdc import SdcError, read_sdc

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "designs" / "datapath" / "datapath.sdc"


def test_the_datapath_sdc_gives_the_clock_and_the_output_load():
    sdc = read_sdc(SDC)
    assert (sdc.clock_port, sdc.period_ns, sdc.clock_transition_ns, sdc.output_load_pf) == ("clk", 5.0, 0.05, 0.005)
    assert sdc.clock_edges == ((0.0, "rise"), (2.5, "fall"))


def _write(tmp_path, text):
    path = tmp_path / "case.sdc"
    path.write_text(text)
    return path


CLOCK = "create_clock -name clk -period 5.0 [get_ports clk]\nset_input_transition 0.05 [get_ports clk]\n"


@pytest.mark.parametrize("text, reason", [
    (CLOCK + "set_load 0.005 [all_outputs]\nset_clock_uncertainty 0.1 [all_clocks]\n", "is not read here"),
    ("create_clock -period 5 -waveform {0 1} [get_ports clk]\n", "waveform"),
    (CLOCK, "no set_load"),
    ("set_load 0.005 [all_outputs]\n", "no create_clock"),
    (CLOCK + "set_load 0.0o5 [all_outputs]\n", "not a number"),
    (CLOCK + "set_load -0.005 [all_outputs]\n", "negative"),
    (CLOCK + "set_load 0.005 [get_ports q]\n", "other than all outputs"),
    (CLOCK.replace("0.05 [get_ports clk]", "0.05 [get_ports b]") + "set_load 0.005 [all_outputs]\n",
     "not the clock port"),
])
def test_a_constraint_not_understood_fails(tmp_path, text, reason):
    with pytest.raises(SdcError, match=reason):
        read_sdc(_write(tmp_path, text))


def test_a_missing_sdc_fails(tmp_path):
    with pytest.raises(SdcError, match="cannot read"):
        read_sdc(tmp_path / "none.sdc")


# LIBRARY VIEW
def test_the_library_view_holds_pin_capacitances_and_table_ranges(working_library):
    cells = read_cells(working_library)
    fa = cells["sky130_fd_sc_hd__fa_1"]
    assert fa.pins["A"].direction == "input" and fa.pins["A"].rise_pf > 0 and fa.pins["A"].fall_pf > 0
    assert fa.pins["SUM"].rise_pf is None
    assert len(fa.arcs_between("A", "SUM")) == 2
    [arc] = fa.arcs_between("A", "COUT")
    assert arc.slews_ns[0] < arc.slews_ns[1] and arc.loads_pf[0] < arc.loads_pf[1]
    assert cells["sky130_fd_sc_hd__ebufn_4"].pins["Z"].rise_pf > 0


def test_a_library_that_does_not_parse_or_lacks_a_pin_capacitance_fails(tmp_path):
    with pytest.raises(CellsError, match="cannot read"):
        read_cells(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { pin (A) { direction : input ; }")
    with pytest.raises(CellsError, match="does not parse"):
        read_cells(garbled)
    missing = tmp_path / "missing.lib"
    missing.write_text('library (x) { cell (y) { pin (A) { direction : input ; rise_capacitance : 0.001 ; } } }\n')
    with pytest.raises(CellsError, match="fall_capacitance"):
        read_cells(missing)
