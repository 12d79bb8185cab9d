# Characterisation at tt

Made by `retrace-rc characterize --corner tt --cells inv_1,nand2_1,clkbuf_8,mux2i_2,a222oi_1,fa_1,ebufn_4 --out /work/wt/i29/fresh/lib --summary build/characterise/tt/summary_combinational.json --jobs 6` at commit 1887a67, with 6 workers. The run took 3021 s of wall time for 17762 s of ngspice time, so the decks kept the cores 98% busy (the ngspice time over the cores is 2960 s). The ngspice time of a cell is the sum of its decks, each on one core, and its wall time runs from the start of the run to the end of its last stage.

| cell | decks | transients | ngspice s | wall s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 8 | 667 | 65 | 3021 | 3 | A->Y 13x12 | Y 136.2 | pass |
| nand2_1 | 12 | 1282 | 205 | 3021 | 3 | A->Y 13x12, B->Y 12x12 | Y 135.1 | pass |
| clkbuf_8 | 10 | 299 | 186 | 2969 | 2 | A->X 10x7 | X 1104.6 | pass |
| mux2i_2 | 58 | 2390 | 1630 | 3021 | 3 | A0->Y 11x10, A1->Y 11x10, S->Y when A0&!A1 7x7, S->Y when !A0&A1 9x9 | Y 130.4 | pass |
| a222oi_1 | 277 | 16146 | 8772 | 2970 | 2 | A1->Y 11x7, A2->Y 9x7, B1->Y 11x7, B2->Y 9x7, C1->Y 10x8, C2->Y 9x7 | Y 39.8 | pass |
| fa_1 | 202 | 3862 | 6562 | 3021 | 3 | A->COUT 8x7, B->COUT 8x7, CIN->COUT 8x7, A->SUM when (!B&!CIN)|(B&CIN) 8x7, A->SUM when (!B&CIN)|(B&!CIN) 7x7, B->SUM when (!A&!CIN)|(A&CIN) 8x7, B->SUM when (!A&CIN)|(A&!CIN) 7x7, CIN->SUM when (!A&!B)|(A&B) 9x7, CIN->SUM when (!A&B)|(A&!B) 7x7 | COUT 137.4, SUM 137.3 | pass |
| ebufn_4 | 14 | 581 | 342 | 2970 | 2 | A->Z 9x7, TE_B->Z three_state_enable 9x7, TE_B->Z three_state_disable 11x1 | Z 272.1 | pass |

Made by `retrace-rc characterize --corner tt --cells dfxtp_1,sdfxtp_1 --jobs 7` at commit 9668608, with 7 workers. The run took 6408 s of wall time for 44204 s of ngspice time, so the decks kept the cores 99% busy (the ngspice time over the cores is 6315 s). The ngspice time of a cell is the sum of its decks, each on one core, and its wall time runs from the start of the run to the end of its last stage.

| cell | decks | transients | ngspice s | wall s | rounds | final grids (slews x loads) | max_capacitance (fF) | verdict |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 325 | 21366 | 9949 | 6407 | 3 | CLK->Q 7x7 | Q 138.0 | pass |
| sdfxtp_1 | 1090 | 55032 | 34255 | 6408 | 3 | CLK->Q 7x7 | Q 138.0 | pass |

Constraint searches are counted by group below. A search is one bisection at one grid point, edge and side case. Its ngspice time is its share of its deck by estimated cost. A final grid is clock slews by data slews, or clock slews alone for a pulse width.

| cell | group | final grid | searches | transients | ngspice s | ngspice s per search |
|---|---|---|---|---|---|---|
| dfxtp_1 | CLK->D setup_rising | 17x12 | 856 | 9416 | 4706 | 5.5 |
| dfxtp_1 | CLK->D hold_rising | 16x15 | 996 | 10956 | 4779 | 4.8 |
| dfxtp_1 | CLK->CLK min_pulse_width | 7 | 72 | 792 | 366 | 5.1 |
| dfxtp_1 | total |  | 1924 | 21164 | 9851 | 5.1 |
| sdfxtp_1 | CLK->D setup_rising | 12x8 | 420 | 4620 | 3077 | 7.3 |
| sdfxtp_1 | CLK->D hold_rising | 14x11 | 658 | 7238 | 4628 | 7.0 |
| sdfxtp_1 | CLK->SCD setup_rising | 9x6 | 244 | 2684 | 1754 | 7.2 |
| sdfxtp_1 | CLK->SCD hold_rising | 10x7 | 308 | 3388 | 2155 | 7.0 |
| sdfxtp_1 | CLK->SCE setup_rising | 11x14 | 1280 | 14080 | 9002 | 7.0 |
| sdfxtp_1 | CLK->SCE hold_rising | 15x16 | 1988 | 21868 | 12953 | 6.5 |
| sdfxtp_1 | CLK->CLK min_pulse_width | 8 | 84 | 924 | 538 | 6.4 |
| sdfxtp_1 | total |  | 4982 | 54802 | 34107 | 6.8 |

## Sign-off

`signoff run signoff/retrace.toml` ended with SIGNOFF OPEN after 48 s.
Its kit median error at tt (extracted netlists) is 6.94%, and the median of the 7356 delay and transition entries of the same CSV computed here is 6.94%.

The entries are the points that signoff compares, so their count follows the final grids.

| cell | entries | median (%) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a222oi_1 | 1692 | 4.7 | 5.9 | 3.7 | 6.1 | 3.8 |
| sky130_fd_sc_hd__clkbuf_8 | 240 | 4.9 | 5.6 | 1.6 | 10.5 | 5.3 |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 5.4 | 2.9 | 4.0 | 14.6 | 4.5 |
| sky130_fd_sc_hd__fa_1 | 1960 | 8.6 | 11.2 | 4.5 | 10.6 | 5.4 |
| sky130_fd_sc_hd__inv_1 | 624 | 9.4 | 25.9 | 3.5 | 15.8 | 3.9 |
| sky130_fd_sc_hd__mux2i_2 | 1248 | 9.6 | 11.7 | 5.4 | 16.7 | 8.4 |
| sky130_fd_sc_hd__nand2_1 | 1200 | 8.4 | 17.6 | 5.1 | 13.9 | 6.4 |
| sky130_fd_sc_hd__sdfxtp_1 | 196 | 4.7 | 2.5 | 3.6 | 14.0 | 3.8 |

Other tables: fall_constraint, rise_constraint.

The flip-flops are the cells with constraint rows, and their entries are pooled by kind of table.

| flip-flop tables | entries | median (%) |
|---|---|---|
| CLK to Q (cell_rise, cell_fall, rise_transition, fall_transition) | 392 | 5.06 |
| rise_constraint and fall_constraint | 2454 | 14.03 |

## Own checks

Made by `retrace-rc check --corner tt --jobs 6` at commit c3612fc on the fragments of lib/tt, in 67 s of wall time with 6 workers.
Each input is swung by a constant current and C = I t / V is compared with the written rise and fall
capacitance apart. Each output is simulated at its written `max_capacitance` with the slowest input ramp,
every arc and side state, and the worst transition is read from the waveform and held in the band.

| cell | pin | rise written (fF) | rise measured (fF) | rise error (%) | fall written (fF) | fall measured (fF) | fall error (%) | split error (%) | bound (%) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| inv_1 | A | 2.4172 | 2.4213 | +0.17 | 2.3615 | 2.4143 | +2.24 | -2.04 | 10 | pass |
| nand2_1 | A | 2.4674 | 2.4769 | +0.39 | 2.3850 | 2.4742 | +3.74 | -3.28 | 10 | pass |
| nand2_1 | B | 2.4190 | 2.4246 | +0.23 | 2.2421 | 2.3828 | +6.28 | -5.80 | 10 | pass |
| clkbuf_8 | A | 3.9565 | 4.2454 | +7.30 | 3.6378 | 4.2256 | +16.16 | -7.87 | 10 | fail |
| mux2i_2 | A0 | 4.7204 | 4.8183 | +2.07 | 4.0320 | 4.7829 | +18.62 | -14.92 | 10 | fail |
| mux2i_2 | A1 | 4.6311 | 4.7264 | +2.06 | 3.9328 | 4.6938 | +19.35 | -15.55 | 10 | fail |
| mux2i_2 | S | 6.8794 | 6.9504 | +1.03 | 6.1833 | 6.9082 | +11.72 | -10.01 | 10 | fail |
| a222oi_1 | A1 | 2.1782 | 2.3453 | +7.67 | 2.1070 | 2.1962 | +4.23 | +3.64 | 10 | pass |
| a222oi_1 | A2 | 2.2209 | 2.2876 | +3.00 | 2.0833 | 2.1555 | +3.47 | -0.25 | 10 | pass |
| a222oi_1 | B1 | 2.2718 | 2.3900 | +5.20 | 2.0522 | 2.1700 | +5.74 | +0.01 | 10 | pass |
| a222oi_1 | B2 | 2.3182 | 2.3736 | +2.39 | 2.0298 | 2.1218 | +4.53 | -1.68 | 10 | pass |
| a222oi_1 | C1 | 2.4707 | 2.5233 | +2.13 | 2.0852 | 2.3939 | +14.80 | -11.24 | 10 | fail |
| a222oi_1 | C2 | 2.4394 | 2.4673 | +1.14 | 2.0120 | 2.1482 | +6.77 | -4.87 | 10 | pass |
| fa_1 | A | 7.2166 | 7.6050 | +5.38 | 6.8236 | 7.3305 | +7.43 | -1.69 | 10 | pass |
| fa_1 | B | 6.4203 | 6.5005 | +1.25 | 6.1985 | 6.3742 | +2.83 | -1.51 | 10 | pass |
| fa_1 | CIN | 4.8603 | 5.0789 | +4.50 | 4.6578 | 4.8274 | +3.64 | +1.03 | 10 | pass |
| ebufn_4 | A | 2.5086 | 2.6340 | +5.00 | 2.2652 | 2.3809 | +5.11 | +0.41 | 10 | pass |
| ebufn_4 | TE_B | 7.0254 | 7.0556 | +0.43 | 6.6576 | 7.1527 | +7.44 | -6.80 | 10 | pass |
| ebufn_4 | Z | 8.8878 | 9.7048 | +9.19 | 8.5077 | 8.8027 | +3.47 | +6.00 | 10 | pass |
| dfxtp_1 | CLK | 1.9188 | 2.0203 | +5.29 | 1.6941 | 1.7984 | +6.16 | -0.15 | 10 | pass |
| dfxtp_1 | D | 1.8239 | 1.8268 | +0.16 | 1.7136 | 1.8127 | +5.78 | -5.44 | 10 | pass |
| sdfxtp_1 | CLK | 1.9111 | 2.0220 | +5.80 | 1.6896 | 1.8014 | +6.62 | -0.05 | 10 | pass |
| sdfxtp_1 | D | 1.7510 | 1.7908 | +2.28 | 1.5204 | 1.5534 | +2.17 | +0.42 | 10 | pass |
| sdfxtp_1 | SCD | 1.8745 | 1.9474 | +3.89 | 1.6945 | 1.7772 | +4.88 | -0.55 | 10 | pass |
| sdfxtp_1 | SCE | 4.1080 | 4.2094 | +2.47 | 3.7037 | 4.2060 | +13.56 | -10.26 | 10 | fail |

| cell | output | max_capacitance (fF) | worst transition (ns) | band (ns) | worst at | verdict |
| --- | --- | ---: | ---: | --- | --- | --- |
| inv_1 | Y | 136.18 | 1.4586 | 1.4250 to 1.5000 | A->Y, no side inputs, Y rise | pass |
| nand2_1 | Y | 135.10 | 1.4592 | 1.4250 to 1.5000 | B->Y, A=1, Y rise | pass |
| clkbuf_8 | X | 1104.59 | 1.4625 | 1.4250 to 1.5000 | A->X, no side inputs, X rise | pass |
| mux2i_2 | Y | 130.43 | 1.4616 | 1.4250 to 1.5000 | A1->Y, A0=0 S=1, Y rise | pass |
| a222oi_1 | Y | 39.81 | 1.4536 | 1.4250 to 1.5000 | C2->Y, A1=1 A2=0 B1=1 B2=0 C1=1, Y rise | pass |
| fa_1 | COUT | 137.40 | 1.4623 | 1.4250 to 1.5000 | A->COUT, B=1 CIN=0, COUT rise | pass |
| fa_1 | SUM | 137.26 | 1.4625 | 1.4250 to 1.5000 | CIN->SUM when (!A&!B)|(A&B), A=1 B=1, SUM rise | pass |
| ebufn_4 | Z | 272.09 | 1.4599 | 1.4250 to 1.5000 | TE_B->Z three_state_enable, A=1, Z rise | pass |
| dfxtp_1 | Q | 137.96 | 1.4625 | 1.4250 to 1.5000 | CLK->Q storing 1, Q rise | pass |
| sdfxtp_1 | Q | 137.98 | 1.4625 | 1.4250 to 1.5000 | CLK->Q storing 1, Q rise | pass |

| cell | table | point | slew (ns) | load (fF) | outside Z (fF) | table (ns) | ngspice (ns) | error (ps) | allowed (ps) | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| ebufn_4 | A->Z cell_rise | grid | 0.0531 | 87.977 | 79.279 | 0.4221 | 0.4221 | -0.00 | 21.10 | pass |
| ebufn_4 | A->Z rise_transition | grid | 0.0531 | 87.977 | 79.279 | 0.4572 | 0.4572 | -0.00 | 22.86 | pass |
| ebufn_4 | A->Z cell_fall | grid | 0.0531 | 87.977 | 79.279 | 0.2771 | 0.2771 | +0.00 | 13.86 | pass |
| ebufn_4 | A->Z fall_transition | grid | 0.0531 | 87.977 | 79.279 | 0.1618 | 0.1618 | +0.00 | 8.09 | pass |
| ebufn_4 | A->Z cell_rise | between | 1.3374 | 196.395 | 187.697 | 1.0159 | 1.0172 | -1.38 | 50.86 | pass |
| ebufn_4 | A->Z rise_transition | between | 1.3374 | 196.395 | 187.697 | 1.0401 | 1.0400 | +0.05 | 52.00 | pass |
| ebufn_4 | A->Z cell_fall | between | 1.3374 | 196.395 | 187.697 | 0.8859 | 0.8877 | -1.85 | 44.39 | pass |
| ebufn_4 | A->Z fall_transition | between | 1.3374 | 196.395 | 187.697 | 0.3601 | 0.3589 | +1.12 | 17.95 | pass |
| ebufn_4 | TE_B->Z three_state_enable cell_fall | grid | 0.0531 | 16.175 | 7.478 | 0.1219 | 0.1219 | +0.00 | 6.09 | pass |
| ebufn_4 | TE_B->Z three_state_enable fall_transition | grid | 0.0531 | 16.175 | 7.478 | 0.0328 | 0.0328 | -0.00 | 2.00 | pass |
| ebufn_4 | TE_B->Z three_state_enable cell_rise | grid | 0.0531 | 16.175 | 7.478 | 0.0952 | 0.0952 | +0.00 | 4.76 | pass |
| ebufn_4 | TE_B->Z three_state_enable rise_transition | grid | 0.0531 | 16.175 | 7.478 | 0.0704 | 0.0704 | +0.00 | 3.52 | pass |
| ebufn_4 | TE_B->Z three_state_enable cell_fall | between | 0.5508 | 14.034 | 5.336 | 0.2998 | 0.3015 | -1.77 | 15.08 | pass |
| ebufn_4 | TE_B->Z three_state_enable fall_transition | between | 0.5508 | 14.034 | 5.336 | 0.0373 | 0.0376 | -0.27 | 2.00 | pass |
| ebufn_4 | TE_B->Z three_state_enable cell_rise | between | 0.5508 | 14.034 | 5.336 | 0.2272 | 0.2302 | -2.95 | 11.51 | pass |
| ebufn_4 | TE_B->Z three_state_enable rise_transition | between | 0.5508 | 14.034 | 5.336 | 0.1069 | 0.1077 | -0.89 | 5.39 | pass |

| cell | three_state_disable | Z before | slew (ns) | table (ns) | bench, this edge (ns) | bench, other edge (ns) | rail | enabled current (mA) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- | ---: | --- |
| ebufn_4 | cell_fall | 1 | 1.5000 | -0.1028 | -0.1265 | 0.1239 | VPWR | -0.2136 | pass |
| ebufn_4 | cell_rise | 0 | 1.5000 | 0.1238 | 0.1239 | -0.1265 | VGND | +0.6366 | pass |

Checks missed on clkbuf_8, mux2i_2, a222oi_1, sdfxtp_1.

## Held-out constraint points

Made by `retrace-rc constraints --corner tt --jobs 7` at commit c3612fc, in 177 s of wall time.
Every constraint table of the flip-flop fragments is simulated by a direct search at slews drawn inside the table and off its grid lines, and the interpolated value is held against the simulated one.
The record holds 80 points, and 0 of them missed.

The worst point of each table is the one with the largest error over its allowed error.

| table | clock slew (ps) | pin slew (ps) | interpolated (ps) | simulated (ps) | error (ps) | allowed (ps) | verdict |
|---|---|---|---|---|---|---|---|
| dfxtp_1/CLK min_pulse_width by CLK fall_constraint | 170.9 |  | 299.93 | 297.18 | +2.75 | 14.86 | pass |
| dfxtp_1/CLK min_pulse_width by CLK rise_constraint | 81.8 |  | 176.34 | 172.59 | +3.75 | 8.63 | pass |
| dfxtp_1/D hold_rising by CLK fall_constraint | 346.9 | 1326.2 | -400.50 | -401.25 | +0.75 | 20.06 | pass |
| dfxtp_1/D hold_rising by CLK rise_constraint | 30.7 | 101.1 | -55.13 | -55.63 | +0.50 | 2.78 | pass |
| dfxtp_1/D setup_rising by CLK fall_constraint | 119.0 | 14.6 | 80.22 | 79.97 | +0.25 | 4.00 | pass |
| dfxtp_1/D setup_rising by CLK rise_constraint | 738.1 | 95.7 | 20.92 | 21.17 | -0.25 | 2.00 | pass |
| sdfxtp_1/CLK min_pulse_width by CLK fall_constraint | 1133.6 |  | 780.15 | 787.90 | -7.75 | 39.40 | pass |
| sdfxtp_1/CLK min_pulse_width by CLK rise_constraint | 343.7 |  | 266.44 | 269.19 | -2.75 | 13.46 | pass |
| sdfxtp_1/D hold_rising by CLK fall_constraint | 120.8 | 44.1 | -73.57 | -73.32 | -0.25 | 3.67 | pass |
| sdfxtp_1/D hold_rising by CLK rise_constraint | 81.3 | 61.3 | -77.28 | -76.78 | -0.50 | 3.84 | pass |
| sdfxtp_1/D setup_rising by CLK fall_constraint | 252.7 | 38.6 | 148.87 | 147.37 | +1.50 | 7.37 | pass |
| sdfxtp_1/D setup_rising by CLK rise_constraint | 35.1 | 495.4 | 257.86 | 260.11 | -2.25 | 13.01 | pass |
| sdfxtp_1/SCD hold_rising by CLK fall_constraint | 221.7 | 49.6 | -101.56 | -101.81 | +0.25 | 5.09 | pass |
| sdfxtp_1/SCD hold_rising by CLK rise_constraint | 78.1 | 1100.1 | -283.18 | -281.93 | -1.25 | 14.10 | pass |
| sdfxtp_1/SCD setup_rising by CLK fall_constraint | 55.1 | 1122.7 | 627.96 | 631.46 | -3.50 | 31.57 | pass |
| sdfxtp_1/SCD setup_rising by CLK rise_constraint | 186.6 | 425.4 | 217.91 | 216.16 | +1.75 | 10.81 | pass |
| sdfxtp_1/SCE hold_rising by CLK fall_constraint | 607.1 | 1303.2 | -388.67 | -389.92 | +1.25 | 19.50 | pass |
| sdfxtp_1/SCE hold_rising by CLK rise_constraint | 31.8 | 17.6 | -82.11 | -81.86 | -0.25 | 4.09 | pass |
| sdfxtp_1/SCE setup_rising by CLK fall_constraint | 141.7 | 438.7 | 334.30 | 332.80 | +1.50 | 16.64 | pass |
| sdfxtp_1/SCE setup_rising by CLK rise_constraint | 134.5 | 86.2 | 258.83 | 259.82 | -1.00 | 12.99 | pass |

Every held-out point passed.
