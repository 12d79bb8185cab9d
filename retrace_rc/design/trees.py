from pathlib import Path

from retrace_rc import project
from retrace_rc.cells.kit import KitError
from retrace_rc.design import library as liberty, netlist as verilog, place, routes, techlef
from retrace_rc.wires.tree import TreeError

# mapped designs whose nets join the wire gates
DESIGNS = ("designs/datapath/datapath_mapped.v", "tests/cases/design/mapcheck_mapped.v", "tests/cases/design/bus.v")
SEED = 1


def design_trees(netlists=DESIGNS, corner: str = "tt", library_path: Path | None = None, seed: int = SEED):
    """The RC tree of every routed net of each design at one corner, once for each of its drivers, named
    DESIGN/NET/DRIVER. Nets with no wire are left out, since they have no moments."""
    library_path = Path(library_path or project.build_dir() / "work" / corner / f"retrace_{corner}_work.lib")
    try:
        tech = techlef.read_corner(corner)
        library = liberty.read_library(library_path)
        max_slew_ns = project.bounds()["paths"]["max_slew_ns"]
        named = []
        for path in netlists:
            design = verilog.read_netlist(project.root() / path)
            placement = place.place(design, tech, seed=seed)
            routed, _ = routes.route_design(design, placement, [(tech, library)], seed=seed,
                                            max_slew_ns=max_slew_ns)
            for name, route in sorted(routed.items()):
                rc = routes.extract(route, tech)
                if not rc.edges:
                    continue
                for driver in rc.drivers:
                    named.append((f"{design.module}/{name}/{driver}", rc.tree(driver)))
    except (OSError, KeyError, KitError, techlef.TechLefError, liberty.LibraryError, verilog.NetlistError,
            place.PlaceError, routes.RouteError, TreeError) as error:
        raise project.ProjectError(f"design nets for the wire gates: {str(error).splitlines()[0]}") from None
    return named
