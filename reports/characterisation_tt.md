# Characterisation at tt

Made by `retrace-rc characterize --corner tt --cells inv_1,nand2_1,clkbuf_8,mux2i_2,a222oi_1,fa_1 --extracted build/extracted --out lib/tt --summary build/characterise/tt/summary.json --jobs 6` at commit 7219408, with 6 workers. The run took 1476 s of wall time for 8548 s of ngspice time, so the decks kept the cores 97% busy (the ngspice time over the cores is 1425 s). The ngspice time of a cell is the sum of its decks, each on one core, and its wall time runs from the start of the run to the end of its last stage.

| cell | decks | transients | ngspice s | wall s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 5 | 341 | 32 | 1475 | 3 | A->Y 13x12 | Y 136.2 | pass |
| nand2_1 | 7 | 656 | 96 | 1475 | 3 | A->Y 13x12, B->Y 12x12 | Y 135.1 | pass |
| clkbuf_8 | 6 | 157 | 90 | 1445 | 2 | A->X 10x7 | X 1104.6 | pass |
| mux2i_2 | 31 | 1240 | 829 | 1475 | 3 | A0->Y 11x10, A1->Y 11x10, S->Y when A0&!A1 7x7, S->Y when !A0&A1 9x9 | Y 130.4 | pass |
| a222oi_1 | 147 | 8478 | 4358 | 1445 | 2 | A1->Y 11x7, A2->Y 9x7, B1->Y 11x7, B2->Y 9x7, C1->Y 10x8, C2->Y 9x7 | Y 39.8 | pass |
| fa_1 | 107 | 2066 | 3144 | 1475 | 3 | A->COUT 8x7, B->COUT 8x7, CIN->COUT 8x7, A->SUM when (!B&!CIN)|(B&CIN) 8x7, A->SUM when (!B&CIN)|(B&!CIN) 7x7, B->SUM when (!A&!CIN)|(A&CIN) 8x7, B->SUM when (!A&CIN)|(A&!CIN) 7x7, CIN->SUM when (!A&!B)|(A&B) 9x7, CIN->SUM when (!A&B)|(A&!B) 7x7 | COUT 137.4, SUM 137.3 | pass |

Made by `retrace-rc characterize --corner tt --cells ebufn_4 --out lib/tt --summary build/characterise/tt/summary_ebufn_4.json --jobs 4` at commit 33dc341, with 4 workers. The run took 329 s of wall time for 1083 s of ngspice time, so the decks kept the cores 82% busy (the ngspice time over the cores is 271 s). The ngspice time of a cell is the sum of its decks, each on one core, and its wall time runs from the start of the run to the end of its last stage.

| cell | decks | transients | ngspice s | wall s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|---|
| ebufn_4 | 30 | 1998 | 1083 | 329 | 3 | A->Z 9x7, TE_B->Z three_state_enable 9x7, TE_B->Z three_state_disable 19x20 | Z 272.8 | miss: TE_B->Z three_state_disable cell_fall centre of cell (3, 9) off by -104.42 ps (-224.2%), allowed 2.33 ps |

Made by `retrace-rc characterize --corner tt --cells dfxtp_1,sdfxtp_1 --jobs 8 --out build/flops5/tt --summary build/flops5/tt/summary.json` at commit ff31f97, with 8 workers. The run took 4892 s of wall time for 37833 s of ngspice time, so the decks kept the cores 97% busy (the ngspice time over the cores is 4729 s). The ngspice time of a cell is the sum of its decks, each on one core, and its wall time runs from the start of the run to the end of its last stage.
The run was stopped twice and resumed from the cache, once after its first round to change the refinement rule and once when ngspice aborted a transient in its third round. Its wall time is that of the three starts together (7 workers in the first, 8 after). The limits and CLK to Q decks came from the cache of earlier runs of the same decks. The ngspice time of every deck is taken from the log of the run that simulated it.

| cell | decks | transients | ngspice s | wall s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 248 | 21366 | 8275 | 4892 | 3 | CLK->Q 7x7 | Q 138.0 | pass |
| sdfxtp_1 | 858 | 57870 | 29558 | 4892 | 3 | CLK->Q 7x7 | Q 138.0 | pass |

Constraint searches are counted by group below. A search is one bisection at one grid point, edge and side case. Its ngspice time is its share of its deck by estimated cost. A final grid is clock slews by data slews, or clock slews alone for a pulse width.

| cell | group | final grid | searches | transients | ngspice s | ngspice s per search |
|---|---|---|---|---|---|---|
| dfxtp_1 | CLK->D setup_rising | 17x12 | 856 | 9416 | 3561 | 4.2 |
| dfxtp_1 | CLK->D hold_rising | 16x15 | 996 | 10956 | 4289 | 4.3 |
| dfxtp_1 | CLK->CLK min_pulse_width | 7 | 72 | 792 | 297 | 4.1 |
| dfxtp_1 | total |  | 1924 | 21164 | 8147 | 4.2 |
| sdfxtp_1 | CLK->D setup_rising | 12x8 | 420 | 4620 | 2279 | 5.4 |
| sdfxtp_1 | CLK->D hold_rising | 14x11 | 658 | 7238 | 4076 | 6.2 |
| sdfxtp_1 | CLK->SCD setup_rising | 9x6 | 244 | 2684 | 1265 | 5.2 |
| sdfxtp_1 | CLK->SCD hold_rising | 9x7 | 274 | 3014 | 1525 | 5.6 |
| sdfxtp_1 | CLK->SCE setup_rising | 12x16 | 1572 | 17292 | 8075 | 5.1 |
| sdfxtp_1 | CLK->SCE hold_rising | 15x16 | 1988 | 21868 | 11667 | 5.9 |
| sdfxtp_1 | CLK->CLK min_pulse_width | 8 | 84 | 924 | 493 | 5.9 |
| sdfxtp_1 | total |  | 5240 | 57640 | 29381 | 5.6 |

## Sign-off

`signoff run signoff/retrace.toml` ended with SIGNOFF OPEN after 46 s.
Its kit median error at tt (extracted netlists) is 6.98%, and the median of the 7356 delay and transition entries of the same CSV computed here is 6.98%.

The entries are the points that signoff compares, so their count follows the final grids.

| cell | entries | median (%) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a222oi_1 | 1692 | 4.7 | 5.7 | 3.8 | 6.2 | 4.3 |
| sky130_fd_sc_hd__clkbuf_8 | 240 | 4.9 | 5.6 | 1.6 | 10.5 | 5.3 |
| sky130_fd_sc_hd__dfxtp_1 | 1098 | 10.7 | 2.9 | 4.0 | 14.6 | 4.5 |
| sky130_fd_sc_hd__fa_1 | 1960 | 8.6 | 11.2 | 4.5 | 10.6 | 5.4 |
| sky130_fd_sc_hd__inv_1 | 624 | 9.4 | 25.9 | 3.5 | 15.8 | 3.9 |
| sky130_fd_sc_hd__mux2i_2 | 1248 | 9.6 | 11.7 | 5.4 | 16.7 | 8.4 |
| sky130_fd_sc_hd__nand2_1 | 1200 | 8.4 | 17.6 | 5.1 | 13.9 | 6.4 |
| sky130_fd_sc_hd__sdfxtp_1 | 1810 | 11.7 | 2.5 | 3.6 | 14.0 | 3.8 |

Other tables: fall_constraint, rise_constraint.

The flip-flops are the cells with constraint rows, and their entries are pooled by kind of table.

| flip-flop tables | entries | median (%) |
|---|---|---|
| CLK to Q (cell_rise, cell_fall, rise_transition, fall_transition) | 392 | 5.06 |
| rise_constraint and fall_constraint | 2516 | 12.96 |

## Own checks

Made by `retrace-rc check --corner tt --jobs 6 --fragments lib/tt --pending signoff/pending --out build/checks/tt/checks.json` at commit 0036250 on the fragments of lib/tt, in 48 s of wall time with 6 workers.
Each input is swung by a constant current and C = I t / V is compared with the written rise and fall
capacitance apart. Each output is simulated at its written `max_capacitance` with the slowest input ramp,
every arc and side state, and the worst transition is read from the waveform and held in the band.

| cell | pin | rise written (fF) | rise measured (fF) | rise error (%) | fall written (fF) | fall measured (fF) | fall error (%) | split error (%) | bound (%) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| inv_1 | A | 2.4218 | 2.4213 | -0.02 | 2.4228 | 2.4143 | -0.35 | +0.33 | 10 | pass |
| nand2_1 | A | 2.4831 | 2.4769 | -0.25 | 2.4839 | 2.4742 | -0.39 | +0.15 | 10 | pass |
| nand2_1 | B | 2.4256 | 2.4246 | -0.04 | 2.4034 | 2.3828 | -0.86 | +0.81 | 10 | pass |
| clkbuf_8 | A | 4.2468 | 4.2454 | -0.03 | 4.2490 | 4.2256 | -0.55 | +0.51 | 10 | pass |
| mux2i_2 | A0 | 4.8256 | 4.8183 | -0.15 | 4.8206 | 4.7829 | -0.78 | +0.63 | 10 | pass |
| mux2i_2 | A1 | 4.7357 | 4.7264 | -0.20 | 4.7345 | 4.6938 | -0.86 | +0.66 | 10 | pass |
| mux2i_2 | S | 6.9633 | 6.9504 | -0.18 | 6.9104 | 6.9082 | -0.03 | -0.15 | 10 | pass |
| a222oi_1 | A1 | 2.3781 | 2.3453 | -1.38 | 2.3779 | 2.1962 | -7.64 | +6.26 | 10 | pass |
| a222oi_1 | A2 | 2.3146 | 2.2876 | -1.17 | 2.2920 | 2.1555 | -5.96 | +4.75 | 10 | pass |
| a222oi_1 | B1 | 2.4057 | 2.3900 | -0.65 | 2.4056 | 2.1700 | -9.79 | +9.14 | 10 | pass |
| a222oi_1 | B2 | 2.3856 | 2.3736 | -0.50 | 2.3634 | 2.1218 | -10.22 | +9.67 | 10 | fail |
| a222oi_1 | C1 | 2.5308 | 2.5233 | -0.30 | 2.5307 | 2.3939 | -5.41 | +5.11 | 10 | pass |
| a222oi_1 | C2 | 2.4690 | 2.4673 | -0.07 | 2.4477 | 2.1482 | -12.23 | +12.11 | 10 | fail |
| fa_1 | A | 7.5947 | 7.6050 | +0.14 | 7.5497 | 7.3305 | -2.90 | +3.03 | 10 | pass |
| fa_1 | B | 6.4485 | 6.5005 | +0.81 | 6.4613 | 6.3742 | -1.35 | +2.15 | 10 | pass |
| fa_1 | CIN | 5.0517 | 5.0789 | +0.54 | 5.0825 | 4.8274 | -5.02 | +5.57 | 10 | pass |
| ebufn_4 | A | 2.6450 | 2.6340 | -0.42 | 2.6463 | 2.3809 | -10.03 | +9.61 | 10 | fail |
| ebufn_4 | TE_B | 7.0473 | 7.0556 | +0.12 | 7.0496 | 7.1527 | +1.46 | -1.35 | 10 | pass |
| ebufn_4 | Z | 9.7544 | 9.7048 | -0.51 | 9.0149 | 8.8027 | -2.35 | +1.73 | 10 | pass |
| dfxtp_1 | CLK | 2.0366 | 2.0203 | -0.80 | 2.0371 | 1.7984 | -11.72 | +10.92 | 10 | fail |
| dfxtp_1 | D | 1.8294 | 1.8268 | -0.14 | 1.8294 | 1.8127 | -0.91 | +0.77 | 10 | pass |
| sdfxtp_1 | CLK | 2.0366 | 2.0220 | -0.72 | 2.0371 | 1.8014 | -11.57 | +10.85 | 10 | fail |
| sdfxtp_1 | D | 1.7981 | 1.7908 | -0.40 | 1.7982 | 1.5534 | -13.61 | +13.21 | 10 | fail |
| sdfxtp_1 | SCD | 1.9595 | 1.9474 | -0.62 | 1.9462 | 1.7772 | -8.68 | +8.03 | 10 | pass |
| sdfxtp_1 | SCE | 4.2179 | 4.2094 | -0.20 | 4.2192 | 4.2060 | -0.31 | +0.11 | 10 | pass |

| cell | output | max_capacitance (fF) | worst transition (ns) | band (ns) | worst at | verdict |
| --- | --- | ---: | ---: | --- | --- | --- |
| inv_1 | Y | 136.18 | 1.4586 | 1.4250 to 1.5000 | A->Y, no side inputs, Y rise | pass |
| nand2_1 | Y | 135.10 | 1.4592 | 1.4250 to 1.5000 | B->Y, A=1, Y rise | pass |
| clkbuf_8 | X | 1104.59 | 1.4625 | 1.4250 to 1.5000 | A->X, no side inputs, X rise | pass |
| mux2i_2 | Y | 130.43 | 1.4616 | 1.4250 to 1.5000 | A1->Y, A0=0 S=1, Y rise | pass |
| a222oi_1 | Y | 39.81 | 1.4536 | 1.4250 to 1.5000 | C2->Y, A1=1 A2=0 B1=1 B2=0 C1=1, Y rise | pass |
| fa_1 | COUT | 137.40 | 1.4623 | 1.4250 to 1.5000 | A->COUT, B=1 CIN=0, COUT rise | pass |
| fa_1 | SUM | 137.26 | 1.4625 | 1.4250 to 1.5000 | CIN->SUM when (!A&!B)|(A&B), A=1 B=1, SUM rise | pass |
| ebufn_4 | Z | 272.78 | 1.4599 | 1.4250 to 1.5000 | TE_B->Z three_state_enable, A=1, Z rise | pass |
| dfxtp_1 | Q | 137.96 | 1.4625 | 1.4250 to 1.5000 | CLK->Q storing 1, Q rise | pass |
| sdfxtp_1 | Q | 137.98 | 1.4625 | 1.4250 to 1.5000 | CLK->Q storing 1, Q rise | pass |

Checks missed on a222oi_1, ebufn_4, dfxtp_1, sdfxtp_1.

## Held-out constraint points

Made by `retrace-rc constraints --corner tt --jobs 4` at commit 638fb2d, in 205 s of wall time.
Every constraint table of the flip-flop fragments is simulated by a direct search at slews drawn inside the table and off its grid lines, and the interpolated value is held against the simulated one.
The record holds 80 points, and 0 of them missed.

The worst point of each table is the one with the largest error over its allowed error.

| table | clock slew (ps) | pin slew (ps) | interpolated (ps) | simulated (ps) | error (ps) | allowed (ps) | verdict |
|---|---|---|---|---|---|---|---|
| dfxtp_1/CLK min_pulse_width by CLK fall_constraint | 170.9 |  | 299.82 | 297.32 | +2.50 | 14.87 | pass |
| dfxtp_1/CLK min_pulse_width by CLK rise_constraint | 81.8 |  | 176.01 | 172.26 | +3.75 | 8.61 | pass |
| dfxtp_1/D hold_rising by CLK fall_constraint | 346.9 | 1326.2 | -407.05 | -407.80 | +0.75 | 20.39 | pass |
| dfxtp_1/D hold_rising by CLK rise_constraint | 762.1 | 11.7 | 28.99 | 29.24 | -0.25 | 2.00 | pass |
| dfxtp_1/D setup_rising by CLK fall_constraint | 1111.0 | 229.2 | 51.18 | 50.93 | +0.25 | 2.55 | pass |
| dfxtp_1/D setup_rising by CLK rise_constraint | 738.1 | 95.7 | 20.91 | 21.16 | -0.25 | 2.00 | pass |
| sdfxtp_1/CLK min_pulse_width by CLK fall_constraint | 1133.6 |  | 779.78 | 787.53 | -7.75 | 39.38 | pass |
| sdfxtp_1/CLK min_pulse_width by CLK rise_constraint | 343.7 |  | 266.53 | 269.28 | -2.75 | 13.46 | pass |
| sdfxtp_1/D hold_rising by CLK fall_constraint | 120.8 | 44.1 | -77.97 | -77.72 | -0.25 | 3.89 | pass |
| sdfxtp_1/D hold_rising by CLK rise_constraint | 81.3 | 61.3 | -77.74 | -77.24 | -0.50 | 3.86 | pass |
| sdfxtp_1/D setup_rising by CLK fall_constraint | 252.7 | 38.6 | 142.83 | 141.33 | +1.50 | 7.07 | pass |
| sdfxtp_1/D setup_rising by CLK rise_constraint | 35.1 | 495.4 | 257.82 | 260.07 | -2.25 | 13.00 | pass |
| sdfxtp_1/SCD hold_rising by CLK fall_constraint | 24.2 | 18.7 | -134.44 | -133.19 | -1.25 | 6.66 | pass |
| sdfxtp_1/SCD hold_rising by CLK rise_constraint | 28.5 | 104.1 | -128.39 | -126.39 | -2.00 | 6.32 | pass |
| sdfxtp_1/SCD setup_rising by CLK fall_constraint | 77.4 | 389.7 | 380.31 | 378.31 | +2.00 | 18.92 | pass |
| sdfxtp_1/SCD setup_rising by CLK rise_constraint | 553.5 | 338.8 | 168.44 | 169.94 | -1.50 | 8.50 | pass |
| sdfxtp_1/SCE hold_rising by CLK fall_constraint | 607.1 | 1303.2 | -398.12 | -399.37 | +1.25 | 19.97 | pass |
| sdfxtp_1/SCE hold_rising by CLK rise_constraint | 36.8 | 17.5 | -83.60 | -83.35 | -0.25 | 4.17 | pass |
| sdfxtp_1/SCE setup_rising by CLK fall_constraint | 141.7 | 438.7 | 334.07 | 332.82 | +1.25 | 16.64 | pass |
| sdfxtp_1/SCE setup_rising by CLK rise_constraint | 134.5 | 86.2 | 252.58 | 253.58 | -1.00 | 12.68 | pass |

Every held-out point passed.
