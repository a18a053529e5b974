# Test-mode step record

The testmode deck holds its step near 0.2 ns only over each access, with
two windowed sines in quadrature on dummy capacitors, and lets the step grow
in idle and wait cycles. `make testmode-step` runs the deck as committed and
a copy with a global 0.2 ns step cap and no sines, at ss and ff, and
compares the pass flag and the dout word at the sampling edge of every read
that the sequencer compares. The tables below come from that target, run
on the extracted array and the schematic periphery with the deck of commit
78380ce, which differs from the recorded runs' deck only in comments and
line wrapping (two runs side by side, 64 minutes in all).

## ss

| Run | pass_flag | Wall (s) | Points | Accepted | Rejected | Access points (mean, max) | Other cycles (mean, max) |
|---|---|---|---|---|---|---|---|
| windowed | 1 | 1132 | 25783 | 18598 | 6826 | 268, 294 in 66 | 4.2, 52 in 199 |
| capped | 1 | 1902 | 45201 | 39835 | 5366 | 267, 322 in 66 | 111.3, 158 in 199 |

compared reads: 32 of 32, differing reads: 0, differing bits: 0
windowed: bits off the written checkerboard: 0
capped: bits off the written checkerboard: 0

## ff

| Run | pass_flag | Wall (s) | Points | Accepted | Rejected | Access points (mean, max) | Other cycles (mean, max) |
|---|---|---|---|---|---|---|---|
| windowed | 1 | 1261 | 27829 | 19820 | 7600 | 287, 330 in 66 | 4.1, 62 in 199 |
| capped | 1 | 1943 | 47611 | 41720 | 5891 | 293, 359 in 66 | 111.9, 146 in 199 |

compared reads: 32 of 32, differing reads: 0, differing bits: 0
windowed: bits off the written checkerboard: 0
capped: bits off the written checkerboard: 0
