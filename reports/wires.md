# Wire metrics

Made by `retrace-rc wires --jobs 2` at commit 02e9c94. Simulator figures are ngspice runs of the same trees, each node
checked against the exact response. The paper's figures are AS/X runs, read from its Tables 1 and 2 by the
OCR repair rules of `retrace_rc/wires/paper.py`; a cell those rules cannot read is printed as unread.

## Gates

| gate | result | figure |
|---|---|---|
| closed_forms | pass | 0 values outside 1e-09 relative |
| moments | pass | largest relative error 3.65e-12 (tree 586, order 3, node 9), bound 1e-09 |
| d2m_bound | pass | largest D2M over Elmore 0.7995 (tree 352, node 121), bound 0.9803; the paper's conjectured bound is 0.8003 |
| rc_runs | pass | 4000 nodes, 0 outside 0.5% or 0.1 ps of the exact response |

The moment and D2M-bound gates run on 616 trees: the seeded random trees and, numbered after them, 116 trees of the routed nets of the datapath and the test designs at tt, one for each driver of a net.

## Paper repeat (100 seeded 10-segment lines, step input)

Average ratio of each metric to the simulator by node, ours beside the paper's Table 1.

| node | D2M ours | D2M paper | Elmore ours | Elmore paper | DM1 ours | DM1 paper | DM2 ours | DM2 paper |
|---|---|---|---|---|---|---|---|---|
| 1 | 4.271 | 3.734 | 14.270 | 13.128 | 7.917 | 7.250 | 33.400 | 34.853 |
| 2 | 2.188 | 2.152 | 4.941 | 4.771 | 2.900 | 2.809 | 6.972 | 6.538 |
| 3 | 1.566 | 1.543 | 2.912 | 2.839 | 1.790 | 1.749 | 3.114 | 2.981 |
| 4 | 1.266 | 1.246 | 2.098 | 2.049 | 1.344 | 1.315 | 1.875 | 1.804 |
| 5 | 1.099 | 1.103 | 1.674 | 1.684 | 1.119 | 1.124 | 1.291 | 1.303 |
| 6 | 1.034 | 1.033 | 1.496 | 1.495 | 1.038 | 1.037 | 1.044 | 1.043 |
| 7 | 1.006 | 1.006 | 1.402 | 1.398 | 1.010 | 1.011 | 0.904 | 0.896 |
| 8 | 1.000 | 0.999 | 1.358 | 1.354 | 1.013 | 1.014 | 0.828 | 0.820 |
| 9 | 0.999 | 0.999 | 1.335 | 1.332 | 1.026 | 1.029 | 0.784 | 0.778 |
| 10 | 1.000 | unread | 1.326 | 1.323 | 1.037 | 1.041 | 0.764 | 0.757 |

Minimum and maximum ratio by node, ours beside the paper's Table 2.

| node | D2M min ours | paper | D2M max ours | paper | Elmore min ours | paper | Elmore max ours | paper | DM1 min ours | paper | DM1 max ours | paper |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.034 | 0.996 | 22.631 | 26.290 | 3.667 | 3.287 | 73.334 | 121.800 | 2.165 | 1.990 | 40.772 | 65.560 |
| 2 | 1.236 | 1.217 | 5.519 | 6.664 | 2.057 | 2.008 | 14.611 | 19.280 | 1.309 | 1.283 | 8.333 | 10.860 |
| 3 | 1.086 | 1.123 | 2.682 | 2.579 | 1.683 | 1.799 | 5.721 | 5.394 | 1.116 | 1.165 | 3.376 | 3.103 |
| 4 | 1.027 | 1.021 | 2.202 | 1.911 | 1.490 | 1.483 | 4.239 | 3.918 | 1.028 | 1.022 | 2.572 | 2.341 |
| 5 | 0.997 | 1.001 | 1.575 | 1.590 | 1.363 | 1.386 | 2.857 | 2.836 | 1.003 | 1.004 | 1.763 | 1.760 |
| 6 | 0.995 | 0.992 | 1.196 | 1.207 | 1.341 | 1.359 | 1.912 | 1.963 | 0.999 | 0.998 | 1.240 | 1.262 |
| 7 | 0.991 | 0.991 | 1.040 | 1.070 | 1.323 | 1.330 | 1.515 | 1.587 | 1.000 | 1.002 | 1.041 | 1.074 |
| 8 | 0.990 | 0.990 | 1.018 | 1.008 | 1.307 | 1.293 | 1.466 | 1.416 | 1.001 | 1.003 | 1.047 | 1.051 |
| 9 | 0.991 | 0.984 | 1.003 | 1.003 | 1.293 | 1.287 | 1.383 | 1.377 | 1.005 | 1.007 | 1.066 | 1.082 |
| 10 | 0.992 | 0.985 | 1.004 | 1.003 | 1.279 | 1.252 | 1.376 | 1.362 | 1.008 | 1.014 | 1.116 | 1.159 |

## Ramp study

The same lines driven by ramps of 0.1, 1 and 10 times each line's far-end Elmore delay. The ramp D2M uses
the ramp moments of the paper's section 3 less half the ramp, and the slew metric is the single-pole 10-90
slew of equation (12) on the ramp moments. A ramp D2M that is not above zero is a failure of the metric at
that node, counted in the failures column and kept in the other figures.

| ramp / Elmore | node | ramp D2M mean | min | max | failures | slew mean | min | max |
|---|---|---|---|---|---|---|---|---|
| 0.1 | 1 | 0.857 | -3.632 | 2.814 | 17 | 0.750 | 0.459 | 1.383 |
| 0.1 | 2 | 1.686 | 0.240 | 3.312 | 0 | 0.645 | 0.497 | 1.126 |
| 0.1 | 3 | 1.486 | 1.086 | 2.370 | 0 | 0.752 | 0.570 | 0.977 |
| 0.1 | 4 | 1.250 | 1.030 | 2.072 | 0 | 0.877 | 0.644 | 1.092 |
| 0.1 | 5 | 1.098 | 1.000 | 1.526 | 0 | 1.004 | 0.735 | 1.269 |
| 0.1 | 6 | 1.036 | 0.998 | 1.192 | 0 | 1.111 | 0.900 | 1.335 |
| 0.1 | 7 | 1.009 | 0.995 | 1.042 | 0 | 1.212 | 1.047 | 1.371 |
| 0.1 | 8 | 1.003 | 0.993 | 1.021 | 0 | 1.297 | 1.104 | 1.445 |
| 0.1 | 9 | 1.002 | 0.994 | 1.006 | 0 | 1.362 | 1.228 | 1.486 |
| 0.1 | 10 | 1.003 | 0.996 | 1.007 | 0 | 1.395 | 1.253 | 1.554 |
| 1.0 | 1 | -0.289 | -3.774 | 0.703 | 49 | 1.665 | 1.332 | 1.832 |
| 1.0 | 2 | 0.573 | -0.646 | 0.885 | 5 | 1.498 | 1.261 | 1.839 |
| 1.0 | 3 | 0.800 | 0.412 | 0.942 | 0 | 1.476 | 1.303 | 1.790 |
| 1.0 | 4 | 0.885 | 0.638 | 0.955 | 0 | 1.540 | 1.335 | 1.712 |
| 1.0 | 5 | 0.928 | 0.804 | 0.959 | 0 | 1.636 | 1.424 | 1.873 |
| 1.0 | 6 | 0.944 | 0.900 | 0.958 | 0 | 1.730 | 1.554 | 1.938 |
| 1.0 | 7 | 0.950 | 0.935 | 0.961 | 0 | 1.822 | 1.650 | 1.984 |
| 1.0 | 8 | 0.953 | 0.943 | 0.962 | 0 | 1.900 | 1.707 | 2.060 |
| 1.0 | 9 | 0.956 | 0.949 | 0.963 | 0 | 1.959 | 1.808 | 2.096 |
| 1.0 | 10 | 0.958 | 0.953 | 0.964 | 0 | 1.989 | 1.828 | 2.163 |
| 10.0 | 1 | -5.582 | -26.771 | -1.021 | 100 | 1.740 | 1.691 | 1.814 |
| 10.0 | 2 | -1.575 | -6.963 | -0.278 | 100 | 1.799 | 1.714 | 1.895 |
| 10.0 | 3 | -0.626 | -2.371 | -0.063 | 100 | 1.858 | 1.762 | 1.937 |
| 10.0 | 4 | -0.262 | -1.318 | 0.074 | 92 | 1.905 | 1.798 | 1.980 |
| 10.0 | 5 | -0.045 | -0.617 | 0.205 | 62 | 1.948 | 1.849 | 2.031 |
| 10.0 | 6 | 0.074 | -0.198 | 0.227 | 16 | 1.982 | 1.911 | 2.042 |
| 10.0 | 7 | 0.157 | 0.042 | 0.240 | 0 | 2.012 | 1.971 | 2.047 |
| 10.0 | 8 | 0.210 | 0.106 | 0.251 | 0 | 2.034 | 1.992 | 2.052 |
| 10.0 | 9 | 0.244 | 0.191 | 0.261 | 0 | 2.050 | 2.027 | 2.061 |
| 10.0 | 10 | 0.259 | 0.253 | 0.266 | 0 | 2.057 | 2.049 | 2.065 |
