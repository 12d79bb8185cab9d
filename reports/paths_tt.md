# Paths at tt

Made by `retrace-rc sta --corner tt --report reports/paths_tt.md` at commit 86eb727. OpenSTA timed the datapath with the SPEF of its routes and reported its 10 worst paths (dmp_ceff_elmore).

| path | startpoint | endpoint pin | arrival (ns) | slack (ns) |
|---|---|---|---|---|
| 1 | select[0] | slice[3].later_bit.register/D | 3.062101 | 1.835738 |
| 2 | select[0] | carry_out_n | 2.636716 | 1.863284 |
| 3 | select[0] | slice[2].later_bit.register/D | 2.822726 | 2.084174 |
| 4 | select[0] | slice[0].first_bit.register/D | 2.655875 | 2.200776 |
| 5 | select[0] | slice[1].later_bit.register/D | 2.634413 | 2.272411 |
| 6 | slice[3].later_bit.register | q[3] | 0.882287 | 3.617713 |
| 7 | slice[0].first_bit.register | q[0] | 0.508987 | 3.991013 |
| 8 | slice[1].later_bit.register | q[1] | 0.503042 | 3.996958 |
| 9 | slice[2].later_bit.register | q[2] | 0.499112 | 4.000888 |
| 10 | scan_enable | slice[2].later_bit.register/SCE | 0.500441 | 4.323642 |

## Stages by kind

A cell stage runs from an input pin to an output pin of one instance, and a wire stage from a driver or an input port to a sink.

| kind | stages |
|---|---|
| a222oi_1 A2->Y | 5 |
| ebufn_4 A->Z | 4 |
| fa_1 A->COUT | 4 |
| fa_1 A->SUM | 1 |
| fa_1 CIN->COUT | 6 |
| fa_1 CIN->SUM | 3 |
| sdfxtp_1 CLK->Q | 4 |
| wire | 33 |
