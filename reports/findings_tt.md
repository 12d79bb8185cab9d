# Findings on OpenSTA at tt

Made by `retrace-rc findings --corner tt --jobs 4` at commit c2ba4a6. OpenSTA timed the datapath on its SPEF with each delay calculator (dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, prima) on our working library, and with dmp_ceff_elmore on the kit's shipped Liberty (the shipped column). ngspice's figures come from the decks of the path correlation, which simulate OpenSTA's 10 worst paths with the extracted cells and every path net's whole tree.

## Wire delays at the sinks

The path decks probe every sink of every path net, 40 sinks on 19 nets. A sink that several paths reach keeps the figures of the first path deck that holds it. ngspice's wire delay runs from the active driver's input-threshold crossing to the sink's, and OpenSTA's is the wire edge's delay that `report_edges` prints with 9 digits. A sink is listed when the two differ by more than 10% of ngspice's delay. A difference within 0.201 ps (two crossings at 0.1 ps and OpenSTA's digits) is counted as unresolved. These are findings, not failures.

| OpenSTA run | findings | agree | unresolved | largest near-end error | largest far-end error |
|---|---|---|---|---|---|
| dmp_ceff_elmore | 5 | 3 | 32 | none resolved | -0.554 ps (-7.9%) at slice[0].first_bit_adder.adder/A |
| dmp_ceff_two_pole | 5 | 3 | 32 | none resolved | -0.551 ps (-7.9%) at slice[0].first_bit_adder.adder/A |
| arnoldi | 6 | 3 | 31 | none resolved | +0.773 ps (+3.6%) at slice[3].second_select/A1 |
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
| arnoldi | bus[0] | slice[0].first_bit.register/D | fall | far | 2.316 | 1.870 | +0.446 | +23.8 | 0.410 | 1.959 |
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

Each closed-form metric at a sink, over the wire delay of ngspice and of each OpenSTA run, at the sinks whose ngspice wire delay is resolved. The metrics come from the SPEF tree with every pin's capacitance of the net's edge at its node, as OpenSTA loads the net. The ramp D2M takes a ramp of OpenSTA's slew at the driver (the dmp_ceff_elmore run's for the ngspice column). The single-pole slew, between the library's slew thresholds, is set against the slew that the wire adds, the sink's with the driver's taken out by root sum of squares. A metric that cannot be formed at a sink is counted there (DM1 where 4 m2 < 3 m1^2, a ramp D2M at or below zero, a sink slew not above the driver's).

Each cell gives the mean ratio with the least and the greatest in brackets, and the count of sinks where the ratio cannot be formed.

| metric | position | sinks | ngspice | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima | shipped |
|---|---|---|---|---|---|---|---|---|
| Elmore | near | 3 | 0.979 (0.917 to 1.072) | 1.443 (1.443 to 1.443) | 0.697 (0.677 to 0.736) | 1.443 (1.443 to 1.443) | 1.443 (1.443 to 1.443) | 1.476 (1.386 to 1.625) |
| Elmore | far | 30 | 1.026 (0.921 to 1.495) | 1.133 (1.000 to 1.443) | 1.170 (1.000 to 1.763) | 1.123 (0.846 to 1.443) | 1.133 (1.000 to 1.443) | 1.171 (0.995 to 1.624) |
| scaled Elmore | near | 3 | 0.678 (0.635 to 0.743) | 1.000 (1.000 to 1.000) | 0.483 (0.470 to 0.510) | 1.000 (1.000 to 1.000) | 1.000 (1.000 to 1.000) | 1.023 (0.961 to 1.127) |
| scaled Elmore | far | 30 | 0.711 (0.639 to 1.037) | 0.786 (0.693 to 1.000) | 0.811 (0.693 to 1.222) | 0.779 (0.586 to 1.000) | 0.786 (0.693 to 1.000) | 0.812 (0.690 to 1.126) |
| D2M | near | 3 | 0.504 (0.466 to 0.565) | 0.742 (0.733 to 0.760) | 0.359 (0.344 to 0.388) | 0.742 (0.733 to 0.760) | 0.742 (0.733 to 0.760) | 0.760 (0.704 to 0.856) |
| D2M | far | 30 | 0.700 (0.219 to 0.862) | 0.783 (0.209 to 1.091) | 0.810 (0.210 to 1.333) | 0.779 (0.177 to 1.091) | 0.783 (0.209 to 1.091) | 0.806 (0.217 to 1.184) |
| DM1 | near | 3 | 0.593 (0.553 to 0.653) | 0.873 (0.870 to 0.879) | 0.422 (0.409 to 0.448) | 0.873 (0.870 to 0.879) | 0.873 (0.870 to 0.879) | 0.893 (0.836 to 0.990) |
| DM1 | far | 30 | 0.729 (0.563 to 0.937) | 0.811 (0.537 to 1.132) | 0.838 (0.540 to 1.383) | 0.805 (0.454 to 1.132) | 0.811 (0.537 to 1.132) | 0.836 (0.558 to 1.191) |
| DM2 | near | 3 | 1.099 (1.048 to 1.166) | 1.622 (1.569 to 1.650) | 0.783 (0.775 to 0.800) | 1.622 (1.569 to 1.650) | 1.622 (1.569 to 1.650) | 1.656 (1.584 to 1.768) |
| DM2 | far | 30 | 0.799 (0.533 to 3.324) | 0.854 (0.566 to 3.173) | 0.875 (0.565 to 3.188) | 0.833 (0.558 to 2.684) | 0.854 (0.566 to 3.173) | 0.889 (0.562 to 3.295) |
| ramp D2M | near | 3 | none formed | none formed | none formed | none formed | none formed | none formed |
| ramp D2M | far | 30 | none formed | none formed | none formed | none formed | none formed | none formed |
| single-pole slew | near | 3 | 0.098 (0.087 to 0.109), 1 not formed | 0.032 (0.031 to 0.033) | 0.022 (0.021 to 0.024) | 0.032 (0.031 to 0.033) | 0.032 (0.031 to 0.033) | 0.033 (0.031 to 0.035) |
| single-pole slew | far | 30 | 0.233 (0.045 to 0.753), 15 not formed | 0.649 (0.013 to 3.623), 10 not formed | 2.560 (0.057 to 21.214), 16 not formed | 0.617 (0.059 to 1.106), 2 not formed | 0.649 (0.013 to 3.623), 10 not formed | 0.710 (0.015 to 3.417), 10 not formed |

## Checks and notes on the sink figures

- From a cell driver, dmp_ceff_elmore's wire delay is the Elmore delay of the tree that the metrics use, within 0.3810% over 28 sinks (the most at q[3]), so our trees, pin capacitances and edges are OpenSTA's within that share.
- From an input port, which drives its net with the SDC's input transition alone, dmp_ceff_elmore's wire delay is ln 2 times the Elmore delay, within 0.0002% over 12 sinks (the most at slice[0].first_select/A2).
- dmp_ceff_elmore and prima give the same wire delay and slews at every sink.
- At a three-state driver OpenSTA keeps one wire delay and slew for each pin and edge, the worst over every arc into the driver, the TE_B arcs included, and report_checks times the path with them. ngspice drives the path's A to Z arc.
- The sink off the paths with the largest ngspice wire delay whose driver is a cell stage, slice[3].second_select/A1 on path 6, was simulated again in a deck of its stage and net alone, driven by the path deck's waveform at slice[3].later_bit.register/CLK: 21.510 ps against 21.500 ps, +0.010 ps, allowed 0.108 ps (pass).

## Stage attribution

Each cell stage that misses was simulated again with its driver alone: a ramp of OpenSTA's slew at the input pin, the side ties of its path deck, and one capacitor on the output of OpenSTA's capacitance of the net, less a three-state driver's own Z, which its extracted netlist already holds. That is the case that the Liberty tables describe, and the arc's tables are read at OpenSTA's slew and its whole net capacitance. Where the run meets both tables within the arc bound, 5% of the run's figure or 2 ps, whichever is larger, the miss is put down to OpenSTA's load model of the net (effective capacitance, slew at the pin) and is a finding rather than a miss. Otherwise it stays a miss of our model. The 7 runs came from the simulation cache.

| path | stage | input slew (ns) | net (fF) | own Z (fF) | lumped (fF) | run delay (ns) | table delay (ns) | error (ps) | allowed (ps) | run slew (ns) | table slew (ns) | error (ps) | allowed (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | ebufn_4 A->Z slice[3].sum_driver/Z | 0.083146 | 35.525 | 8.698 | 26.827 | 0.214394 | 0.213835 | -0.56 | 10.72 | 0.073478 | 0.073544 | +0.07 | 3.67 | OpenSTA's load model |
| 3 | ebufn_4 A->Z slice[2].sum_driver/Z | 0.079790 | 20.556 | 8.698 | 11.858 | 0.185857 | 0.185127 | -0.73 | 9.29 | 0.048605 | 0.048571 | -0.03 | 2.43 | OpenSTA's load model |
| 4 | ebufn_4 A->Z slice[0].sum_driver/Z | 0.193633 | 89.168 | 8.698 | 80.470 | 0.343400 | 0.343310 | -0.09 | 17.17 | 0.163876 | 0.163980 | +0.10 | 8.19 | OpenSTA's load model |
| 5 | ebufn_4 A->Z slice[1].sum_driver/Z | 0.083668 | 20.904 | 8.698 | 12.206 | 0.188333 | 0.187590 | -0.74 | 9.42 | 0.049195 | 0.049164 | -0.03 | 2.46 | OpenSTA's load model |
| 7 | sdfxtp_1 CLK->Q slice[0].first_bit.register/Q | 0.033861 | 15.326 | 0.000 | 15.326 | 0.393485 | 0.393337 | -0.15 | 19.67 | 0.176620 | 0.176744 | +0.12 | 8.83 | OpenSTA's load model |
| 8 | sdfxtp_1 CLK->Q slice[1].later_bit.register/Q | 0.033861 | 14.544 | 0.000 | 14.544 | 0.387655 | 0.387502 | -0.15 | 19.38 | 0.168443 | 0.168577 | +0.13 | 8.42 | OpenSTA's load model |
| 9 | sdfxtp_1 CLK->Q slice[2].later_bit.register/Q | 0.033860 | 14.050 | 0.000 | 14.050 | 0.383966 | 0.383816 | -0.15 | 19.20 | 0.163279 | 0.163417 | +0.14 | 8.16 | OpenSTA's load model |

The same stages by delay, in ns:

| path | stage | report_dcalc | path deck | driver alone | table |
|---|---|---|---|---|---|
| 1 | ebufn_4 A->Z slice[3].sum_driver/Z | 0.212260 | 0.198490 | 0.214394 | 0.213835 |
| 3 | ebufn_4 A->Z slice[2].sum_driver/Z | 0.184790 | 0.168830 | 0.185857 | 0.185127 |
| 4 | ebufn_4 A->Z slice[0].sum_driver/Z | 0.325572 | 0.319160 | 0.343400 | 0.343310 |
| 5 | ebufn_4 A->Z slice[1].sum_driver/Z | 0.187449 | 0.171070 | 0.188333 | 0.187590 |
| 7 | sdfxtp_1 CLK->Q slice[0].first_bit.register/Q | 0.392972 | 0.391235 | 0.393485 | 0.393337 |
| 8 | sdfxtp_1 CLK->Q slice[1].later_bit.register/Q | 0.387120 | 0.385335 | 0.387655 | 0.387502 |
| 9 | sdfxtp_1 CLK->Q slice[2].later_bit.register/Q | 0.383629 | 0.381804 | 0.383966 | 0.383816 |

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

### Smallest tree above 0.8003

Tree 372 of seed 76, the tree of node n115, shrinks in 115 moves to 4 nodes. Node n115 then has D2M over Elmore 0.80221 and (4 m2 - 3 m1^2) / m1^2 -0.01369, and no single further move keeps the property.

| node | parent | R (ohm) | C (fF) | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |
|---|---|---|---|---|---|
| in | | | 1136.826 | | |
| n28 | in | 2205.8 | 30.699 | 0.64642 | +1.59913 |
| n92 | n28 | 22444.5 | 2.752 | 0.77225 | +0.22250 |
| n115 | n92 | 16379.3 | 1.314 | 0.80221 | -0.01369 |

### Smallest tree with 4 m2 < 3 m1^2

Tree 372 of seed 76, the tree of node n115, shrinks in 115 moves to 4 nodes. Node n115 then has D2M over Elmore 0.80221 and (4 m2 - 3 m1^2) / m1^2 -0.01369, and no single further move keeps the property.

| node | parent | R (ohm) | C (fF) | D2M / Elmore | (4 m2 - 3 m1^2) / m1^2 |
|---|---|---|---|---|---|
| in | | | 1136.826 | | |
| n28 | in | 2205.8 | 30.699 | 0.64642 | +1.59913 |
| n92 | n28 | 22444.5 | 2.752 | 0.77225 | +0.22250 |
| n115 | n92 | 16379.3 | 1.314 | 0.80221 | -0.01369 |

## Kit against models

The figures are read from `build/signoff/retrace/models/reference.tt.csv`, which `signoff run signoff/retrace.toml` wrote from the release library that merge makes at commit c2ba4a6 (signoff's report names the same SHA-256 of it). Each row sets an entry of our release library (own_ps, at our own index point, from our ngspice runs) beside the kit's shipped table at the same point (kit_ps, interpolated by signoff where the grids differ). The error of an entry is ours less the kit's, over the kit's magnitude, and the medians are of its magnitude, as signoff's kit median is. A positive error means that our figure is the larger.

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

| cell | arc | timing_type | table | index | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 12 0 | -22.39 | 31.75 | -170.5 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 11 0 | -8.056 | 35.49 | -122.7 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 12 1 | 6.15 | 57.05 | -89.2 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 10 0 | 5.297 | 39.24 | -86.5 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 11 1 | 18.31 | 58.77 | -68.8 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_rise | 12 0 | 293.6 | 183.3 | +60.1 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 9 0 | 17.31 | 42.98 | -59.7 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_rise | 11 0 | 265.7 | 167.1 | +59.0 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_rise | 10 0 | 236.8 | 150.9 | +56.9 |
| sky130_fd_sc_hd__inv_1 | A-Y | combinational | cell_fall | 12 2 | 36.75 | 83.79 | -56.1 |

### The 10 largest constraint errors

A constraint near zero makes a large relative error from a small difference, so the two figures in ps are given beside it.

| cell | arc | timing_type | table | index | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 11 2 | 9.547 | 0.001351 | +706549.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 11 5 | -25.05 | -0.2018 | -12315.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 11 0 | -23.45 | 0.3431 | -6935.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 9 4 | -7.133 | 0.12 | -6042.4 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 5 0 | 7.664 | 0.137 | +5494.7 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 14 6 | -34 | 0.888 | -3928.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 11 3 | 30.38 | 0.9405 | +3130.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 13 3 | 12.12 | -0.5499 | +2303.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 16 5 | 49.79 | -2.549 | +2053.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 13 1 | -38.69 | 2.132 | -1914.7 |
