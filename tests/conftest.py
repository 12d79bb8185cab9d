from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def working_library(tmp_path_factory):
    """The working library at tt merged from the committed fragments."""
    from retrace_rc.cells import kit
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.header import load_header
    from retrace_rc.cells.merge import merge

    header = load_header(kit.shipped_lib(corner("tt").shipped_lib))
    path = tmp_path_factory.mktemp("work") / "retrace_tt_work.lib"
    merge("tt", header, sorted((ROOT / "lib" / "tt").glob("*.lib")), path, "retrace_tt_work", True)
    return path


@pytest.fixture(scope="session")
def tt_header():
    """The header of the kit's Liberty at tt, which holds the thresholds every measure uses."""
    from retrace_rc.cells import kit
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.header import load_header

    return load_header(kit.shipped_lib(corner("tt").shipped_lib))


@pytest.fixture(scope="session")
def datapath_design(working_library, tt_header):
    """The datapath at tt as the path decks read it: the committed SPEF and the extracted netlists of the cases."""
    from retrace_rc.cells.characterize import corner
    from retrace_rc.cells.models import ensure_corner_models
    from retrace_rc.design.netlist import read_netlist
    from retrace_rc.design.spef import read_spef
    from retrace_rc.paths.cells import read_cells
    from retrace_rc.paths.decks import Design
    from retrace_rc.paths.sdc import read_sdc

    tt = corner("tt")
    cases = ROOT / "tests" / "cases"
    return Design(netlist=read_netlist(ROOT / "designs" / "datapath" / "datapath_mapped.v"),
                  spef=read_spef(cases / "sta" / "datapath_tt.spef"), cells=read_cells(working_library),
                  sdc=read_sdc(ROOT / "designs" / "datapath" / "datapath.sdc"),
                  extracted=cases / "paths" / "extracted", models=str(ensure_corner_models(tt.process)),
                  temp=tt.temp, vdd=tt.vdd, header=tt_header)


@pytest.fixture(scope="session")
def bounds():
    from retrace_rc.project import bounds as project_bounds

    return project_bounds()
