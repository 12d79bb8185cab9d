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

Two commands, from the project root on a machine with the tools below:

```
make demo    # venv, install, extract the cells, characterise the first cells at tt, merge, print a summary
make test    # venv, install, run the tests
```

`make demo` writes its fragments and libraries under `build/demo/`, so the committed `lib/` stays as it is.
`make libs` characterises into `lib/tt/` and merges into `build/lib/tt/retrace_tt.lib`.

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
| `retrace-rc check --corner tt` | our own checks of the fragments that `signoff` compares only roughly: pin capacitance by a constant-current second method, and each output simulated at its `max_capacitance`; exits with 1 on a miss that `signoff/pending` does not name |
| `retrace-rc constraints --corner tt` | the held-out check of every committed setup, hold and pulse-width table: seeded off-grid points by a direct bisection, each within 5% or 2 ps of the table; exits with 1 on a miss or on a constraint group it did not reach |
| `retrace-rc merge --corner tt` | the release library `build/lib/CORNER/retrace_CORNER.lib` (passing cells) and the working library `build/work/CORNER/retrace_CORNER_work.lib` (every characterised cell) |
| `retrace-rc mapcheck` | maps `designs/mapcheck/mapcheck.v` with a library and fails on any cell left unmapped |
| `retrace-rc report --corner tt` | writes `reports/characterisation_CORNER.md` from the last characterisation, own checks, held-out check and sign-off |
| `retrace-rc spef --netlist FILE` | places and routes a mapped netlist with the tech LEF's R and C, writes its SPEF and reads it back, comparing every R, C and sink Elmore delay; exits with 1 on a miss |
| `retrace-rc sta --corner tt [--calculator NAME] [--liberty shipped]` | OpenSTA's ten worst paths of the datapath read from its full reports, with the `report_dcalc` delay and slew of every cell arc on them, into `build/sta/CORNER/CALCULATOR/paths.csv`; exits with 1 on any warning, violation or line it cannot read |
| `retrace-rc paths --corner tt` | simulates the ten worst paths of `retrace-rc sta` in ngspice, one deck a path built from the SPEF as read back with the extracted cells, replays the slowest stage of the worst path alone from its sampled input and from a ramp, and writes `reports/paths_CORNER.md` with its error histograms; exits with 1 when a path's arrival misses 10% of ngspice's or a listed miss is not on `signoff/pending` |
| `retrace-rc wires` | the wire-metric gates (closed forms, moments, D2M bound, ngspice against the exact response) and the paper-repeat and ramp studies; writes `reports/wires.md` and exits with 1 when a gate misses |

Simulation results are cached under `build/cache/` by a key over the deck, every model file it reaches, the
`.spiceinit`, the measures the deck may fail, the ngspice version and the parser version, so a rerun simulates only
decks that changed. The own checks are never cached.

An error that a user can cause (an unknown corner or cell, `PDK_ROOT` not set, a missing or garbled input) prints one
line `retrace-rc: error: ...` and exits with 2. A gate that misses exits with 1.
