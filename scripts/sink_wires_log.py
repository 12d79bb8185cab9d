import argparse
import sys

from retrace_rc import project
from retrace_rc.cells import kit
from retrace_rc.cells.characterize import corner
from retrace_rc.cli import _commit
from retrace_rc.paths.sta import CALCULATORS, sink_wires

# The log of OpenSTA's wire delay and slews at each sink of the nets given, on the datapath at tt, as the
# findings read it. Run after retrace-rc merge --corner tt and retrace-rc spef, from the project root.
parser = argparse.ArgumentParser()
parser.add_argument("nets", nargs="+", metavar="DRIVER=SINK,SINK", help="OpenSTA pin names, a port by its name")
parser.add_argument("--calculator", choices=CALCULATORS, default="dmp_ceff_elmore")
parser.add_argument("--liberty", choices=("working", "shipped"), default="working")
args = parser.parse_args()

if args.liberty == "shipped":
    liberty = kit.shipped_lib(corner("tt").shipped_lib)
else:
    liberty = project.build_dir() / "work" / "tt" / "retrace_tt_work.lib"
spef = project.build_dir() / "spef" / "datapath_mapped" / "datapath_tt.spef"
nets = {driver: sinks.split(",") for driver, _, sinks in (net.partition("=") for net in args.nets)}
command = " ".join(["python scripts/sink_wires_log.py", *sys.argv[1:]])
log, figures = sink_wires(args.calculator, liberty, spef, nets, header=f"made by {command} at commit {_commit()}")
sys.stdout.write(log)
