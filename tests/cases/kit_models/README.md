# Kit against models

`reference.tt.csv` is written by hand in the columns of signoff's reference CSV, with round made-up values
(none is taken from the kit's Liberty or from a signoff run), so that every error is a round figure. They are
printed to a thousandth of a ps, so that the rounding range of each median is narrow. The file holds
every delay and transition table of a rising and a falling output, and setup, hold and pulse width constraints
on both edges. `report.json` holds only the figures that signoff would report for it, which are our hand
medians of the table below.

| entries | errors (%) | median of the magnitudes (%) |
|---|---|---|
| inv_1 pull-up | +10, -20, +30 | 20 |
| inv_1 pull-down | -10, +5, -25, +10 | 10 |
| dfxtp_1 pull-up | +20, +40 | 30 |
| dfxtp_1 pull-down | -5, -10 | 7.5 |
| delays and transitions | all eleven above | 10 |
| constraints, rising pin | +20, +25, -20, +10 | 20 |
| constraints, falling pin | -10, -30, -5 | 10 |
| constraints | all seven | 20 |
