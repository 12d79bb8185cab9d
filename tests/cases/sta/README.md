# OpenSTA cases of the datapath

Both files were made at commit 86eb727 from the project root. The SPEF is the one that the log read.

| file | command |
|---|---|
| `datapath_tt.spef` | `retrace-rc spef --netlist designs/datapath/datapath_mapped.v --out build/spef/datapath_mapped --sta` |
| `datapath_tt_dmp_ceff_elmore.log` | `retrace-rc sta --corner tt --report reports/paths_tt.md` (its first line names it) |
