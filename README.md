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
of commit 95aaa6a (signoff 1.6c, 8 cores, 4118 s of wall time). Every bench
of the macro ran on the drawn array, extracted with its wire capacitance,
and on the schematic periphery with junction areas. That run ended SIGNOFF
OPEN for huiretain, with every transistor row met, and SIGNOFF PASS for
hr_array. The rows without a figure have no bench yet and stand in
signoff/pending.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typical (rw.errors) | at most 0 bits | 0 | tt | met, extracted array |
| checkerboard (rw.errors) | at most 0 bits | 0 | every corner | met, extracted array |
| retention (retention_us) | at least 10 us | 23919 | ff | met, extracted array |
| retention_stretch | at least 25 us | 23919 | ff | met, extracted array |
| access_time (access_ns) | at most 8 ns | 7.21 | ss | met, extracted array |
| sense_margin (margin_mv), 5 samples | at least 100 mV | 617.4 | ss sample 1 | met, extracted array |
| testmode (pass_flag) | at least 1 | 1 | every corner | met, extracted array |
| power (power_uw) | at most 500 uW | 376.8 | tt | met, extracted array |
| park_stability (phase_margin_deg) | at least 60 deg | 84.2 | ss | met, schematic |
| far_corner_read (array.errors), hr_array alone | at most 0 bits | 0 | tt, ss, ff | met, extracted array |
| model_flag, model_agreement | | none | | pending, no model yet |
| logic_bench, logic_reset | | none | | pending, no logic bench yet |
| flow_violations, slack_slow, slack_fast | | none | | pending, no flow yet |

The sense margin per corner ranged from 617.4 mV (ss) through 698.2 (sf),
796.9 (tt) and 868.9 (fs) to 875.9 mV (ff) over the five seeded samples,
and no read of any margin run returned a wrong bit. Every sample still
trimmed to code 0 at the tester condition (1.80 V, 27 C), so the decks
without trim (rw, access, power, testmode) run at code 0 as well, and the
window is not yet centred in the trim range (section 8). The retention
bench held worst data (a stored 1) on row 15 of every column, and a tenfold
lower gmin (1e-15 S) moved the result by 1.84%. Both planted faults were
caught: the park-loop slip fails park_stability at fs (56.4 deg) and the
broken replica contact fails LVS.

The shortest bench of every block was also run once at the crossings of
the specification's ranges (`make crossings`, doc/crossings.md). Of its 84
conditions, one was missed: access is 8.08 ns with ss devices at 1.62 V and
0 C when res and cap are low, which stands in signoff/pending. The ss half
of the 30-sample margin sweep (doc/mismatch.md) met the row in 24 samples.
Samples 8 and 12 misread stored 1s and in samples 6, 9, 16 and 25 sae never
rose, so the first cut's sense path does not yet hold under mismatch at ss.

## 3 Layout

The array is drawn by layout/hr_array.py, a gdstk script that is the
layout itself. It places 16 rows of 17 matched columns (16 data columns and
the replica column, drawn like a data column), a dummy column at each side
and a dummy row at top and bottom, so that every column has the same
neighbours. Every node of a dummy cell is tied to vss, so LVS drops its
devices. Each cell carries its own substrate tap under the vss rail. The
storage node rises through its own met3 island and via3 to met4, which
reaches the capm top plate, and the grounded met3 bottom plate shields the
bitlines beneath it. The kit keeps other met3 1.34 um from capm, so the
island sets the cell width.

The figures below come from `signoff run signoff/hr_array.toml` in the CI
run of section 2 (DRC in KLayout and Magic, LVS by Magic and netgen,
extraction with capacitance only).

| Figure | Value |
|---|---|
| Cell | 6.2 x 4.0 um (24.8 um2) |
| Array with replica, dummies and taps | 120.2 x 72.25 um (8684.5 um2) |
| DRC errors, KLayout and Magic | 0 |
| LVS | match, 1088 devices and 67 ports |
| Extracted wiring | 1591 fF in all; rbl 20.9 fF, wbl 19.8 fF, rwl 25.4 fF, wwl 23.5 fF |

![hr_array layout](doc/hr_array_layout.png)

The picture is made by `make layout-png` and leaves out the met3 plate and
via3, which cover every cell.

## 4 CI time

Each bench's cost below is the sum of its ngspice runs in the same CI run,
each from the creation of its deck to the last write of its log, while up
to eight runs shared the eight cores. A whole-macro cycle now costs about
5.6 s on such a loaded core, against 3.6 s in the first cut, and the
extracted array adds 5,631 wiring capacitors to every run.

| Bench | ngspice runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| margin | 45 | 277.1 | 6.6 |
| testmode | 5 | 99.7 | 20.9 |
| rw | 5 | 56.7 | 12.0 |
| retention | 4 | 32.4 | 8.9 |
| power | 1 | 1.8 | 1.8 |
| access | 1 | 0.7 | 0.7 |
| park | 5 | 0.1 | 0.0 |
| hr_array (DRC, LVS, extraction, bench, fault) | | about 1 | |
| Total | | 469 | |

The whole run took 4118 s, above the 30 minutes that CI aims at and above
the 45 minutes set for this step, so ci_time stands in signoff/pending. The
margin row's 25 samples (a tester trim and a margin run each, the trim run
reused at tt) are most of it. signoff starts the five testmode runs last,
so their 21 minutes form the tail of the run. Retention now takes one
transient per stored polarity with reads at spaced hold times, four runs
in all instead of 25. The block benches are not run by `signoff run`,
because no row uses them.
## 5 Running

The main bench writes and reads back checkerboard, inverse and solid words
(all-1 and all-0 rows in turn) in every row at the typical corner:

    make sim BENCH=rw CORNER=tt

Each block bench runs the same way through the sign-off configuration,
which holds the corners (`make sim BENCH=sa CORNER=ss`). The measurement
code, the sizing-table readers and the figure guards of the decks have
their own tests:

    make test

CI runs `.ci/run`, which builds the co-simulated sequencer, the generated
netlists and the array GDS from source, runs the tests, then `signoff run`
on every configuration in signoff/ and prints the open items of
signoff/pending. Two records are kept outside CI: `make crossings` runs the
shortest bench of every block at the corner crossings and writes
doc/crossings.md, and `make mismatch` runs 30 seeded samples of the margin
bench at ss and ff.

## 6 Tools

The project needs `signoff` (version 1.6c), the sign-off command of this
workplace, which supplies the corner models, seeds and limits and judges
every row. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list. The
benches also need ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen
and KLayout (run by signoff for DRC, LVS and extraction), and Python 3 with
NumPy, pytest and gdstk. The layout picture needs the Python that carries
the klayout module ($PYTHON_EXE). The SKY130 models are read from
$PDK_ROOT.

## 7 Files

The sources are laid out as follows.

| Folder | Content |
|---|---|
| spice/ | one subcircuit per block; hr_array and hr_core are typed out by gen_array.py and gen_core.py |
| layout/ | hr_array.py, the gdstk layout of the array, and render.py for its picture |
| rtl/ | hr_ctrl and its d_cosim wrapper |
| benches/ | sign-off decks (rw, access, power and testmode generated by gen_decks.py; park and array by hand) and the margin and retention command benches |
| benches/blocks/ | block testbenches, each a bench of signoff/huiretain.toml |
| hrsim/ | stimulus, ngspice runs and the margin, trim and retention measurements |
| char/ | gm/ID, delay and leakage tables of the kit devices, generated by char.py |
| crossings/ | the configuration and runner of the corner crossings |
| doc/ | design review, design notes, the crossing table and the mismatch table |
| tests/ | pytest tests; written inputs in tests/cases, planted faults in tests/faults |

## 8 Open items

Every row not met and every part not built yet is listed in
signoff/pending, which CI prints. The real-number model, the logic bench
and the OpenROAD flow of hr_ctrl are not written, and the two planted
faults that belong to them come with those parts. The guard is one string
tap, so it is 45 mV at 1.62 V and 55 mV at 1.98 V. The seeded margin sweep
of `make mismatch` has not been run in full on the sampled sense path, and
CI takes longer than its aim (section 4).
