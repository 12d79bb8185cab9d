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
