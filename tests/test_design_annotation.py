from pathlib import Path

import pytest

from retrace_rc.design.annotation import AnnotationError, check_annotation
from retrace_rc.design.library import read_library
from retrace_rc.design.netlist import read_netlist
from retrace_rc.design.place import place
from retrace_rc.design.routes import extract, route_design
from retrace_rc.design.spef import write_spef
from retrace_rc.design.techlef import read_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
MAPPED = CASES / "mapcheck_mapped.v"


def design_spef(netlist_path, library, folder):
    tech = read_corner("tt")
    netlist = read_netlist(netlist_path)
    routes, _ = route_design(netlist, place(netlist, tech, 9), [(tech, read_library(library))], 9, 1.5)
    nets = {name: extract(route, tech) for name, route in routes.items()}
    return netlist, write_spef(folder / f"{netlist.module}.spef", netlist.module, nets, netlist.ports, "tt")


@pytest.mark.parametrize("netlist_path", [MAPPED, CASES / "bus.v"], ids=["mapcheck", "bus"])
def test_opensta_annotates_every_net_and_the_spef_reads_clean(working_library, tmp_path, netlist_path):
    netlist, spef = design_spef(netlist_path, working_library, tmp_path)
    result = check_annotation(working_library, netlist_path, netlist.module, spef)
    assert result.messages["netlist"] == result.messages["spef"] == result.messages["report"] == []
    assert (result.unannotated, result.partial, result.drivers) == (0, 0, [])


def test_opensta_reads_library_netlist_and_spef_without_any_warning(working_library, tmp_path):
    netlist, spef = design_spef(MAPPED, working_library, tmp_path)
    assert check_annotation(working_library, MAPPED, netlist.module, spef).clean


def test_a_sink_left_out_of_the_spef_is_reported(working_library, tmp_path):
    netlist, spef = design_spef(MAPPED, working_library, tmp_path)
    text = spef.read_text()
    start = text.index("*D_NET select ")
    end = text.index("*END", start)
    net = text[start:end]
    kept = [line for line in net.splitlines() if "_46_:S" not in line]
    spef.write_text(text[:start] + "\n".join(kept) + "\n" + text[end:])
    result = check_annotation(working_library, MAPPED, netlist.module, spef)
    assert result.partial == 1 and not result.clean
    assert "_46_/S" in result.drivers


def test_a_spef_opensta_cannot_read_stops(working_library, tmp_path):
    netlist, spef = design_spef(MAPPED, working_library, tmp_path)
    spef.write_text(spef.read_text().replace("*END\n", "", 1)[:-200])
    with pytest.raises(AnnotationError, match="stopped in stage spef"):
        check_annotation(working_library, MAPPED, netlist.module, spef)


def test_a_missing_input_stops(working_library, tmp_path):
    with pytest.raises(AnnotationError, match="SPEF .* does not exist"):
        check_annotation(working_library, MAPPED, "mapcheck", tmp_path / "absent.spef")
