# Test-mode step record

The testmode deck holds its step near 0.2 ns only over each access, with
two windowed sines in quadrature on dummy capacitors, and lets the step grow
in idle and wait cycles. `make testmode-step` runs the deck as committed and
a copy with a global 0.2 ns step cap and no sines, at ss and ff, and
compares the pass flag and the dout word at the sampling edge of every read
that the sequencer compares. The tables below come from that target, run
on the extracted array and the schematic periphery of commit fa01dd7, with
the sequencer of that commit co-simulated (three runs at a time beside a
margin sweep, 76 minutes in all).

## ss

| Run | pass_flag | Wall (s) | Points | Accepted | Rejected | Access points (mean, max) | Other cycles (mean, max) |
|---|---|---|---|---|---|---|---|
| windowed | 1 | 1681 | 26022 | 18740 | 6925 | 270, 292 in 66 | 4.4, 52 in 199 |
| capped | 1 | 2747 | 45121 | 39748 | 5373 | 263, 320 in 66 | 112.0, 157 in 199 |

compared reads: 32 of 32, differing reads: 0, differing bits: 0
windowed: bits off the written checkerboard: 0
capped: bits off the written checkerboard: 0

## ff

| Run | pass_flag | Wall (s) | Points | Accepted | Rejected | Access points (mean, max) | Other cycles (mean, max) |
|---|---|---|---|---|---|---|---|
| windowed | 1 | 1770 | 27641 | 19729 | 7494 | 287, 324 in 66 | 3.8, 58 in 199 |
| capped | 1 | 2884 | 48127 | 42083 | 6044 | 294, 363 in 66 | 113.7, 157 in 199 |

compared reads: 32 of 32, differing reads: 0, differing bits: 0
windowed: bits off the written checkerboard: 0
capped: bits off the written checkerboard: 0
