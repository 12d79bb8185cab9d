# Characterisation at tt

Made by `retrace-rc characterize --corner tt --jobs 8` at commit 8213762. Cells were characterised side by side, one deck a cell at each
stage, with 8 workers; the whole run took 757 s of wall time.
The ngspice time of a cell is the sum of its decks, each on one core.

| cell | decks | transients | ngspice s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|
| inv_1 | 4 | 340 | 64 | 3 | A->Y 13x12 | Y 139.8 | pass |
| nand2_1 | 4 | 654 | 136 | 3 | A->Y 13x12, B->Y 12x12 | Y 138.7 | pass |
| clkbuf_8 | 3 | 156 | 119 | 2 | A->X 10x7 | X 1133.2 | pass |
| mux2i_2 | 4 | 1150 | 755 | 3 | A0->Y 10x10, A1->Y 10x10, S->Y when A0&!A1 7x7, S->Y when !A0&A1 9x9 | Y 134.1 | pass |

## Sign-off

`signoff run signoff/retrace.toml` ended with SIGNOFF OPEN after 4 s.
Its kit median error at tt (extracted netlists) is 8.38% over 3240 entries; the median of the same CSV computed here is 8.38%.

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
| sky130_fd_sc_hd__mux2i_2 | cell_fall | 5.2 |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | 11.5 |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | 8.3 |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | 14.7 |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 5.1 |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 17.6 |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 6.4 |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 14.1 |
