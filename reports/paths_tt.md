# Paths at tt

Made by `retrace-rc paths --corner tt --jobs 8 --cache build/cache_fresh` at commit 7caa9c8. OpenSTA (dmp_ceff_elmore) timed the datapath with the working library and the SPEF of its routes, and ngspice simulated each of its 10 worst paths in one deck built from the same SPEF as read back, with the C-extracted cells.

## Gate

`path_arrival`: PASS. The largest error of a whole-path arrival is -0.99% on path 2, against 10% of ngspice's arrival.

## Resolution

| side | resolution |
|---|---|
| OpenSTA | 0.001 ps (six digits in ns) |
| ngspice | step ceiling 0.25 ps; path 1 run again with a ceiling of 0.1 ps moved no arrival by more than 0.040 ps (108 s of ngspice); measures printed to 6 digits (0.01 ps at these arrivals) |

A delay is the difference of two crossings, so a stage or path delay within 0.201 ps of ngspice's is no miss.

## Paths

Arrivals are in ns from the clock edge at `clk`, and an error is OpenSTA's less ngspice's over ngspice's. The gate judges the arrival, which holds the input delay that both sides copy at an input port, so the delay from the path's start is given too. A deck's load is its instances, transistors, resistors and capacitors.

| path | startpoint | endpoint pin | OpenSTA | ngspice | error (%) | delay from start error (%) | slack | deck load | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | select[0] | slice[3].later_bit.register/D | 3.039865 | 3.064900 | -0.82 | -0.98 | 1.857661 | 12 / 252 / 291 / 266 | 56.5 |
| 2 | select[0] | carry_out_n | 2.616882 | 2.643040 | -0.99 | -1.22 | 1.883118 | 8 / 160 / 161 / 146 | 31.6 |
| 3 | select[0] | slice[2].later_bit.register/D | 2.802180 | 2.816960 | -0.52 | -0.64 | 2.104485 | 11 / 224 / 205 / 183 | 48.4 |
| 4 | select[0] | slice[0].first_bit.register/D | 2.643034 | 2.659870 | -0.63 | -0.78 | 2.213493 | 9 / 168 / 263 / 246 | 33.9 |
| 5 | select[0] | slice[1].later_bit.register/D | 2.616884 | 2.624090 | -0.27 | -0.34 | 2.289718 | 10 / 196 / 188 / 170 | 37.9 |
| 6 | slice[3].later_bit.register | q[3] | 0.880669 | 0.880360 | +0.04 | +0.04 | 3.619331 | 3 / 70 / 111 / 105 | 5.4 |
| 7 | slice[0].first_bit.register | q[0] | 0.506744 | 0.504873 | +0.37 | +0.37 | 3.993256 | 4 / 102 / 71 / 63 | 6.9 |
| 8 | slice[1].later_bit.register | q[1] | 0.500800 | 0.498877 | +0.39 | +0.39 | 3.999200 | 4 / 102 / 70 / 62 | 6.8 |
| 9 | slice[2].later_bit.register | q[2] | 0.496879 | 0.494940 | +0.39 | +0.39 | 4.003120 | 4 / 102 / 128 / 118 | 6.1 |
| 10 | scan_enable | slice[2].later_bit.register/SCE | 0.500431 | 0.500587 | -0.03 | -26.58 | 4.322853 | 5 / 148 / 171 / 155 | 9.9 |

## Stages of path 1

Arrivals at the end of each stage, delays and slews are in ns and errors in ps, OpenSTA's less ngspice's. A cell stage's slew error is taken against report_dcalc's slew of the arc, because report_checks prints the worst slew over every arc into the pin.

| stage | kind | OpenSTA arrival | ngspice arrival | OpenSTA delay | report_dcalc delay | ngspice delay | error (ps) | OpenSTA slew | report_dcalc slew | ngspice slew | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| select[0] to slice[0].first_select/A2 | wire near end | 0.500182 | 0.500278 | 0.000182 |  | 0.000278 | -0.10 | 0.100365 |  | 0.100030 | +0.33 |
| slice[0].first_select/A2 to slice[0].first_select/Y | a222oi_1 A2->Y | 1.587241 | 1.598330 | 1.087059 | 1.087059 | 1.098052 | -10.99 | 1.250678 | 1.272491 | 1.309520 | -37.03 |
| slice[0].first_select/Y to slice[0].first_bit_adder.adder/A | wire far end | 1.593687 | 1.605330 | 0.006446 |  | 0.007000 | -0.55 | 1.250727 |  | 1.309390 | -58.66 |
| slice[0].first_bit_adder.adder/A to slice[0].first_bit_adder.adder/COUT | fa_1 A->COUT | 1.993126 | 2.011730 | 0.399438 | 0.399438 | 0.406400 | -6.96 | 0.103237 | 0.106371 | 0.109328 | -2.96 |
| slice[0].first_bit_adder.adder/COUT to slice[1].genblk1.middle_bit_adder.adder/CIN | wire far end | 1.993381 | 2.011990 | 0.000256 |  | 0.000260 | -0.00 | 0.103237 |  | 0.109364 | -6.13 |
| slice[1].genblk1.middle_bit_adder.adder/CIN to slice[1].genblk1.middle_bit_adder.adder/COUT | fa_1 CIN->COUT | 2.193039 | 2.218870 | 0.199658 | 0.199658 | 0.206880 | -7.22 | 0.081822 | 0.080777 | 0.083415 | -2.64 |
| slice[1].genblk1.middle_bit_adder.adder/COUT to slice[2].genblk1.middle_bit_adder.adder/CIN | wire far end | 2.193196 | 2.219030 | 0.000157 |  | 0.000160 | -0.00 | 0.081822 |  | 0.083437 | -1.62 |
| slice[2].genblk1.middle_bit_adder.adder/CIN to slice[2].genblk1.middle_bit_adder.adder/COUT | fa_1 CIN->COUT | 2.395017 | 2.428070 | 0.201821 | 0.201821 | 0.209040 | -7.22 | 0.091553 | 0.092547 | 0.094531 | -1.98 |
| slice[2].genblk1.middle_bit_adder.adder/COUT to slice[3].genblk1.last_bit_adder.adder/CIN | wire far end | 2.395263 | 2.428320 | 0.000246 |  | 0.000250 | -0.00 | 0.091553 |  | 0.094566 | -3.01 |
| slice[3].genblk1.last_bit_adder.adder/CIN to slice[3].genblk1.last_bit_adder.adder/SUM | fa_1 CIN->SUM | 2.826765 | 2.865660 | 0.431502 | 0.431502 | 0.437340 | -5.84 | 0.083146 | 0.063368 | 0.064656 | -1.29 |
| slice[3].genblk1.last_bit_adder.adder/SUM to slice[3].sum_driver/A | wire far end | 2.826856 | 2.865760 | 0.000091 |  | 0.000100 | -0.01 | 0.083146 |  | 0.064665 | +18.48 |
| slice[3].sum_driver/A to slice[3].sum_driver/Z | ebufn_4 A->Z | 3.039117 | 3.064250 | 0.212260 | 0.212260 | 0.198490 | +13.77 | 0.075969 | 0.071913 | 0.076300 | -4.39 |
| slice[3].sum_driver/Z to slice[3].later_bit.register/D | wire near end | 3.039865 | 3.064900 | 0.000748 |  | 0.000650 | +0.10 | 0.076437 |  | 0.076707 | -0.27 |

## Stage errors by kind

| kind | stages | delay error min / median / max (ps) | slew error min / median / max (ps) |
|---|---|---|---|
| a222oi_1 A2->Y | 5 | -10.99 / -10.99 / +1.03 | -37.05 / -37.03 / -6.51 |
| clock network | 4 | -0.19 / +0.11 / +0.11 | -0.90 / -0.68 / -0.67 |
| ebufn_4 A->Z | 4 | +6.41 / +14.86 / +16.38 | -28.31 / -4.17 / -3.80 |
| fa_1 A->COUT | 4 | -21.83 / -6.96 / -6.96 | -3.58 / -2.96 / -2.96 |
| fa_1 A->SUM | 1 | -11.66 / -11.66 / -11.66 | -3.52 / -3.52 / -3.52 |
| fa_1 CIN->COUT | 6 | -7.22 / -4.75 / -1.05 | -2.64 / -2.15 / -0.80 |
| fa_1 CIN->SUM | 3 | -5.84 / -5.03 / -5.01 | -1.53 / -1.29 / -1.16 |
| sdfxtp_1 CLK->Q | 4 | +0.19 / +1.76 / +1.82 | -12.31 / +13.39 / +13.81 |
| wire far end | 26 | -0.55 / -0.00 / +0.32 | -58.68 / -1.94 / +24.37 |
| wire near end | 7 | -0.11 / -0.10 / +0.10 | -0.27 / +0.33 / +8.47 |

![delay errors](paths_tt_delay.png)

![slew errors](paths_tt_slew.png)

## Side states

Where an arc allows several states, each was simulated with the characterisation's bench at OpenSTA's input slew and output capacitance, and the slowest was tied.

| instance | arc | tied state | delays of the allowed states (ns) |
|---|---|---|---|
| slice[0].first_select | a222oi_1 A2 fall to Y rise | A1=1 B1=1 B2=0 C1=1 C2=0 | 0.7328, 0.8626, 0.8893, 0.8967, 1.0222, 1.0547, 0.9248, 1.0548, 1.0873 |
| slice[0].first_bit_adder.adder | fa_1 A rise to COUT rise | B=0 CIN=1 | 0.4023, 0.4016 |
| slice[1].genblk1.middle_bit_adder.adder | fa_1 CIN rise to COUT rise | A=0 B=1 | 0.2005, 0.1999 |
| slice[2].genblk1.middle_bit_adder.adder | fa_1 CIN rise to COUT rise | A=0 B=1 | 0.2026, 0.2018 |
| slice[3].genblk1.last_bit_adder.adder | fa_1 CIN rise to SUM fall | A=0 B=1 | 0.4322, 0.3996 |
| slice[3].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[0].first_select | a222oi_1 A2 rise to Y fall | A1=1 B1=0 B2=0 C1=0 C2=0 | 0.2859, 0.2765, 0.2772, 0.2804, 0.2720, 0.2726, 0.2811, 0.2726, 0.2733 |
| slice[0].first_bit_adder.adder | fa_1 A fall to COUT fall | B=0 CIN=1 | 0.5559, 0.5476 |
| slice[1].genblk1.middle_bit_adder.adder | fa_1 CIN fall to COUT fall | A=0 B=1 | 0.4195, 0.3848 |
| slice[2].genblk1.middle_bit_adder.adder | fa_1 CIN fall to COUT fall | A=0 B=1 | 0.4266, 0.3923 |
| slice[3].genblk1.last_bit_adder.adder | fa_1 CIN fall to COUT fall | A=0 B=1 | 0.4302, 0.3961 |
| slice[2].genblk1.middle_bit_adder.adder | fa_1 CIN rise to SUM fall | A=0 B=1 | 0.4248, 0.3922 |
| slice[2].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[0].first_bit_adder.adder | fa_1 A rise to SUM fall | B=0 CIN=1 | 0.7281, 0.7072 |
| slice[0].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[1].genblk1.middle_bit_adder.adder | fa_1 CIN rise to SUM fall | A=0 B=1 | 0.4363, 0.4037 |
| slice[1].sum_driver | ebufn_4 A fall to Z fall | TE_B=0 | one state |
| slice[3].later_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |
| slice[0].first_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |
| slice[1].later_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |
| slice[2].later_bit.register | sdfxtp_1 CLK rise to Q rise | D=1 SCD=0 SCE=0 | one state |

## Stage alone

Path 2: slice[0].first_bit_adder.adder/A to slice[0].first_bit_adder.adder/COUT and on to slice[1].genblk1.middle_bit_adder.adder/CIN, simulated again with the same tied state and loads, driven once by the input waveform of the path deck (129 samples as a PWL source) and once by a ramp of the 0.306750 ns slew measured there. The PWL replay is held to 0.5% or 0.1 ps, whichever is larger, and the ramp to the arc bound, 5% or 2 ps. The ramp's error is what the ramp input of the Liberty tables costs this stage.

| figure | path deck (ns) | PWL (ns) | error (ps) | allowed (ps) | ramp (ns) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|---|
| cell delay | 0.576312 | 0.576370 | +0.058 | 2.882 | 0.560820 | -15.492 | 28.816 |
| wire delay | 0.000260 | 0.000260 | +0.000 | 0.100 | 0.000260 | +0.000 | 2.000 |

## Stage attribution

Each cell stage that misses was simulated again with its driver alone, three times, each run differing from the one before in one thing. The first is the case that the Liberty tables describe: a ramp of OpenSTA's slew at the input pin, the side ties of the path deck, and one capacitor of OpenSTA's capacitance of the net, less a three-state driver's own Z, which its extracted netlist already holds. The second drives the same load with the path deck's own input waveform. The third keeps that waveform and loads the output with the net's wire capacitance and the extracted netlists of its other pins, with every resistor of the net shorted. So OpenSTA's error against the path deck falls into shares: OpenSTA's tables (report_dcalc against the tables at its whole net capacitance), the table fit (the tables against the first run), the input (the first run against the second), the pin capacitance (the second against the third) and the net resistance (the third against the path deck). The table fit and the pin capacitance are ours, the rest OpenSTA's. A miss is put down to OpenSTA's load model (effective capacitance, slew at the pin) only when the table fit lies within the arc bound (5% of the first run's figure or 2 ps) and, for each figure that misses, our shares lie within the stage's limit and OpenSTA's alone are past it. It is put down to our model when the table fit misses or our shares alone are past the limit, and to both models when neither alone is. Both stay misses. The runs of 7 stages simulated afresh took 70.6 s of ngspice, and those of 0 came from the simulation cache.

| path | stage | input slew (ns) | net (fF) | own Z (fF) | lumped (fF) | verdict |
|---|---|---|---|---|---|---|
| 1 | ebufn_4 A->Z slice[3].sum_driver/Z | 0.083146 | 35.525 | 8.698 | 26.827 | both models |
| 3 | ebufn_4 A->Z slice[2].sum_driver/Z | 0.079790 | 20.556 | 8.698 | 11.858 | our model |
| 4 | ebufn_4 A->Z slice[0].sum_driver/Z | 0.193633 | 89.168 | 8.698 | 80.470 | OpenSTA's load model |
| 5 | ebufn_4 A->Z slice[1].sum_driver/Z | 0.083668 | 20.904 | 8.698 | 12.206 | our model |
| 7 | sdfxtp_1 CLK->Q slice[0].first_bit.register/Q | 0.033861 | 15.326 | 0.000 | 15.326 | our model |
| 8 | sdfxtp_1 CLK->Q slice[1].later_bit.register/Q | 0.033861 | 14.544 | 0.000 | 14.544 | our model |
| 9 | sdfxtp_1 CLK->Q slice[2].later_bit.register/Q | 0.033860 | 14.050 | 0.000 | 14.050 | our model |

OpenSTA's error against the path deck by share, in ps:

| path | stage | figure | OpenSTA (ns) | path deck (ns) | error | OpenSTA's tables | table fit | input | pin capacitance | net resistance | ours | OpenSTA's | allowed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | ebufn_4 A->Z slice[3].sum_driver/Z | delay | 0.212260 | 0.198490 | +13.77 | -1.58 | -0.56 | +7.77 | +7.06 | +1.08 | +6.50 | +7.27 | 9.92 |
| 1 | ebufn_4 A->Z slice[3].sum_driver/Z | slew | 0.071913 | 0.076300 | -4.39 | -1.63 | +0.07 | -0.20 | -3.00 | +0.37 | -2.93 | -1.46 | 3.81 |
| 3 | ebufn_4 A->Z slice[2].sum_driver/Z | delay | 0.184790 | 0.168830 | +15.96 | -0.34 | -0.73 | +7.49 | +9.43 | +0.11 | +8.70 | +7.26 | 8.44 |
| 3 | ebufn_4 A->Z slice[2].sum_driver/Z | slew | 0.048289 | 0.052090 | -3.80 | -0.28 | -0.03 | -0.21 | -3.82 | +0.55 | -3.85 | +0.05 | 2.60 |
| 4 | ebufn_4 A->Z slice[0].sum_driver/Z | delay | 0.325572 | 0.319160 | +6.41 | -17.74 | -0.09 | +2.53 | +5.62 | +16.09 | +5.53 | +0.88 | 15.96 |
| 4 | ebufn_4 A->Z slice[0].sum_driver/Z | slew | 0.142693 | 0.170999 | -28.31 | -21.29 | +0.10 | -0.49 | -2.45 | -4.18 | -2.35 | -25.96 | 8.55 |
| 5 | ebufn_4 A->Z slice[1].sum_driver/Z | delay | 0.187449 | 0.171070 | +16.38 | -0.14 | -0.74 | +7.91 | +9.32 | +0.03 | +8.58 | +7.80 | 8.55 |
| 5 | ebufn_4 A->Z slice[1].sum_driver/Z | slew | 0.049046 | 0.053006 | -3.96 | -0.12 | -0.03 | -0.21 | -3.77 | +0.17 | -3.80 | -0.16 | 2.65 |
| 7 | sdfxtp_1 CLK->Q slice[0].first_bit.register/Q | delay | 0.392972 | 0.391235 | +1.74 | -0.36 | -0.14 | -4.46 | +6.31 | +0.40 | +6.17 | -4.43 | 19.56 |
| 7 | sdfxtp_1 CLK->Q slice[0].first_bit.register/Q | slew | 0.176233 | 0.162822 | +13.41 | -0.51 | +0.12 | +0.00 | +14.11 | -0.32 | +14.24 | -0.83 | 8.14 |
| 8 | sdfxtp_1 CLK->Q slice[1].later_bit.register/Q | delay | 0.387120 | 0.385335 | +1.79 | -0.38 | -0.15 | -4.46 | +6.38 | +0.40 | +6.23 | -4.45 | 19.27 |
| 8 | sdfxtp_1 CLK->Q slice[1].later_bit.register/Q | slew | 0.168042 | 0.154682 | +13.36 | -0.53 | +0.13 | +0.00 | +14.10 | -0.34 | +14.23 | -0.87 | 7.73 |
| 9 | sdfxtp_1 CLK->Q slice[2].later_bit.register/Q | delay | 0.383629 | 0.381804 | +1.82 | -0.19 | -0.15 | -4.44 | +6.41 | +0.20 | +6.26 | -4.43 | 19.09 |
| 9 | sdfxtp_1 CLK->Q slice[2].later_bit.register/Q | slew | 0.163156 | 0.149348 | +13.81 | -0.26 | +0.14 | +0.00 | +14.09 | -0.16 | +14.23 | -0.42 | 7.47 |

## Misses

- path 1 ebufn_4 A->Z slice[3].sum_driver/A to slice[3].sum_driver/Z: delay off by +13.77 ps, allowed 9.92 ps; slew off by -4.39 ps, allowed 3.81 ps; the driver alone puts it down to both models
- path 3 ebufn_4 A->Z slice[2].sum_driver/A to slice[2].sum_driver/Z: delay off by +15.96 ps, allowed 8.44 ps; slew off by -3.80 ps, allowed 2.60 ps; the driver alone puts it down to our model
- path 4 ebufn_4 A->Z slice[0].sum_driver/A to slice[0].sum_driver/Z: slew off by -28.31 ps, allowed 8.55 ps; the driver alone puts it down to OpenSTA's load model
- path 5 ebufn_4 A->Z slice[1].sum_driver/A to slice[1].sum_driver/Z: delay off by +16.38 ps, allowed 8.55 ps; slew off by -3.96 ps, allowed 2.65 ps; the driver alone puts it down to our model
- path 7 sdfxtp_1 CLK->Q slice[0].first_bit.register/CLK to slice[0].first_bit.register/Q: slew off by +13.41 ps, allowed 8.14 ps; the driver alone puts it down to our model
- path 8 sdfxtp_1 CLK->Q slice[1].later_bit.register/CLK to slice[1].later_bit.register/Q: slew off by +13.36 ps, allowed 7.73 ps; the driver alone puts it down to our model
- path 9 sdfxtp_1 CLK->Q slice[2].later_bit.register/CLK to slice[2].later_bit.register/Q: slew off by +13.81 ps, allowed 7.47 ps; the driver alone puts it down to our model
