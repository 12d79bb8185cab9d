# Paths at tt

Made by `retrace-rc paths --corner tt --jobs 8 --cache build/cache_fresh` at commit 8c0eb82. OpenSTA (dmp_ceff_elmore) timed the datapath with the working library and the SPEF of its routes, and ngspice simulated each of its 10 worst paths in one deck built from the same SPEF as read back, with the C-extracted cells.

## Gate

`path_arrival`: PASS. The largest error of a whole-path arrival is -0.99% on path 2, against 10% of ngspice's arrival.

## Resolution

| side | resolution |
|---|---|
| OpenSTA | 0.001 ps (six digits in ns) |
| ngspice | step ceiling 0.25 ps; path 1 run again with a ceiling of 0.1 ps moved no arrival by more than 0.040 ps (129 s of ngspice); measures printed to 6 digits (0.01 ps at these arrivals) |

A delay is the difference of two crossings, so a stage or path delay within 0.201 ps of ngspice's is no miss.

## Paths

Arrivals are in ns from the clock edge at `clk`, and an error is OpenSTA's less ngspice's over ngspice's. The gate judges the arrival, which holds the input delay that both sides copy at an input port, so the delay from the path's start is given too. A deck's load is its instances, transistors, resistors and capacitors.

| path | startpoint | endpoint pin | OpenSTA | ngspice | error (%) | delay from start error (%) | slack | deck load | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | select[0] | slice[3].later_bit.register/D | 3.039865 | 3.064900 | -0.82 | -0.98 | 1.857661 | 12 / 252 / 291 / 266 | 58.4 |
| 2 | select[0] | carry_out_n | 2.616882 | 2.643040 | -0.99 | -1.22 | 1.883118 | 8 / 160 / 161 / 146 | 29.5 |
| 3 | select[0] | slice[2].later_bit.register/D | 2.802180 | 2.816960 | -0.52 | -0.64 | 2.104485 | 11 / 224 / 205 / 183 | 45.5 |
| 4 | select[0] | slice[0].first_bit.register/D | 2.643034 | 2.659870 | -0.63 | -0.78 | 2.213493 | 9 / 168 / 263 / 246 | 31.1 |
| 5 | select[0] | slice[1].later_bit.register/D | 2.616884 | 2.624090 | -0.27 | -0.34 | 2.289718 | 10 / 196 / 188 / 170 | 36.2 |
| 6 | slice[3].later_bit.register | q[3] | 0.880669 | 0.880360 | +0.04 | +0.04 | 3.619331 | 3 / 70 / 111 / 105 | 4.0 |
| 7 | slice[0].first_bit.register | q[0] | 0.506744 | 0.504873 | +0.37 | +0.37 | 3.993256 | 4 / 102 / 71 / 63 | 6.3 |
| 8 | slice[1].later_bit.register | q[1] | 0.500800 | 0.498877 | +0.39 | +0.39 | 3.999200 | 4 / 102 / 70 / 62 | 5.7 |
| 9 | slice[2].later_bit.register | q[2] | 0.496879 | 0.494940 | +0.39 | +0.39 | 4.003120 | 4 / 102 / 128 / 118 | 5.9 |
| 10 | scan_enable | slice[2].later_bit.register/SCE | 0.500431 | 0.500587 | -0.03 | -26.58 | 4.322853 | 5 / 148 / 171 / 155 | 8.4 |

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

Each cell stage that misses was simulated again with its driver alone: a ramp of OpenSTA's slew at the input pin, the side ties of its path deck, and one capacitor on the output of OpenSTA's capacitance of the net, less a three-state driver's own Z, which its extracted netlist already holds. That is the case that the Liberty tables describe, and the arc's tables are read at OpenSTA's slew and its whole net capacitance. Where the run meets both tables within the arc bound, 5% of the run's figure or 2 ps, whichever is larger, the miss is put down to OpenSTA's load model of the net (effective capacitance, slew at the pin) and is a finding rather than a miss. Otherwise it stays a miss of our model. The 7 runs simulated afresh took 18.7 s of ngspice, and 0 came from the simulation cache.

| path | stage | input slew (ns) | net (fF) | own Z (fF) | lumped (fF) | run delay (ns) | table delay (ns) | error (ps) | allowed (ps) | run slew (ns) | table slew (ns) | error (ps) | allowed (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | ebufn_4 A->Z slice[3].sum_driver/Z | 0.083146 | 35.525 | 8.698 | 26.827 | 0.214394 | 0.213835 | -0.56 | 10.72 | 0.073478 | 0.073544 | +0.07 | 3.67 | OpenSTA's load model |
| 3 | ebufn_4 A->Z slice[2].sum_driver/Z | 0.079790 | 20.556 | 8.698 | 11.858 | 0.185857 | 0.185127 | -0.73 | 9.29 | 0.048605 | 0.048571 | -0.03 | 2.43 | OpenSTA's load model |
| 4 | ebufn_4 A->Z slice[0].sum_driver/Z | 0.193633 | 89.168 | 8.698 | 80.470 | 0.343400 | 0.343310 | -0.09 | 17.17 | 0.163876 | 0.163980 | +0.10 | 8.19 | OpenSTA's load model |
| 5 | ebufn_4 A->Z slice[1].sum_driver/Z | 0.083668 | 20.904 | 8.698 | 12.206 | 0.188333 | 0.187590 | -0.74 | 9.42 | 0.049195 | 0.049164 | -0.03 | 2.46 | OpenSTA's load model |
| 7 | sdfxtp_1 CLK->Q slice[0].first_bit.register/Q | 0.033861 | 15.326 | 0.000 | 15.326 | 0.393485 | 0.393337 | -0.15 | 19.67 | 0.176620 | 0.176744 | +0.12 | 8.83 | OpenSTA's load model |
| 8 | sdfxtp_1 CLK->Q slice[1].later_bit.register/Q | 0.033861 | 14.544 | 0.000 | 14.544 | 0.387655 | 0.387502 | -0.15 | 19.38 | 0.168443 | 0.168577 | +0.13 | 8.42 | OpenSTA's load model |
| 9 | sdfxtp_1 CLK->Q slice[2].later_bit.register/Q | 0.033860 | 14.050 | 0.000 | 14.050 | 0.383966 | 0.383816 | -0.15 | 19.20 | 0.163279 | 0.163417 | +0.14 | 8.16 | OpenSTA's load model |

## Misses

- path 1 ebufn_4 A->Z slice[3].sum_driver/A to slice[3].sum_driver/Z: delay off by +13.77 ps, allowed 9.92 ps; slew off by -4.39 ps, allowed 3.81 ps; the driver alone puts it down to OpenSTA's load model
- path 3 ebufn_4 A->Z slice[2].sum_driver/A to slice[2].sum_driver/Z: delay off by +15.96 ps, allowed 8.44 ps; slew off by -3.80 ps, allowed 2.60 ps; the driver alone puts it down to OpenSTA's load model
- path 4 ebufn_4 A->Z slice[0].sum_driver/A to slice[0].sum_driver/Z: slew off by -28.31 ps, allowed 8.55 ps; the driver alone puts it down to OpenSTA's load model
- path 5 ebufn_4 A->Z slice[1].sum_driver/A to slice[1].sum_driver/Z: delay off by +16.38 ps, allowed 8.55 ps; slew off by -3.96 ps, allowed 2.65 ps; the driver alone puts it down to OpenSTA's load model
- path 7 sdfxtp_1 CLK->Q slice[0].first_bit.register/CLK to slice[0].first_bit.register/Q: slew off by +13.41 ps, allowed 8.14 ps; the driver alone puts it down to OpenSTA's load model
- path 8 sdfxtp_1 CLK->Q slice[1].later_bit.register/CLK to slice[1].later_bit.register/Q: slew off by +13.36 ps, allowed 7.73 ps; the driver alone puts it down to OpenSTA's load model
- path 9 sdfxtp_1 CLK->Q slice[2].later_bit.register/CLK to slice[2].later_bit.register/Q: slew off by +13.81 ps, allowed 7.47 ps; the driver alone puts it down to OpenSTA's load model
