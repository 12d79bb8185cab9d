# OpenSTA cases of the datapath

The files were made from the project root. The SPEF is the one that both logs read.

| file | made at | command |
|---|---|---|
| `datapath_tt.spef` | 86eb727 (written again byte for byte at 4b518ea) | `retrace-rc spef --netlist designs/datapath/datapath_mapped.v --out build/spef/datapath_mapped --sta` |
| `datapath_tt_dmp_ceff_elmore.log` | 4b518ea, on the working library of the fragments characterised at 34e8dcd | `retrace-rc sta --corner tt` (its first line names it) |
| `datapath_tt_sinks_dmp_ceff_elmore.log` | aab714b, on the working library merged from `lib/tt/` as at d961f2c and the SPEF above | `python scripts/sink_wires_log.py 'slice[1].sum_driver/Z=slice[1].later_bit.register/D' 'slice[1].operand_driver/Z=slice[1].later_bit.register/D' 'slice[0].second_select/Y=slice[0].operand_driver/A,slice[0].first_bit_adder.adder/B' 'slice[0].first_bit.register/Q=slice[1].later_bit.register/SCD,slice[0].second_select/A1,q[0]' 'a0[0]=slice[0].first_select/A1'` (its first line names it) |
