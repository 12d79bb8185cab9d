# Characterisation at tt

Made by `retrace-rc characterize --corner tt --jobs 8` at commit 7bad9ae. Cells were characterised side by side, stage by stage, with
8 workers, and the whole run took 652 s of wall time. The ngspice time of a cell is the sum of its decks, each on one core.

| cell | decks | transients | ngspice s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|
| inv_1 | 5 | 341 | 85 | 3 | A->Y 13x12 | Y 136.2 | pass |
| nand2_1 | 5 | 656 | 144 | 3 | A->Y 13x12, B->Y 12x12 | Y 135.1 | pass |
| clkbuf_8 | 4 | 157 | 131 | 2 | A->X 10x7 | X 1104.6 | pass |
| mux2i_2 | 7 | 1240 | 808 | 3 | A0->Y 11x10, A1->Y 11x10, S->Y when A0&!A1 7x7, S->Y when !A0&A1 9x9 | Y 130.4 | pass |

## Sign-off

`signoff run signoff/retrace.toml` ended with SIGNOFF OPEN after 20 s.
Its kit median error at tt (extracted netlists) is 8.85% over 3312 entries; the median of the same CSV computed here is 8.85%.

The entries are the points that signoff compares, so their count follows the final grids.

| cell | table | median error against the kit (%) |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | cell_fall | 1.6 |
| sky130_fd_sc_hd__clkbuf_8 | cell_rise | 5.6 |
| sky130_fd_sc_hd__clkbuf_8 | fall_transition | 5.3 |
| sky130_fd_sc_hd__clkbuf_8 | rise_transition | 10.5 |
| sky130_fd_sc_hd__inv_1 | cell_fall | 3.5 |
| sky130_fd_sc_hd__inv_1 | cell_rise | 25.9 |
| sky130_fd_sc_hd__inv_1 | fall_transition | 3.9 |
| sky130_fd_sc_hd__inv_1 | rise_transition | 15.8 |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | 5.4 |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | 11.7 |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | 8.4 |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | 16.7 |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 5.1 |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 17.6 |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 6.4 |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 13.9 |

## Own checks

Made by `retrace-rc check --corner tt --jobs 8` at commit 7bad9ae on the fragments of lib/tt, in 25 s of wall time with 8 workers.
Each input is swung by a constant current and C = I t / V is compared with the written rise and fall
capacitance apart. Each output is simulated at its written `max_capacitance` with the slowest input ramp,
every arc and side state, and the worst transition is read from the waveform and held in the band.

| cell | pin | rise written (fF) | rise measured (fF) | rise error (%) | fall written (fF) | fall measured (fF) | fall error (%) | bound (%) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| inv_1 | A | 2.4218 | 2.4213 | -0.02 | 2.4228 | 2.4143 | -0.35 | 10 | pass |
| nand2_1 | A | 2.4831 | 2.4769 | -0.25 | 2.4839 | 2.4742 | -0.39 | 10 | pass |
| nand2_1 | B | 2.4256 | 2.4246 | -0.04 | 2.4034 | 2.3828 | -0.86 | 10 | pass |
| clkbuf_8 | A | 4.2468 | 4.2454 | -0.03 | 4.2490 | 4.2256 | -0.55 | 10 | pass |
| mux2i_2 | A0 | 4.8256 | 4.8183 | -0.15 | 4.8206 | 4.7829 | -0.78 | 10 | pass |
| mux2i_2 | A1 | 4.7357 | 4.7264 | -0.20 | 4.7345 | 4.6938 | -0.86 | 10 | pass |
| mux2i_2 | S | 6.9633 | 6.9504 | -0.18 | 6.9104 | 6.9082 | -0.03 | 10 | pass |

| cell | output | max_capacitance (fF) | worst transition (ns) | band (ns) | worst at | verdict |
| --- | --- | ---: | ---: | --- | --- | --- |
| inv_1 | Y | 136.18 | 1.4586 | 1.4250 to 1.5000 | A->Y, no side inputs, Y rise | pass |
| nand2_1 | Y | 135.10 | 1.4592 | 1.4250 to 1.5000 | B->Y, A=1, Y rise | pass |
| clkbuf_8 | X | 1104.59 | 1.4625 | 1.4250 to 1.5000 | A->X, no side inputs, X rise | pass |
| mux2i_2 | Y | 130.43 | 1.4616 | 1.4250 to 1.5000 | A1->Y, A0=0 S=1, Y rise | pass |

Every check passed.
