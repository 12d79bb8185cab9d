# Characterisation at tt

Made by `retrace-rc characterize --corner tt --jobs 8` at commit bb16889. Cells were characterised side by side, stage by stage, with
8 workers, and the whole run took 554 s of wall time. The ngspice time of a cell is the sum of its decks, each on one core.

| cell | decks | transients | ngspice s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|
| inv_1 | 4 | 340 | 56 | 3 | A->Y 13x12 | Y 139.8 | pass |
| nand2_1 | 4 | 654 | 114 | 3 | A->Y 13x12, B->Y 12x12 | Y 138.7 | pass |
| clkbuf_8 | 3 | 156 | 93 | 2 | A->X 10x7 | X 1133.2 | pass |
| mux2i_2 | 6 | 1234 | 690 | 3 | A0->Y 11x10, A1->Y 11x10, S->Y when A0&!A1 7x7, S->Y when !A0&A1 9x9 | Y 134.1 | pass |

## Sign-off

`signoff run signoff/retrace.toml` ended with SIGNOFF OPEN after 17 s.
Its kit median error at tt (extracted netlists) is 8.82% over 3312 entries; the median of the same CSV computed here is 8.82%.

The entries are the points that signoff compares, so their count follows the final grids.

| cell | table | median error against the kit (%) |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | cell_fall | 1.6 |
| sky130_fd_sc_hd__clkbuf_8 | cell_rise | 5.6 |
| sky130_fd_sc_hd__clkbuf_8 | fall_transition | 5.3 |
| sky130_fd_sc_hd__clkbuf_8 | rise_transition | 10.6 |
| sky130_fd_sc_hd__inv_1 | cell_fall | 3.4 |
| sky130_fd_sc_hd__inv_1 | cell_rise | 25.8 |
| sky130_fd_sc_hd__inv_1 | fall_transition | 3.9 |
| sky130_fd_sc_hd__inv_1 | rise_transition | 16.0 |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | 5.4 |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | 11.8 |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | 8.4 |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | 16.7 |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 5.1 |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 17.6 |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 6.4 |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 14.1 |
