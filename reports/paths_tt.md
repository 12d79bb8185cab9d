# Paths at tt

Made by `retrace-rc paths --corner tt --jobs 8 --cache build/paths_fresh_cache` at commit 09d4ad6. OpenSTA (dmp_ceff_elmore) timed the datapath with the working library and the SPEF of its routes, and ngspice simulated each of its 10 worst paths in one deck built from the same SPEF as read back, with the C-extracted cells.

## Gate

`path_arrival`: PASS. The largest error of a whole-path arrival is +0.75% on path 9, against 10% of ngspice's arrival.

## Resolution

| side | resolution |
|---|---|
| OpenSTA | 0.001 ps (six digits in ns) |
| ngspice | step ceiling 0.25 ps; path 1 run again with a ceiling of 0.1 ps moved no arrival by more than 0.040 ps (367 s of ngspice); measures printed to 6 digits (0.01 ps at these arrivals) |

A delay is the difference of two crossings, so a stage or path delay within 0.201 ps of ngspice's is no miss.

## Paths

Arrivals are in ns from the clock edge at `clk`, and an error is OpenSTA's less ngspice's over ngspice's. The gate judges the arrival, which holds the input delay that both sides copy at an input port, so the delay from the path's start is given too. A deck's load is its instances, transistors, resistors and capacitors.

| path | startpoint | endpoint pin | OpenSTA | ngspice | error (%) | delay from start error (%) | slack | deck load | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | select[0] | slice[3].later_bit.register/D | 3.062101 | 3.064900 | -0.09 | -0.11 | 1.835738 | 12 / 252 / 291 / 266 | 171.8 |
| 2 | select[0] | carry_out_n | 2.636716 | 2.643040 | -0.24 | -0.30 | 1.863284 | 8 / 160 / 161 / 146 | 98.0 |
| 3 | select[0] | slice[2].later_bit.register/D | 2.822726 | 2.816910 | +0.21 | +0.25 | 2.084174 | 11 / 224 / 205 / 183 | 150.9 |
| 4 | select[0] | slice[0].first_bit.register/D | 2.655875 | 2.659750 | -0.15 | -0.18 | 2.200776 | 9 / 168 / 263 / 246 | 110.7 |
| 5 | select[0] | slice[1].later_bit.register/D | 2.634413 | 2.624050 | +0.39 | +0.49 | 2.272411 | 10 / 196 / 188 / 170 | 123.7 |
| 6 | slice[3].later_bit.register | q[3] | 0.882287 | 0.881050 | +0.14 | +0.14 | 3.617713 | 3 / 70 / 111 / 105 | 9.9 |
| 7 | slice[0].first_bit.register | q[0] | 0.508987 | 0.505343 | +0.72 | +0.72 | 3.991013 | 4 / 102 / 71 / 63 | 11.1 |
| 8 | slice[1].later_bit.register | q[1] | 0.503042 | 0.499349 | +0.74 | +0.74 | 3.996958 | 4 / 102 / 70 / 62 | 16.2 |
| 9 | slice[2].later_bit.register | q[2] | 0.499112 | 0.495408 | +0.75 | +0.75 | 4.000888 | 4 / 102 / 128 / 118 | 15.9 |
| 10 | scan_enable | slice[2].later_bit.register/SCE | 0.500441 | 0.500587 | -0.03 | -24.87 | 4.323642 | 5 / 148 / 171 / 155 | 26.9 |

## Stages of path 1

Arrivals at the end of each stage, delays and slews are in ns and errors in ps, OpenSTA's less ngspice's. A cell stage's slew error is taken against report_dcalc's slew of the arc, because report_checks prints the worst slew over every arc into the pin.

| stage | kind | OpenSTA arrival | ngspice arrival | OpenSTA delay | report_dcalc delay | ngspice delay | error (ps) | OpenSTA slew | report_dcalc slew | ngspice slew | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| select[0] to slice[0].first_select/A2 | wire near end | 0.500195 | 0.500278 | 0.000195 |  | 0.000278 | -0.08 | 0.100390 |  | 0.100030 | +0.36 |
| slice[0].first_select/A2 to slice[0].first_select/Y | a222oi_1 A2->Y | 1.595974 | 1.598330 | 1.095779 | 1.095779 | 1.098052 | -2.27 | 1.262558 | 1.284215 | 1.309510 | -25.29 |
| slice[0].first_select/Y to slice[0].first_bit_adder.adder/A | wire far end | 1.602536 | 1.605330 | 0.006562 |  | 0.007000 | -0.44 | 1.262607 |  | 1.309390 | -46.78 |
| slice[0].first_bit_adder.adder/A to slice[0].first_bit_adder.adder/COUT | fa_1 A->COUT | 2.004638 | 2.011730 | 0.402101 | 0.402101 | 0.406400 | -4.30 | 0.105172 | 0.108253 | 0.109327 | -1.07 |
| slice[0].first_bit_adder.adder/COUT to slice[1].genblk1.middle_bit_adder.adder/CIN | wire far end | 2.004902 | 2.011990 | 0.000264 |  | 0.000260 | +0.00 | 0.105172 |  | 0.109364 | -4.19 |
| slice[1].genblk1.middle_bit_adder.adder/CIN to slice[1].genblk1.middle_bit_adder.adder/COUT | fa_1 CIN->COUT | 2.206861 | 2.218870 | 0.201959 | 0.201959 | 0.206880 | -4.92 | 0.083768 | 0.082664 | 0.083415 | -0.75 |
| slice[1].genblk1.middle_bit_adder.adder/COUT to slice[2].genblk1.middle_bit_adder.adder/CIN | wire far end | 2.207024 | 2.219030 | 0.000163 |  | 0.000160 | +0.00 | 0.083768 |  | 0.083437 | +0.33 |
| slice[2].genblk1.middle_bit_adder.adder/CIN to slice[2].genblk1.middle_bit_adder.adder/COUT | fa_1 CIN->COUT | 2.411150 | 2.428070 | 0.204125 | 0.204125 | 0.209040 | -4.91 | 0.093546 | 0.094419 | 0.094531 | -0.11 |
| slice[2].genblk1.middle_bit_adder.adder/COUT to slice[3].genblk1.last_bit_adder.adder/CIN | wire far end | 2.411404 | 2.428320 | 0.000254 |  | 0.000250 | +0.00 | 0.093546 |  | 0.094566 | -1.02 |
| slice[3].genblk1.last_bit_adder.adder/CIN to slice[3].genblk1.last_bit_adder.adder/SUM | fa_1 CIN->SUM | 2.846933 | 2.865660 | 0.435529 | 0.435529 | 0.437340 | -1.81 | 0.085541 | 0.065428 | 0.064656 | +0.77 |
| slice[3].genblk1.last_bit_adder.adder/SUM to slice[3].sum_driver/A | wire far end | 2.847038 | 2.865760 | 0.000105 |  | 0.000100 | +0.00 | 0.085541 |  | 0.064665 | +20.88 |
| slice[3].sum_driver/A to slice[3].sum_driver/Z | ebufn_4 A->Z | 3.061324 | 3.064250 | 0.214286 | 0.214286 | 0.198490 | +15.80 | 0.077374 | 0.072846 | 0.076300 | -3.45 |
| slice[3].sum_driver/Z to slice[3].later_bit.register/D | wire near end | 3.062101 | 3.064900 | 0.000777 |  | 0.000650 | +0.13 | 0.077875 |  | 0.076707 | +1.17 |

## Stage errors by kind

| kind | stages | delay error min / median / max (ps) | slew error min / median / max (ps) |
|---|---|---|---|
| a222oi_1 A2->Y | 5 | -2.27 / -2.27 / +4.98 | -25.32 / -25.29 / -1.38 |
| clock network | 4 | -0.04 / +0.42 / +0.42 | -0.82 / -0.44 / -0.44 |
| ebufn_4 A->Z | 4 | +7.71 / +17.06 / +18.57 | -27.64 / -3.20 / -2.77 |
| fa_1 A->COUT | 4 | -16.19 / -4.30 / -4.30 | -1.23 / -1.07 / -1.07 |
| fa_1 A->SUM | 1 | -8.98 / -8.98 / -8.98 | -2.13 / -2.13 / -2.13 |
| fa_1 CIN->COUT | 6 | -4.92 / -3.14 / +3.41 | -0.80 / -0.43 / +0.30 |
| fa_1 CIN->SUM | 3 | -1.81 / -1.17 / -0.66 | +0.61 / +0.77 / +0.80 |
| sdfxtp_1 CLK->Q | 4 | +0.91 / +3.22 / +3.28 | -11.27 / +15.37 / +15.80 |
| wire far end | 26 | -0.44 / +0.01 / +0.37 | -46.80 / -0.33 / +25.97 |
| wire near end | 7 | -0.10 / -0.08 / +0.13 | +0.36 / +0.36 / +10.22 |

![delay errors](paths_tt_delay.png)

![slew errors](paths_tt_slew.png)

## Side states

Where an arc allows several states, each was simulated with the characterisation's bench at OpenSTA's input slew and output capacitance, and the slowest was tied.

| instance | arc | tied state | delays of the allowed states (ns) |
|---|---|---|---|
| slice[0].first_select | a222oi_1 A2 fall to Y rise | A1=1 B1=1 B2=0 C1=1 C2=0 | 0.7388, 0.8698, 0.8965, 0.9043, 1.0310, 1.0635, 0.9324, 1.0635, 1.0961 |
| slice[0].first_bit_adder.adder | fa_1 A rise to COUT rise | B=0 CIN=1 | 0.4049, 0.4042 |
| slice[1].genblk1.middle_bit_adder.adder | fa_1 CIN rise to COUT rise | A=0 B=1 | 0.2028, 0.2022 |
| slice[2].genblk1.middle_bit_adder.adder | fa_1 CIN rise to COUT rise | A=0 B=1 | 0.2049, 0.2040 |
| slice[3].genblk1.last_bit_adder.adder | fa_1 CIN rise to SUM fall | A=0 B=1 | 0.4360, 0.4034 |
| slice[3].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[0].first_select | a222oi_1 A2 rise to Y fall | A1=1 B1=0 B2=0 C1=0 C2=0 | 0.2899, 0.2806, 0.2813, 0.2844, 0.2760, 0.2767, 0.2851, 0.2767, 0.2774 |
| slice[0].first_bit_adder.adder | fa_1 A fall to COUT fall | B=0 CIN=1 | 0.5613, 0.5529 |
| slice[1].genblk1.middle_bit_adder.adder | fa_1 CIN fall to COUT fall | A=0 B=1 | 0.4242, 0.3897 |
| slice[2].genblk1.middle_bit_adder.adder | fa_1 CIN fall to COUT fall | A=0 B=1 | 0.4309, 0.3968 |
| slice[3].genblk1.last_bit_adder.adder | fa_1 CIN fall to COUT fall | A=0 B=1 | 0.4312, 0.3970 |
| slice[2].genblk1.middle_bit_adder.adder | fa_1 CIN rise to SUM fall | A=0 B=1 | 0.4288, 0.3962 |
| slice[2].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[0].first_bit_adder.adder | fa_1 A rise to SUM fall | B=0 CIN=1 | 0.7306, 0.7098 |
| slice[0].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[1].genblk1.middle_bit_adder.adder | fa_1 CIN rise to SUM fall | A=0 B=1 | 0.4401, 0.4074 |
| slice[1].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[3].later_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |
| slice[0].first_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |
| slice[1].later_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |
| slice[2].later_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |

## Stage alone

Path 9: slice[2].later_bit.register/CLK to slice[2].later_bit.register/Q and on to q[2], driven by a ramp of the 0.034848 ns slew measured in the path deck.

| figure | path deck (ns) | alone (ns) | error (ps) |
|---|---|---|---|
| cell delay | 0.381956 | 0.377710 | -4.246 |
| wire delay | 0.000210 | 0.000210 | +0.000 |

## Misses

- stage alone: cell delay slice[2].later_bit.register/CLK to slice[2].later_bit.register/Q: alone 0.377710 ns against 0.381956 ns in the path deck, off by -4.246 ps, allowed 1.910 ps
- path 1 ebufn_4 A->Z slice[3].sum_driver/A to slice[3].sum_driver/Z: delay off by +15.80 ps, allowed 9.92 ps
- path 3 ebufn_4 A->Z slice[2].sum_driver/A to slice[2].sum_driver/Z: delay off by +18.32 ps, allowed 8.44 ps; slew off by -2.77 ps, allowed 2.60 ps
- path 4 ebufn_4 A->Z slice[0].sum_driver/A to slice[0].sum_driver/Z: slew off by -27.64 ps, allowed 8.55 ps
- path 5 ebufn_4 A->Z slice[1].sum_driver/A to slice[1].sum_driver/Z: delay off by +18.57 ps, allowed 8.55 ps; slew off by -2.94 ps, allowed 2.65 ps
- path 7 sdfxtp_1 CLK->Q slice[0].first_bit.register/CLK to slice[0].first_bit.register/Q: slew off by +15.40 ps, allowed 8.14 ps
- path 8 sdfxtp_1 CLK->Q slice[1].later_bit.register/CLK to slice[1].later_bit.register/Q: slew off by +15.35 ps, allowed 7.73 ps
- path 9 sdfxtp_1 CLK->Q slice[2].later_bit.register/CLK to slice[2].later_bit.register/Q: slew off by +15.80 ps, allowed 7.47 ps
