# huiretain

huiretain is a 256-bit gain-cell eDRAM macro for the SKY130 process at
1.8 V, built for the analog IP catalog of a general-purpose microcontroller.
It stores 16 words of 16 bits in 3T NMOS gain cells, each with an lvt write
device, a storage device whose gate holds the charge on a MIM plate, and a
read device. Its main figure is retention at 85 C. During hold every write
bitline is parked at mid-supply by a self-biased inverter, so a stored 1
sees its write gate half a supply below its source and leaks only through
its junction. A production test mode writes a checkerboard, holds for a
programmed wait and reads every column against the trimmed reference moved
by a one-tap guard, to set each die's refresh interval.

## 1 Block diagram

The transistor core hr_core holds the array and its periphery. The
SystemVerilog block hr_ctrl latches the requests of the SoC and runs the
test mode.

```
 SoC ──► hr_ctrl ──row[15:0] wen ren──► hr_wldrv x16 ──wwl rwl──► hr_array 16 x (16 + replica)
 rst_n   (latches,  ──din[15:0]───────► hr_wdrv  x16 ──wbl────────►   │ rbl[15:0]   │ rbl_rep
 trim    test seq)  ──tap[4:0]────────► hr_ref ──vref──► hr_sa x16 ◄──┘             │
 test    ◄──────────────────────────────────────────────────────dout[15:0]           │
 clk ─────────────────────────────────► hr_timing ◄──────────────────────────────────┘
                                         (pulses, pre_n, sae, wdrive, park, vrep)
```

## 2 Results

The figures below come from the `signoff run` of .ci/run on a clean clone
of commit 5fb13ab (signoff 1.6c, 8 cores, 2910 s wall time), every one on
the schematic with estimated wire loads. That run ended SIGNOFF OPEN, with
every transistor row met. The rows without a figure have no bench yet and
stand in signoff/pending.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typical (rw.errors) | at most 0 bits | 0 | tt | met, schematic |
| checkerboard (rw.errors) | at most 0 bits | 0 | every corner | met, schematic |
| retention (retention_us) | at least 10 us | 22510 | ff | met, schematic |
| retention_stretch | at least 25 us | 22510 | ff | met, schematic |
| access_time (access_ns) | at most 8 ns | 7.04 | ss | met, schematic |
| sense_margin (margin_mv), 5 samples | at least 100 mV | 638.6 | ss sample 4 | met, schematic |
| testmode (pass_flag) | at least 1 | 1 | every corner | met, schematic |
| power (power_uw) | at most 500 uW | 409.4 | tt | met, schematic |
| park_stability (phase_margin_deg) | at least 60 deg | 85.1 | ss | met, schematic |
| model_flag, model_agreement | | none | | pending, no model yet |
| logic_bench, logic_reset | | none | | pending, no logic bench yet |
| flow_violations, slack_slow, slack_fast | | none | | pending, no flow yet |

The sense margin per corner ranged from 638.6 mV (ss) through 684.3 (sf),
757.6 (tt) and 839.5 (fs) to 852.1 mV (ff) over the five seeded samples.
Every sample trimmed to code 0 at the tester condition (1.80 V, 27 C), and
a trim at the row's own condition would have chosen the same code. The
decks without trim (rw, access, power, testmode) therefore run at code 0
as well. The retention bench held worst data (a stored 1) on row 15 of
every column, and a tenfold lower gmin (1e-15 S) moved the result by
1.77%. The read bitline swings nearly rail to rail before the replica
trips, so the window is wide and the trim range sits above its centre.

In that run the rw bench took 473 s of wall time for 130 cycles of 20 ns
at tt while eight simulations shared the eight cores, so the first cut
costs about 3.6 s per active macro cycle with KLU and device bypass on
that loaded machine. Idle cycles move only the clock buffer. The whole CI
run took 2910 s of wall time on 8 cores, above the 30 minutes that CI aims
at. The 25 margin samples (a trim run at the tester condition and a margin
run of 66 cycles each, about 9 minutes a sample) are the largest part, and
the five testmode runs, which signoff starts last, add about 16 minutes at
the end.

## 3 Running

The main bench writes and reads back checkerboard, inverse, all-0 and all-1
words in every row at the typical corner:

    make sim BENCH=rw CORNER=tt

The measurement code, the sizing-table readers and the figure guards of
the decks (a deck prints its figure only when every measurement was found)
have their own tests:

    make test

CI runs `.ci/run`, which builds the co-simulated sequencer and the
generated netlists from source, runs the tests, then `signoff run` on every
configuration in signoff/ and prints the open items of signoff/pending.

## 4 Tools

The project needs `signoff` (version 1.6c), the sign-off command of this
workplace, which supplies the corner models, seeds and limits and judges
every row. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list. The
benches also need ngspice 45 with d_cosim, Icarus Verilog 13, and Python 3
with NumPy and pytest. The SKY130 models are read from $PDK_ROOT.

## 5 Files

The sources are laid out as follows.

| Folder | Content |
|---|---|
| spice/ | one subcircuit per block; hr_array and hr_core are typed out by gen_array.py and gen_core.py |
| rtl/ | hr_ctrl and its d_cosim wrapper |
| benches/ | sign-off decks (rw, access, power and testmode generated by gen_decks.py, park by hand) and the margin and retention command benches |
| benches/blocks/ | block testbenches, run with `signoff sim signoff/huiretain.toml BENCH --corner tt` |
| hrsim/ | stimulus, ngspice runs and the margin, trim and retention measurements |
| char/ | gm/ID, delay and leakage tables of the kit devices, generated by char.py |
| doc/ | design review and design notes |
| tests/ | pytest tests; written inputs in tests/cases |

## 6 Open items

Every row not met and every part not built yet is listed in
signoff/pending, which CI prints. The array is not drawn yet, the
real-number model, the logic bench and the OpenROAD flow of hr_ctrl are
not written, and the four planted faults come with those parts. The guard
is one string tap, so it is 45 mV at 1.62 V and 55 mV at 1.98 V.
