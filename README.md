# retrace-rc

retrace-rc tells a sky130 user how far OpenSTA's cell and wire delays on sky130_fd_sc_hd are from ngspice. It
re-extracts kit cells from their Magic layouts, characterises them into Liberty with ngspice, and has every library
judged by the sign-off command `signoff`. Later steps write RC trees of a small mapped datapath into SPEF, simulate
OpenSTA's worst paths in ngspice with the same cells and trees, and score the closed-form wire metrics of the
two-moment (D2M) paper against both tools. The wire metrics already run on seeded random trees and lines, and the
paper's RC-line experiment is repeated in ngspice beside its Tables 1 and 2.

Every number in a library or report comes from our own ngspice runs. From the shipped Liberty we read only the header
facts that define how delays are measured (thresholds, slew derate, units, nominal conditions).

## Set-up

From the project root on a machine with the tools below:

```
make demo    # the main job at tt on the committed fragments, 5 to 8 min on 8 cores
make test    # the tests, about 2 min
make libs    # characterisation of every cell of a corner into lib/CORNER/, about 2 h at tt on 8 cores
```

Each target first makes the virtual environment `.venv` and installs the package into it. The tests took 124 s
(`pytest -q` at commit e9b43fc, on the same shared cores as the demo below).

`make demo` runs the steps below and writes nothing that is committed. inv_1 is characterised afresh so that a
Liberty fragment is seen being made, while the libraries are merged from the committed fragments in `lib/tt/`. The
held-out check runs because merge needs it for the committed setup, hold and pulse-width tables. At the end the
demo prints where the fragment and the path report are.

| step | command | writes | wall time (s) |
|---|---|---|---|
| install | `python3 -m venv .venv`, `pip install -e ".[test]"` | `.venv/` | 61 |
| extraction | `retrace-rc extract` | `build/extracted/` | 4 |
| inv_1 | `retrace-rc characterize --corner tt --cells inv_1 --out build/demo/tt` | `build/demo/tt/inv_1.lib` | 33 |
| held-out check | `retrace-rc constraints --corner tt` | `build/constraints/tt/` | 170 |
| merge | `retrace-rc merge --corner tt` | `build/lib/tt/`, `build/work/tt/` | 1 |
| SPEF | `retrace-rc spef --netlist designs/datapath/datapath_mapped.v --out build/spef/datapath_mapped --sta` | `build/spef/datapath_mapped/` | 1 |
| OpenSTA | `retrace-rc sta --corner tt` | `build/sta/tt/` | 1 |
| path correlation | `retrace-rc paths --corner tt --report build/demo/paths_tt.md` | `build/demo/paths_tt.md`, `build/paths/tt/` | 176 |

The times are those of `make demo` on a fresh clone at commit 5f3e5c1, with an empty `HOME` and the default number
of workers, which took 447 s in all. The 8 cores were shared with other runs (a load average of 10 to 15), so the
figures are upper bounds. The path correlation includes path 1 run again at the 0.1 ps step, its longest deck
(151 s in that run). On idle cores the demo took 300 s on a fresh clone at commit 4ad8c05, with the same empty
`HOME`, in which inv_1 took 26.5 s and the held-out check 87.1 s as those commands print them. Its other steps were
not timed apart in that run.

`make libs` is the long run. It extracts the cells, characterises every characterised cell of `CORNER` (tt unless
given, as in `make libs CORNER=ss`) into `lib/CORNER/`, runs the held-out check and merges. At tt the two
flip-flops took 6,408 s of wall time and 44,204 s of ngspice time on 7 workers (`retrace-rc characterize --corner tt
--cells dfxtp_1,sdfxtp_1 --jobs 7` at commit 9668608), most of it their constraint searches. The seven other cells,
whose combinational points run from both starts, took 3,021 s and 17,762 s on 6 workers (`retrace-rc characterize
--corner tt --cells inv_1,nand2_1,clkbuf_8,mux2i_2,a222oi_1,fa_1,ebufn_4 --jobs 6` at commit 1887a67). Both runs
started with an empty cache.
The held-out check took 128 s on 8 workers (at 3215935).

## Tools

| tool | use |
|---|---|
| Python 3.11 | the package, its tests and the command `retrace-rc` |
| ngspice | every simulation, with the kit's combined device models |
| Magic | extraction of the kit cells from their layouts |
| OpenSTA (`sta`) | reads every library; times the datapath, whose paths ngspice then simulates |
| Yosys | reads every library and maps `designs/mapcheck/` with it |
| `signoff` | the project's sign-off of every library we write |

`$PDK_ROOT` must hold sky130A with sky130_fd_sc_hd. The Python dependencies (numpy, scipy, pandas, matplotlib,
networkx, liberty-parser, pytest) come from PyPI; each named package is served there, so none is replaced.

## Sign-off

`signoff run signoff/retrace.toml` judges the merged libraries: OpenSTA and Yosys read them, the logic matches the
transistors, delays and slews agree with fresh ngspice runs on and between grid points, and the median error against
the kit's own tables stays within 10% for extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. What
is not met yet stands in `signoff/pending`, one row each with its reason, and CI prints that list on every run.

## Commands

| command | does |
|---|---|
| `retrace-rc models --corner tt` | writes the corner's device-model include file `build/models/sky130_CORNER.spice` from the kit's section; every deck makes it when it is missing or stale |
| `retrace-rc extract` | C and RC extraction of the nine catalogue cells into `build/extracted/`, with post-checks |
| `retrace-rc characterize --corner tt` | one deck a cell and stage: the max_capacitance ladder and pin capacitance, the max_capacitance search, then up to three refinement rounds; writes `lib/CORNER/CELL.lib` |
| `retrace-rc check --corner tt` | our own checks of the fragments that `signoff` compares only roughly or not at all: pin capacitance by a constant-current second method, each output simulated at its `max_capacitance`, and for a three-state cell its A to Z and enable tables at a grid point and a seeded point between grid points, and its disable tables against a second bench; exits with 1 on a miss that `signoff/pending` does not name |
| `retrace-rc constraints --corner tt` | the held-out check of every committed setup, hold and pulse-width table: seeded off-grid points by a direct bisection, each within 5% or 2 ps of the table; exits with 1 on a miss or on a constraint group it did not reach |
| `retrace-rc merge --corner tt` | reads every table of every fragment, then writes the release library `build/lib/CORNER/retrace_CORNER.lib` (passing cells, less any cell whose row in `signoff/pending` blames the sign-off command with `tool:`) and the working library `build/work/CORNER/retrace_CORNER_work.lib` (every characterised cell); the committed fragments need a passing held-out check as they stand |
| `retrace-rc mapcheck` | maps `designs/mapcheck/mapcheck.v` with a library and fails on any cell left unmapped |
| `retrace-rc report --corner tt` | writes `reports/characterisation_CORNER.md` from the last characterisation, own checks, held-out check and sign-off |
| `retrace-rc spef --netlist FILE` | places and routes a mapped netlist with the tech LEF's R and C, writes its SPEF and reads it back, comparing every R, C and sink Elmore delay; exits with 1 on a miss |
| `retrace-rc sta --corner tt [--calculator NAME] [--liberty shipped]` | OpenSTA's ten worst paths of the datapath read from its full reports, with the `report_dcalc` delay and slew of every cell arc on them, into `build/sta/CORNER/CALCULATOR/paths.csv`; exits with 1 on any warning, violation or line it cannot read |
| `retrace-rc paths --corner tt` | simulates the ten worst paths of `retrace-rc sta` in ngspice, one deck a path built from the SPEF as read back with the extracted cells, replays the slowest stage of the worst path alone from its sampled input and from a ramp, splits the error of each cell stage that misses into OpenSTA's shares and ours by three runs of its driver alone, and writes `reports/paths_CORNER.md` with its error histograms; exits with 1 when a path's arrival misses 10% of ngspice's or a listed miss is not on `signoff/pending` |
| `retrace-rc findings --corner tt` | after `retrace-rc paths` and a whole `signoff run signoff/retrace.toml`: OpenSTA's wire delay at every sink of the path nets, with each delay calculator and with the kit's shipped Liberty, against the path decks' sink probes; the closed-form metrics' scores at those sinks; the stage attribution; the search for trees past the D2M paper's 0.8003; and the kit's tables against our models. Writes `reports/findings_CORNER.md`, and exits with 1 when the replayed sink misses the path deck or our kit median disagrees with signoff's |
| `retrace-rc wires` | the wire-metric gates (closed forms, moments, D2M bound, ngspice against the exact response) and the paper-repeat and ramp studies; writes `reports/wires.md` and exits with 1 when a gate misses |

Simulation results are cached under `build/cache/` by a key over the deck, every model file it reaches, the
`.spiceinit`, the measures the deck may fail, the ngspice version and the parser version, so a rerun simulates only
decks that changed. The own checks are never cached.

An error that a user can cause (an unknown corner or cell, `PDK_ROOT` not set, a missing or garbled input) prints one
line `retrace-rc: error: ...` and exits with 2. A missing input is named with the command that writes it, and a
garbled table in a fragment with its file and line. A gate that misses exits with 1.
