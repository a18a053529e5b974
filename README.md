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
SystemVerilog block hr_ctrl latches the requests of the SoC, runs the test
mode and gates the core's clock: a latch-based gate of the kind of the
kit's sky130_fd_sc_hd__dlclkp passes a clock edge to hr_core only in a
cycle with a SoC request or a test-mode access, so idle cycles and
test-mode waits move nothing in the core.

```
 SoC ──► hr_ctrl ──row[15:0] wen ren──► hr_wldrv x16 ──wwl rwl──► hr_array 16 x (16 + replica)
 rst_n   (latches,  ──din[15:0]───────► hr_wdrv  x16 ──wbl────────►   │ rbl[15:0]   │ rbl_rep
 trim    test seq)  ──tap[4:0]────────► hr_ref ──vref──► hr_sa x16 ◄──┘             │
 test    ◄──────────────────────────────────────────────────────dout[15:0]           │
 clk ───► (clock gate) ──core_clk──────► hr_timing ◄──────────────────────────────────┘
                                         (pulses, pre_n, sae, wdrive, park, vrep)
```

## 2 Results

The figures below come from the `signoff run` of .ci/run on a clean clone
of commit 1976b99 (signoff 1.6c, 8 cores, 5020 s of wall time). Every bench
of the macro ran on the drawn array, extracted with its wire capacitance,
and on the schematic periphery with junction areas, with the sampled sense
path and every macro transient's step capped at 0.2 ns (design notes 12.5).
That run ended SIGNOFF OPEN for huiretain and SIGNOFF PASS for hr_array.
The rows without a figure have no bench yet and stand in signoff/pending.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typical (rw.errors) | at most 0 bits | 0 | tt | met, extracted array |
| checkerboard (rw.errors) | at most 0 bits | 0 | every corner | met, extracted array |
| retention (retention_us) | at least 10 us | 17848 | ff | met, extracted array |
| retention_stretch | at least 25 us | 17848 | ff | met, extracted array |
| access_time (access_ns) | at most 8 ns | 6.15 | ss | met, extracted array |
| sense_margin (margin_mv), 5 samples | at least 100 mV | 412.0 | ss sample 3 | met, extracted array |
| testmode (pass_flag) | at least 1 | 1 | every corner | met, extracted array |
| power (power_uw) | at most 500 uW | 487.9 | tt | met, extracted array |
| park_stability (phase_margin_deg) | at least 60 deg | 84.2 | ss | met, schematic |
| far_corner_read (array.errors), hr_array alone | at most 0 bits | 0 | tt, ss, ff | met, extracted array |
| model_flag, model_agreement | | none | | pending, no model yet |
| logic_bench, logic_reset | | none | | pending, no logic bench yet |
| flow_violations, slack_slow, slack_fast | | none | | pending, no flow yet |

Every sample trimmed at the tester condition (1.80 V, 27 C) to a code
between 4 and 8 of the 16 (tt 6 and 7, ss 7 and 8, ff 4 and 5, sf 5, fs 7
and 8), so each lies at least four codes from either end of the range, and
the decks without trim run at the centre code 8. All 25 margin samples
read every bit right, and the worst sense margin of each corner was
412.0 mV at ss (sample 3), 698.1 at sf, 732.3 at fs, 745.3 at tt and
935.0 mV at ff. A margin from these settings carries about 10% of step
error (design notes 12.5). The two ss samples that misread in the run
before, with a 3 fC charge tolerance and 1 ns steps, read right. Access at
ss is 6.15 ns against 4.79 ns in that run, which stepped over the replica
fall and the sae edge (design notes 12.6). The retention bench held worst
data (a stored 1) on row 15 of every column, and a tenfold lower gmin moved
the result by 1.92%. Both planted faults were caught: the park-loop slip
fails park_stability at fs (56.4 deg) and the broken replica contact fails
LVS.

The hr_sa block bench, run outside CI through `signoff sim` at tt, ss and
ff on the schematic periphery of commit 1976b99 (the CI run's netlists and
settings), with the real hr_ref, sixteen loaded columns and solid words at
vdd and at 0 V, decided every input of 25 mV or more at taps 14, 23 and 31
at tt, ss and ff, with offsets within 4.7 mV and decision delays of at most
1.48 ns at ss (tap 14), 0.93 ns elsewhere at ss and 0.83 ns at tt and ff.
The shortest bench of every block was also run once at the crossings of
the specification's ranges on the same commit, on the schematic blocks
and the extracted array (`make crossings`, doc/crossings.md), and all 84
conditions were met.
The seeded margin sweep (`make mismatch`, doc/mismatch.md) ran outside CI
on the same commit, on the extracted array and the schematic periphery,
as sweeps of ten samples for three seed bases side by side: all 30 samples at ss and all 30 at ff met the row and read every bit
right, with worst margins of 350.1 mV at ss (sample 20003) and 929.9 mV at
ff (sample 10003), and trim codes 6 to 9 at ss and 4 and 5 at ff.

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

Each bench's cost below is the sum of its ngspice runs in the CI run of
section 2, each from the creation of its deck to the last write of its log,
while up to eight runs shared the eight cores. Every ngspice run of the
macro holds 1.8 GB.

| Bench | ngspice runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| margin | 45 | 333.5 | 8.2 |
| testmode | 5 | 144.1 | 29.5 |
| rw | 5 | 50.8 | 10.5 |
| retention | 4 | 38.2 | 10.7 |
| power | 1 | 2.5 | 2.5 |
| access | 1 | 1.0 | 1.0 |
| park | 5 | 0.1 | 0.0 |
| hr_array (DRC, LVS, extraction, bench, fault) | | about 1 | |
| Total | | 570 | |

The whole run took 5020 s, above the 30 minutes that CI aims at and above
the 45-minute aim of this stage, so ci_time stands in signoff/pending with
that figure and its three recorded attempts (design notes 9.6). The
locked rows need about 5,000 whole-macro cycles, at about 7 s of CPU each
(about 55 ms per time point and 50 to 290 time points per cycle), so a
machine with two cores would take more than four hours. signoff starts the
runs in the order of the locked rows, so the five testmode runs (about 29
minutes each) start after the last margin run and form the tail. The
block benches are not run by `signoff run`, because no row uses them.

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
