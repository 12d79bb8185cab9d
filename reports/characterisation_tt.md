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

## Sign-off

`signoff run signoff/retrace.toml` ended with SIGNOFF OPEN after 30 s.
Its kit median error at tt (extracted netlists) is 7.07% over 6964 entries; the median of the same CSV computed here is 7.07%.

The entries are the points that signoff compares, so their count follows the final grids.

| cell | entries | median (%) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a222oi_1 | 1692 | 4.7 | 5.7 | 3.8 | 6.2 | 4.3 |
| sky130_fd_sc_hd__clkbuf_8 | 240 | 4.9 | 5.6 | 1.6 | 10.5 | 5.3 |
| sky130_fd_sc_hd__fa_1 | 1960 | 8.6 | 11.2 | 4.5 | 10.6 | 5.4 |
| sky130_fd_sc_hd__inv_1 | 624 | 9.4 | 25.9 | 3.5 | 15.8 | 3.9 |
| sky130_fd_sc_hd__mux2i_2 | 1248 | 9.6 | 11.7 | 5.4 | 16.7 | 8.4 |
| sky130_fd_sc_hd__nand2_1 | 1200 | 8.4 | 17.6 | 5.1 | 13.9 | 6.4 |

## Own checks

Made by `retrace-rc check --corner tt --jobs 6 --fragments lib/tt --pending signoff/pending --out build/checks/tt/checks.json` at commit 33dc341 on the fragments of lib/tt, in 72 s of wall time with 6 workers.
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
| a222oi_1 | A1 | 2.3781 | 2.3453 | -1.38 | 2.3779 | 2.1962 | -7.64 | 10 | pass |
| a222oi_1 | A2 | 2.3146 | 2.2876 | -1.17 | 2.2920 | 2.1555 | -5.96 | 10 | pass |
| a222oi_1 | B1 | 2.4057 | 2.3900 | -0.65 | 2.4056 | 2.1700 | -9.79 | 10 | pass |
| a222oi_1 | B2 | 2.3856 | 2.3736 | -0.50 | 2.3634 | 2.1218 | -10.22 | 10 | fail |
| a222oi_1 | C1 | 2.5308 | 2.5233 | -0.30 | 2.5307 | 2.3939 | -5.41 | 10 | pass |
| a222oi_1 | C2 | 2.4690 | 2.4673 | -0.07 | 2.4477 | 2.1482 | -12.23 | 10 | fail |
| fa_1 | A | 7.5947 | 7.6050 | +0.14 | 7.5497 | 7.3305 | -2.90 | 10 | pass |
| fa_1 | B | 6.4485 | 6.5005 | +0.81 | 6.4613 | 6.3742 | -1.35 | 10 | pass |
| fa_1 | CIN | 5.0517 | 5.0789 | +0.54 | 5.0825 | 4.8274 | -5.02 | 10 | pass |
| ebufn_4 | A | 2.6450 | 2.6340 | -0.42 | 2.6463 | 2.3809 | -10.03 | 10 | fail |
| ebufn_4 | TE_B | 7.0473 | 7.0556 | +0.12 | 7.0496 | 7.1527 | +1.46 | 10 | pass |
| ebufn_4 | Z | 9.7544 | 9.7048 | -0.51 | 9.0149 | 8.8027 | -2.35 | 10 | pass |

| cell | output | max_capacitance (fF) | worst transition (ns) | band (ns) | worst at | verdict |
| --- | --- | ---: | ---: | --- | --- | --- |
| inv_1 | Y | 136.18 | 1.4586 | 1.4250 to 1.5000 | A->Y, no side inputs, Y rise | pass |
| nand2_1 | Y | 135.10 | 1.4592 | 1.4250 to 1.5000 | B->Y, A=1, Y rise | pass |
| clkbuf_8 | X | 1104.59 | 1.4625 | 1.4250 to 1.5000 | A->X, no side inputs, X rise | pass |
| mux2i_2 | Y | 130.43 | 1.4616 | 1.4250 to 1.5000 | A1->Y, A0=0 S=1, Y rise | pass |
| a222oi_1 | Y | 39.81 | 1.4536 | 1.4250 to 1.5000 | C2->Y, A1=1 A2=0 B1=1 B2=0 C1=1, Y rise | pass |
| fa_1 | COUT | 137.40 | 1.4623 | 1.4250 to 1.5000 | A->COUT, B=1 CIN=0, COUT rise | pass |
| fa_1 | SUM | 137.26 | 1.4625 | 1.4250 to 1.5000 | CIN->SUM when (!A&!B)|(A&B), A=1 B=1, SUM rise | pass |
| ebufn_4 | Z | 272.78 | 1.4461 | 1.4250 to 1.5000 | A->Z, TE_B=0, Z rise | pass |

Checks missed on a222oi_1, ebufn_4.
