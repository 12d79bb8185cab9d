# OpenSTA cases of the datapath

Both files were made from the project root. The SPEF is the one that the log read.

| file | made at | command |
|---|---|---|
| `datapath_tt.spef` | 86eb727 (written again byte for byte at 4b518ea) | `retrace-rc spef --netlist designs/datapath/datapath_mapped.v --out build/spef/datapath_mapped --sta` |
| `datapath_tt_dmp_ceff_elmore.log` | 4b518ea, on the working library of the fragments characterised at 34e8dcd | `retrace-rc sta --corner tt` (its first line names it) |
