import re
from pathlib import Path

import pytest

from retrace_rc.design.netlist import NetlistError, read_netlist

CASES = Path(__file__).resolve().parent / "cases" / "design"


def test_the_mapped_netlist_reads_with_bus_bits_and_pins():
    netlist = read_netlist(CASES / "mapcheck_mapped.v")
    assert netlist.module == "mapcheck"
    assert netlist.ports["a[3]"] == "input" and netlist.ports["all_high_n"] == "output"
    assert len(netlist.ports) == 16
    assert netlist.instances["_37_"].cell == "sky130_fd_sc_hd__inv_1"
    assert netlist.instances["_37_"].pins == {"A": "a[2]", "Y": "_00_"}
    nets = netlist.nets()
    assert sorted(nets["select"])[0] == ("_46_", "S") and ("select", "") in nets["select"]


def test_a_two_driver_net_keeps_both_drivers():
    nets = read_netlist(CASES / "bus.v").nets()
    assert sorted(nets["shared"]) == [("far_load", "A"), ("first_driver", "Z"), ("near_load", "A"),
                                      ("second_driver", "Z")]


def garbled(tmp_path, old, new):
    text = (CASES / "bus.v").read_text()
    assert old in text
    path = tmp_path / "garbled.v"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("  wire shared;\n", "  wire shared;\n  assign near = shared;\n", "line 16: assign statements are not read"),
    (".A(first),", ".A(firsts),", "line 16: instance first_driver: net firsts is not declared"),
    (".A(first),", ".A({first, second}),", "pin A connects '{first, second}', which is not one net bit"),
    (".A(first),", ".A(first[0]),", "first is not a bus"),
    (".A(first),", ".A(first),\n    .A(second),", "pin A is connected twice"),
    ("endmodule", "", "does not close with endmodule"),
    ("  output far;\n", "", "far has no direction"),
    ("  sky130_fd_sc_hd__ebufn_4 second_driver (", "  sky130_fd_sc_hd__ebufn_4 first_driver (",
     "instance first_driver appears twice"),
])
def test_a_garbled_netlist_fails_with_its_line_or_name(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(garbled(tmp_path, old, new))


def test_a_bit_outside_its_bus_fails(tmp_path):
    text = (CASES / "mapcheck_mapped.v").read_text().replace(".A(a[2]),", ".A(a[4]),", 1)
    path = tmp_path / "outside.v"
    path.write_text(text)
    with pytest.raises(NetlistError, match=re.escape("bit 4 is outside a[3:0]")):
        read_netlist(path)


def test_a_constant_pin_is_left_out_of_the_nets(tmp_path):
    netlist = read_netlist(garbled(tmp_path, ".TE_B(first_off),", ".TE_B(1'h0),"))
    assert "TE_B" not in netlist.instances["first_driver"].pins
    assert ("first_driver", "TE_B") not in [entry for net in netlist.nets().values() for entry in net]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read netlist"):
        read_netlist(tmp_path / "absent.v")
