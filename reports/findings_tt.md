# Findings on OpenSTA at tt

Made by `retrace-rc findings --corner tt --jobs 8` at commit 03b43d0. OpenSTA timed the datapath on its SPEF with each delay calculator (dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, prima) on our working library, and with dmp_ceff_elmore on the kit's shipped Liberty (the shipped column). ngspice's figures come from the decks of the path correlation, which simulate OpenSTA's 10 worst paths with the extracted cells and every path net's whole tree.

## Wire delays at the sinks

The path decks probe every sink of every path net, 40 sinks on 19 nets. A sink that several paths reach keeps the figures of the first path deck that holds it. ngspice's wire delay runs from the active driver's input-threshold crossing to the sink's, and OpenSTA's is the wire edge's delay that `report_edges` prints with 9 digits. A sink is listed when the two differ by more than 10% of ngspice's delay. A difference within 0.201 ps (two crossings at 0.1 ps and OpenSTA's digits) is counted as unresolved. These are findings, not failures.

| OpenSTA run | findings | agree | unresolved | largest near-end error | largest far-end error |
|---|---|---|---|---|---|
| dmp_ceff_elmore | 5 | 3 | 32 | none resolved | -0.554 ps (-7.9%) at slice[0].first_bit_adder.adder/A |
| dmp_ceff_two_pole | 5 | 3 | 32 | none resolved | -0.551 ps (-7.9%) at slice[0].first_bit_adder.adder/A |
| arnoldi | 6 | 3 | 31 | +0.446 ps (+23.8%) at slice[0].first_bit.register/D | +0.773 ps (+3.6%) at slice[3].second_select/A1 |
| prima | 5 | 3 | 32 | none resolved | -0.554 ps (-7.9%) at slice[0].first_bit_adder.adder/A |
| shipped | 5 | 3 | 32 | none resolved | -0.653 ps (-9.3%) at slice[0].first_bit_adder.adder/A |

### Error histogram

Resolved sinks counted by OpenSTA's error as a share of ngspice's wire delay.

| error (%) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima | shipped |
|---|---|---|---|---|---|
| below -50 | 0 | 0 | 0 | 0 | 0 |
| -50 to -20 | 5 | 5 | 5 | 5 | 5 |
| -20 to -10 | 0 | 0 | 0 | 0 | 0 |
| -10 to -5 | 1 | 1 | 1 | 1 | 1 |
| -5 to +0 | 0 | 0 | 0 | 0 | 1 |
| +0 to +5 | 2 | 2 | 2 | 2 | 1 |
| +5 to +10 | 0 | 0 | 0 | 0 | 0 |
| +10 to +20 | 0 | 0 | 0 | 0 | 0 |
| +20 to +50 | 0 | 0 | 1 | 0 | 0 |
| +50 and above | 0 | 0 | 0 | 0 | 0 |

### Listed sinks

| OpenSTA run | net | sink | edge | position | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) | D2M (ps) | Elmore (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| dmp_ceff_elmore | select[0] | slice[1].first_select/A2 | fall | far | 0.485 | 0.745 | -0.260 | -34.8 | 0.530 | 0.700 |
| dmp_ceff_elmore | select[0] | slice[2].first_select/A2 | fall | far | 0.440 | 0.674 | -0.234 | -34.8 | 0.461 | 0.634 |
| dmp_ceff_elmore | select[0] | slice[1].first_select/A2 | rise | far | 0.508 | 0.786 | -0.278 | -35.4 | 0.554 | 0.732 |
| dmp_ceff_elmore | select[0] | slice[2].first_select/A2 | rise | far | 0.460 | 0.711 | -0.251 | -35.4 | 0.482 | 0.663 |
| dmp_ceff_elmore | select[0] | slice[3].first_select/A2 | rise | far | 0.386 | 0.597 | -0.211 | -35.4 | 0.377 | 0.556 |
| dmp_ceff_two_pole | select[0] | slice[1].first_select/A2 | fall | far | 0.397 | 0.745 | -0.348 | -46.7 | 0.530 | 0.700 |
| dmp_ceff_two_pole | select[0] | slice[2].first_select/A2 | fall | far | 0.396 | 0.674 | -0.278 | -41.3 | 0.461 | 0.634 |
| dmp_ceff_two_pole | select[0] | slice[1].first_select/A2 | rise | far | 0.416 | 0.786 | -0.370 | -47.1 | 0.554 | 0.732 |
| dmp_ceff_two_pole | select[0] | slice[2].first_select/A2 | rise | far | 0.414 | 0.711 | -0.297 | -41.7 | 0.482 | 0.663 |
| dmp_ceff_two_pole | scan_enable | slice[2].later_bit.register/SCE | rise | far | 0.383 | 0.587 | -0.204 | -34.7 | 0.453 | 0.621 |
| arnoldi | select[0] | slice[1].first_select/A2 | fall | far | 0.485 | 0.745 | -0.260 | -34.8 | 0.530 | 0.700 |
| arnoldi | select[0] | slice[2].first_select/A2 | fall | far | 0.440 | 0.674 | -0.234 | -34.8 | 0.461 | 0.634 |
| arnoldi | select[0] | slice[1].first_select/A2 | rise | far | 0.508 | 0.786 | -0.278 | -35.4 | 0.554 | 0.732 |
| arnoldi | select[0] | slice[2].first_select/A2 | rise | far | 0.460 | 0.711 | -0.251 | -35.4 | 0.482 | 0.663 |
| arnoldi | select[0] | slice[3].first_select/A2 | rise | far | 0.386 | 0.597 | -0.211 | -35.4 | 0.377 | 0.556 |
| arnoldi | bus[0] | slice[0].first_bit.register/D | fall | near | 2.316 | 1.870 | +0.446 | +23.8 | 0.410 | 1.959 |
| prima | select[0] | slice[1].first_select/A2 | fall | far | 0.485 | 0.745 | -0.260 | -34.8 | 0.530 | 0.700 |
| prima | select[0] | slice[2].first_select/A2 | fall | far | 0.440 | 0.674 | -0.234 | -34.8 | 0.461 | 0.634 |
| prima | select[0] | slice[1].first_select/A2 | rise | far | 0.508 | 0.786 | -0.278 | -35.4 | 0.554 | 0.732 |
| prima | select[0] | slice[2].first_select/A2 | rise | far | 0.460 | 0.711 | -0.251 | -35.4 | 0.482 | 0.663 |
| prima | select[0] | slice[3].first_select/A2 | rise | far | 0.386 | 0.597 | -0.211 | -35.4 | 0.377 | 0.556 |
| shipped | select[0] | slice[1].first_select/A2 | fall | far | 0.495 | 0.745 | -0.250 | -33.6 | 0.530 | 0.700 |
| shipped | select[0] | slice[2].first_select/A2 | fall | far | 0.448 | 0.674 | -0.226 | -33.5 | 0.461 | 0.634 |
| shipped | select[0] | slice[1].first_select/A2 | rise | far | 0.529 | 0.786 | -0.257 | -32.7 | 0.554 | 0.732 |
| shipped | select[0] | slice[2].first_select/A2 | rise | far | 0.479 | 0.711 | -0.232 | -32.7 | 0.482 | 0.663 |
| shipped | scan_enable | slice[2].later_bit.register/SCE | rise | far | 0.383 | 0.587 | -0.204 | -34.8 | 0.453 | 0.621 |

## Metric scores

Each closed-form metric at a sink, over the wire delay of ngspice and of each OpenSTA run, at the sinks whose ngspice wire delay is resolved. The metrics come from the SPEF tree with every pin's capacitance of the net's edge at its node, as OpenSTA loads the net. The ramp D2M takes a ramp of OpenSTA's slew at the driver (the dmp_ceff_elmore run's for the ngspice column). The single-pole slew, between the library's slew thresholds, is composed with the column's driver slew by root sum of squares and set against the column's sink slew. A metric that cannot be formed at a sink is counted there (DM1 where 4 m2 < 3 m1^2, a ramp D2M at or below zero).

The dmp_ceff_elmore run's driver ramps are 52 to 1235 times the Elmore delay of these sinks. For a ramp that long, D2M of the ramp moments tends to sqrt(6)/4 ln 2 = 0.4245 of the ramp, less than the half that the ramp D2M takes off, so the ramp D2M is formed only where the ramp is short beside the wire.

Each cell gives the mean ratio with the least and the greatest in brackets, and the count of sinks where the ratio cannot be formed.

| metric | position | sinks | ngspice | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima | shipped |
|---|---|---|---|---|---|---|---|---|
| Elmore | near | 5 | 1.027 (0.917 to 1.151) | 1.266 (1.000 to 1.443) | 0.819 (0.677 to 1.005) | 1.227 (0.846 to 1.443) | 1.266 (1.000 to 1.443) | 1.317 (1.038 to 1.625) |
| Elmore | far | 28 | 1.021 (0.921 to 1.495) | 1.143 (1.000 to 1.443) | 1.181 (1.000 to 1.763) | 1.139 (0.984 to 1.443) | 1.143 (1.000 to 1.443) | 1.177 (0.995 to 1.624) |
| scaled Elmore | near | 5 | 0.712 (0.635 to 0.798) | 0.877 (0.693 to 1.000) | 0.568 (0.470 to 0.696) | 0.851 (0.586 to 1.000) | 0.877 (0.693 to 1.000) | 0.913 (0.720 to 1.127) |
| scaled Elmore | far | 28 | 0.708 (0.639 to 1.037) | 0.792 (0.693 to 1.000) | 0.819 (0.693 to 1.222) | 0.790 (0.682 to 1.000) | 0.792 (0.693 to 1.000) | 0.816 (0.690 to 1.126) |
| D2M | near | 5 | 0.439 (0.219 to 0.565) | 0.568 (0.209 to 0.760) | 0.338 (0.210 to 0.402) | 0.558 (0.177 to 0.760) | 0.568 (0.209 to 0.760) | 0.589 (0.217 to 0.856) |
| D2M | far | 28 | 0.726 (0.631 to 0.862) | 0.817 (0.576 to 1.091) | 0.846 (0.576 to 1.333) | 0.814 (0.569 to 1.091) | 0.817 (0.576 to 1.091) | 0.840 (0.654 to 1.184) |
| DM1 | near | 5 | 0.601 (0.553 to 0.663) | 0.747 (0.537 to 0.879) | 0.476 (0.409 to 0.576) | 0.726 (0.454 to 0.879) | 0.747 (0.537 to 0.879) | 0.776 (0.558 to 0.990) |
| DM1 | far | 28 | 0.738 (0.634 to 0.937) | 0.829 (0.626 to 1.132) | 0.859 (0.626 to 1.383) | 0.826 (0.619 to 1.132) | 0.829 (0.626 to 1.132) | 0.852 (0.667 to 1.191) |
| DM2 | near | 5 | 1.679 (1.048 to 3.324) | 1.916 (1.542 to 3.173) | 1.416 (0.775 to 3.188) | 1.807 (1.485 to 2.684) | 1.916 (1.542 to 3.173) | 1.998 (1.584 to 3.295) |
| DM2 | far | 28 | 0.674 (0.533 to 1.426) | 0.746 (0.566 to 1.045) | 0.769 (0.565 to 1.008) | 0.744 (0.558 to 1.045) | 0.746 (0.566 to 1.045) | 0.773 (0.562 to 1.291) |
| ramp D2M | near | 5 | none formed | none formed | none formed | none formed | none formed | none formed |
| ramp D2M | far | 28 | none formed | none formed | none formed | none formed | none formed | none formed |
| single-pole slew, composed | near | 5 | 0.998 (0.994 to 1.000) | 0.985 (0.941 to 0.996) | 0.994 (0.992 to 0.998) | 0.998 (0.996 to 1.000) | 0.985 (0.941 to 0.996) | 0.989 (0.959 to 0.997) |
| single-pole slew, composed | far | 28 | 1.000 (0.989 to 1.002) | 0.997 (0.990 to 1.000) | 0.998 (0.992 to 1.001) | 0.997 (0.990 to 1.000) | 0.997 (0.990 to 1.000) | 0.997 (0.990 to 1.000) |

## Checks and notes on the sink figures

- From a cell driver, dmp_ceff_elmore's wire delay is the Elmore delay of the tree that the metrics use, within 0.3810% over 28 sinks (the most at q[3]), so our trees, pin capacitances and edges are OpenSTA's within that share.
- From an input port, which drives its net with the SDC's input transition alone, dmp_ceff_elmore's wire delay is ln 2 times the Elmore delay, within 0.0002% over 12 sinks (the most at slice[0].first_select/A2).
- dmp_ceff_elmore and prima give the same wire delay and slews at every sink.
- At a three-state driver OpenSTA keeps one wire delay and slew for each pin and edge, the worst over every arc into the driver, the TE_B arcs included, and report_checks times the path with them. ngspice drives the path's A to Z arc.
- The sink off the paths with the largest ngspice wire delay whose driver is a cell stage, slice[3].second_select/A1 on path 6, was simulated again in a deck of its stage and net alone, driven by the path deck's waveform at slice[3].later_bit.register/CLK: 21.510 ps against 21.500 ps, +0.010 ps, allowed 0.108 ps (pass).

## Stage attribution

Each cell stage that misses was simulated again with its driver alone, three times, each run differing from the one before in one thing. The first is the case that the Liberty tables describe: a ramp of OpenSTA's slew at the input pin, the side ties of the path deck, and one capacitor of OpenSTA's capacitance of the net, less a three-state driver's own Z, which its extracted netlist already holds. The second drives the same load with the path deck's own input waveform. The third keeps that waveform and loads the output with the net's wire capacitance and the extracted netlists of its other pins, with every resistor of the net shorted. So OpenSTA's error against the path deck falls into shares: OpenSTA's tables (report_dcalc against the tables at its whole net capacitance), the table fit (the tables against the first run), the input (the first run against the second), the pin capacitance (the second against the third) and the net resistance (the third against the path deck). The table fit and the pin capacitance are ours, the rest OpenSTA's. A miss is put down to OpenSTA's load model (effective capacitance, slew at the pin) only when the table fit lies within the arc bound (5% of the first run's figure or 2 ps) and, for each figure that misses, our shares lie within the stage's limit and OpenSTA's alone are past it. It is put down to our model when the table fit misses or our shares alone are past the limit, and to both models when neither alone is. Both stay misses. The runs of all 7 stages came from the simulation cache.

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

## D2M over Elmore beside the paper's 0.8003

We searched the random trees of the moment gate (500 trees a seed of 2 to 200 nodes, R from 1000 to 20000 ohm, C from 1 to 20 fF) of seeds 1 to 100, 50000 trees with 5008053 nodes after the root. The largest D2M over Elmore is 0.80668, at node n115 of tree 372 of seed 76. The ratio is above the paper's conjectured bound of 0.8003 at 7 nodes, and 4 m2 < 3 m1^2 holds at 7 nodes. These are two questions, because a ratio above 0.8003 gives 4 m2 < 3 m1^2 only when it is also above 2 ln 2 / sqrt(3) = 0.800377.

A shrink takes the tree of the extreme node and removes one node at a time while the property holds. It tries the nodes from the last back to the first, and for each the merge into its parent (its C added to the parent's, its children hung from the parent through the sum of the two resistances) and then, for a leaf, the removal with its C. The first move that keeps the property is taken and the tries start again from the last node. The root's C does not enter the moments.

| seed | tree | node | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |
|---|---|---|---|---|
| 6 | 452 | n195 | 0.80065 | -0.00207 |
| 7 | 477 | n161 | 0.80145 | -0.00805 |
| 10 | 60 | n115 | 0.80055 | -0.00132 |
| 48 | 291 | n121 | 0.80078 | -0.00305 |
| 61 | 164 | n166 | 0.80103 | -0.00491 |
| 76 | 372 | n115 | 0.80668 | -0.04671 |
| 80 | 119 | n138 | 0.80200 | -0.01215 |

### Fewest nodes the shrink reaches above 0.8003

Tree 372 of seed 76, the tree of node n115, shrinks in 115 moves to 4 nodes. Node n115 then has D2M over Elmore 0.80221 and (4 m2 - 3 m1^2) / m1^2 -0.01369, and no single further move keeps the property.

| node | parent | R (ohm) | C (fF) | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |
|---|---|---|---|---|---|
| in | | | 1136.826 | | |
| n28 | in | 2205.8 | 30.699 | 0.64642 | +1.59913 |
| n92 | n28 | 22444.5 | 2.752 | 0.77225 | +0.22250 |
| n115 | n92 | 16379.3 | 1.314 | 0.80221 | -0.01369 |

### Fewest nodes the shrink reaches with 4 m2 < 3 m1^2

Tree 372 of seed 76, the tree of node n115, shrinks in 115 moves to 4 nodes. Node n115 then has D2M over Elmore 0.80221 and (4 m2 - 3 m1^2) / m1^2 -0.01369, and no single further move keeps the property.

| node | parent | R (ohm) | C (fF) | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |
|---|---|---|---|---|---|
| in | | | 1136.826 | | |
| n28 | in | 2205.8 | 30.699 | 0.64642 | +1.59913 |
| n92 | n28 | 22444.5 | 2.752 | 0.77225 | +0.22250 |
| n115 | n92 | 16379.3 | 1.314 | 0.80221 | -0.01369 |

The shrink stops where no single move keeps the property, which need not be the fewest nodes. A line of two sections, with elements far outside the generator's ranges, passes 0.8003 and keeps 4 m2 >= 3 m1^2: 10 ohm and 30 fF, then 30 kohm and 0.01 fF, give 0.80033 at the far node with (4 m2 - 3 m1^2) / m1^2 +0.00033. A single section and the near node of two sections have m2 >= m1^2, so three sections are the fewest for 4 m2 < 3 m1^2.

## Kit against models

The figures are read from `build/signoff/retrace/models/reference.tt.csv`, which `signoff run signoff/retrace.toml` wrote from the release library that merge makes at commit 03b43d0 (signoff's report names the same SHA-256 of it). Each row sets an entry of our release library (own_ps, at our own index point, from our ngspice runs) beside the kit's shipped table at the same point (kit_ps, interpolated by signoff where the grids differ). The error of an entry is ours less the kit's, over the kit's magnitude, and the medians are of its magnitude, as signoff's kit median is. A positive error means that our figure is the larger.

The pull-up half holds the tables of a rising output (cell_rise, rise_transition) and the pull-down half those of a falling output (cell_fall, fall_transition). Constraints are kept apart, by the edge of the constrained pin (the data pin for setup and hold, the pulse's first edge for min_pulse_width).

- signoff's kit_median_error_tt_extracted_pct is 6.9792%. Our median of the same entries is 6.9793%, and the printed digits allow 6.9766% to 6.9813%, so signoff's figure lies within that range.
- signoff's kit_median_error_tt_constraints_pct is 12.9612%. Our median of the same entries is 12.9611%, and the printed digits allow 12.9607% to 12.9616%, so signoff's figure lies within that range.

### Delays and transitions

| cell | entries | median (%) | pull-up (%) | pull-down (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a222oi_1 | 1692 | 4.74 | 6.03 | 3.95 |
| sky130_fd_sc_hd__clkbuf_8 | 240 | 4.95 | 6.76 | 3.12 |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 5.44 | 10.41 | 4.39 |
| sky130_fd_sc_hd__fa_1 | 1960 | 8.60 | 10.73 | 4.73 |
| sky130_fd_sc_hd__inv_1 | 624 | 9.38 | 24.02 | 3.61 |
| sky130_fd_sc_hd__mux2i_2 | 1248 | 9.63 | 15.02 | 6.58 |
| sky130_fd_sc_hd__nand2_1 | 1200 | 8.41 | 16.73 | 5.75 |
| sky130_fd_sc_hd__sdfxtp_1 | 196 | 4.66 | 8.13 | 3.81 |
| all cells | 7356 | 6.98 | 10.66 | 4.70 |

### Constraints

| cell | entries | median (%) | rising pin (%) | falling pin (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 902 | 12.80 | 20.80 | 8.19 |
| sky130_fd_sc_hd__sdfxtp_1 | 1614 | 13.03 | 15.51 | 11.13 |
| all cells | 2516 | 12.96 | 17.00 | 10.03 |

### The 10 largest delay and transition errors

The entries are ranked by their difference in arc bounds (5% of the kit's figure or 2 ps, whichever is larger), so that an entry near zero does not lead by its ratio alone.

| cell | arc | timing_type | table | index | ours (ps) | kit (ps) | error (%) | arc bounds |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 12 0 | -22.39 | 31.75 | -170.5 | 27.1 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 11 0 | -8.056 | 35.49 | -122.7 | 21.8 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 12 1 | 6.15 | 57.05 | -89.2 | 17.8 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 10 0 | 5.297 | 39.24 | -86.5 | 17.0 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 11 1 | 18.31 | 58.77 | -68.8 | 13.8 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_rise | 12 0 | 293.6 | 183.3 | +60.1 | 12.0 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 9 0 | 17.31 | 42.98 | -59.7 | 11.9 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_rise | 11 0 | 265.7 | 167.1 | +59.0 | 11.8 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_rise | 10 0 | 236.8 | 150.9 | +56.9 | 11.4 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 12 2 | 36.75 | 83.79 | -56.1 | 11.2 |

### The 10 largest constraint errors

They are ranked in the same way.

| cell | arc | timing_type | table | index | ours (ps) | kit (ps) | error (%) | arc bounds |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 11 1 | 137.3 | 26.11 | +425.9 | 55.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 11 0 | 128 | 16.86 | +658.9 | 55.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 10 0 | 124.9 | 35.79 | +248.9 | 44.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 11 2 | 176.7 | 58.47 | +202.3 | 40.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 10 1 | 134.2 | 45.05 | +198.0 | 39.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 11 1 | 90.42 | 32.07 | +182.0 | 29.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 9 0 | 123.7 | 51.98 | +138.0 | 27.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 16 5 | 49.79 | -2.549 | +2053.7 | 26.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 16 4 | 37.48 | -14.59 | +356.8 | 26.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 13 4 | -97.79 | -42.6 | -129.6 | 25.9 |
