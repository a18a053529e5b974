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
test-mode waits move nothing in the core. A second gate stops the
sequencer's clock outside a test run, the address latches open only
before an access and the data latches only before a write, and outside a
run the tap follows the trim code without a latch, so in normal operation
hr_ctrl clocks only its reset synchroniser, the two gates and the latches
that an access uses.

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
of commit 1b38859 with an empty HOME, on 8 cores with signoff 1.6c
(4112 s of wall time). Every bench of the macro ran on the drawn array,
extracted with its wire capacitance, and on the schematic periphery with
junction areas. The access bench also ran the kit's
sky130_fd_sc_hd__dlclkp_1 as transistors, and the power bench ran hr_ctrl
as its netlist of kit cells, with every kit cell extracted from the kit's
layout. That run ended SIGNOFF OPEN for huiretain and SIGNOFF PASS for
hr_array. The rows without a figure have no bench yet and stand in
signoff/pending.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typical (rw.errors) | at most 0 bits | 0 | tt | met, extracted array |
| checkerboard (margin.read_errors), 5 samples | at most 0 bits | 0 | every corner and sample | met, extracted array |
| retention (retention_us) | at least 10 us | 17402 | ff | met, extracted array |
| retention_stretch | at least 25 us | 17402 | ff | met, extracted array |
| access_time (access_ns), from the macro's clock | at most 8 ns | 6.60 | ss | met, extracted array |
| sense_margin (margin_mv), 5 samples | at least 100 mV | 305.7 | ss sample 4 | met, extracted array |
| testmode (pass_flag) | at least 1 | 1 | every corner | met, extracted array |
| power (power_uw), hr_core and hr_ctrl, checkerboard data | at most 500 uW | 492.4 (hr_core 410.8, hr_ctrl 81.6) | tt | met, extracted array and kit cells |
| park_stability (phase_margin_deg) | at least 60 deg | 82.1 | sf | met, schematic |
| far_corner_read (array.errors), hr_array alone | at most 0 bits | 0 | tt, ss, ff | met, extracted array |
| model_flag, model_agreement | | none | | pending, no model yet |
| logic_bench, logic_reset | | none | | pending, no logic bench yet |
| flow_violations, slack_slow, slack_fast | | none | | pending, no flow yet |

Each margin sample was trimmed at the tester condition (1.80 V, 27 C) from
rows 0 and 15 alone, except at tt, where the whole-array run is the trim.
The samples kept codes 4 to 9 (tt 6 and 7, ss 6 and 9, ff 4 and 5, sf 4
and 5, fs 5, 6, 7 and 9), then wrote and read checkerboard and inverse in
every row and an all-0 word in row 0 and an all-1 word in row 15 at the
corner. All 25 read every bit right. The worst sense margin of each corner
was 305.7 mV at ss (sample 4, code 6), 605.4 at sf, 682.1 at fs, 743.2 at
tt and 924.4 mV at ff. A margin from these settings carries about 10% of
step error (design notes 12.5). No whole-array trim of the mismatch
samples away from tt has been run on this circuit. In the CI run of
commit 7f1f3c9 (extracted array, the circuit before fa01dd7), against the whole-array trims of commit 1976b99
(doc/mismatch.md samples 1 to 5), the two-row trim kept a code one step
lower for ss samples 1, 3 and 5 and ff sample 4 and the same code for the
other six samples at ss and ff, which cost 47 to 50 mV of worst margin at
ss and 14.5 mV at ff.

Retention held worst data (a stored 1) on row 15, which holds 1s in the
even columns and 0s in the odd ones, and a tenfold lower gmin moved it by
3.00% at ff. Its read at 17959 us misread with about 30 mV of input (from
the reads beside it) and counts at 0 mV, which shortens the ff figure by
about 2% (held_read_step). The reads of a run with holds have only the
3 fC charge tolerance, not the 0.2 ns step cap of the other benches
(design notes 9.11). At tt, 85 C, which signoff runs for the model's
agreement, retention was 10923 us (code 5, gmin shift 0.44%).

Access is timed from the macro's clock through the clock-gate cell, which
took 0.36 ns of the 6.60 ns at ss in the same run.
The testmode deck makes a SoC write of 3c96 to row 9 and reads it back
before the test run. It read back right at every corner, and the pass flag
was 1. The park-loop fault was caught (park_stability, 30.7 to 76.7
degrees over the corners) and the broken replica contact fails LVS of
hr_array.

Power is the sum of hr_core and hr_ctrl at tt, 1.80 V, 27 C, with
alternating writes and reads of checkerboard data (each write swings all
16 write bitlines, each read returns eight 1s) at 50 MHz and code 8, with
the SoC's requests (cs, we, addr and din) changing once a cycle, 1 ns
after the rising edge of clk, as from its own flip-flops. The bench prints
a figure only when every read returns its word. A request that changes
while clk is low passes the open request latches and raises hr_ctrl's
draw: on the state of hr_ctrl in design notes 14.3, before the clock
buffer and tap changes of 14.4 and 14.5, hr_ctrl alone drew 115.7 uW with
the requests moving 2 ns after the falling edge against 98.9 uW with the
launch of the bench (signoff sim at tt, kit cells extracted). Other data moves both shares. In
a copy of the deck that wrote and read all-1 words in the same traffic
(signoff sim at tt, commit fa01dd7, extracted array and kit cells,
outside CI), hr_core drew 431.8 uW
against 411.0 in the deck as committed, as every read then discharges all
16 read bitlines for the precharge to restore, and hr_ctrl drew 53.2 uW
against 81.6, with no din bit changing between writes. The
row is met for the data and the request timing named here.

Three records were run outside CI on the extracted array and the
schematic periphery. The corner crossings (doc/crossings.md), the
shortest bench of every block at the crossings of the specification's
ranges, met all 84 conditions on commit fa01dd7. `make testmode-step`
(doc/testmode_step.md) gave the same pass flag and all 32 compared reads
with a global 0.2 ns step cap as the deck as committed, at ss and ff on
commit fa01dd7. The seeded margin sweep (doc/mismatch.md) is the circuit
of commit 1976b99 with its whole-array trim: all 30 samples at ss and 30
at ff met the row with no read error, worst 350.1 mV at ss and 929.9 mV at
ff. On commit fa01dd7, with the two-row trim, its first ten seeds at ss
and ff met the row with no read error, worst 302.5 mV at ss (seed 10) and
903.7 mV at ff; the other twenty seeds of each corner were not run, and
the outputs of that partial sweep were not kept.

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
section 2, each from the creation of its deck to the last write of its
log. Eight runs shared the eight cores for most of the run, and each took
1.1 to 1.6 times as long as the same run at one corner with few others
beside it (a margin run at tt 9.3 to 11.8 minutes against 8.7, a
testmode run 25.6 to 27.4 minutes against 17.5 to 21, times alone taken
on commit 7f1f3c9). Every ngspice run
of the macro holds 1.8 to 2.4 GB, and the power run, with hr_ctrl's 464
kit cells extracted, about 5 GB; the memory in use on the machine peaked
at 18 GB of 23.

| Bench | ngspice runs | Core-minutes | Longest run (min) | Budget |
|---|---|---|---|---|
| margin (20 two-row trims, 25 whole-array runs) | 45 | 303.6 | 12.9 | 235 |
| testmode | 5 | 133.5 | 27.4 | 100 |
| retention (ff, ff at 85 C, tt at 85 C) | 9 | 47.2 | 9.5 | 40 |
| rw (tt) | 1 | 14.7 | 14.7 | 12 |
| power (hr_core and hr_ctrl in kit cells) | 1 | 12.7 | 12.7 | 13 for these four |
| access | 1 | 1.5 | 1.5 | |
| park and its fault | 10 | 0.0 | 0.0 | |
| hr_array (DRC, LVS, extraction, bench, fault) | | about 1 | | |
| Total | | 514.3 | | 400 |

The whole run took 4112 s (68.5 minutes) and 514 core-minutes, against
3985 s and 500 core-minutes for commit 7f1f3c9, whose power bench ran
hr_core alone for 3.1 core-minutes. It stays above the 55-minute and
400 core-minute budget and the 45-minute aim, so ci_time stays in
signoff/pending. The same 514 core-minutes would take about 4.3 hours on
a machine with 2 cores. signoff runs the retention bench at ff and again
at ff, 85 C, the same condition, because the retention and
model_agreement rows name it in two ways, which costs about 14
core-minutes. The testmode waits take 2 time points a cycle, but an access
in the co-simulated deck takes 270 to 287 points on average at ss and ff
(doc/testmode_step.md) against about 150 in the margin runs, and any XSPICE event-driven device in a deck raises the point
count of a cycle by about 70% (design notes 9.16). The block benches and
the record benches are not run by `signoff run`, because no row uses them.

## 5 Running

The main bench writes and reads back checkerboard, inverse and solid words
(all-1 and all-0 rows in turn) in every row at the typical corner:

    make sim BENCH=rw CORNER=tt

Each block bench runs the same way through the sign-off configuration,
which holds the corners (`make sim BENCH=sa CORNER=ss`). The measurement
code, the sizing-table readers, the figure guards of the decks, the
netlist writer of hr_ctrl's kit cells and the clock gates of hr_ctrl (an
Icarus testbench) have their own tests:

    make test

CI runs `.ci/run`, which builds the co-simulated sequencer, hr_ctrl's
kit-cell netlist, the generated netlists and the array GDS from source,
runs the tests, then `signoff run`
on every configuration in signoff/ and prints the open items of
signoff/pending. Three records are kept outside CI: `make crossings` runs
the shortest bench of every block at the corner crossings and writes
doc/crossings.md, `make mismatch` runs 30 seeded samples of the margin
bench at ss and ff, and `make testmode-step` runs the testmode deck at ss
and ff once as committed and once with a global 0.2 ns step cap, and
compares the pass flag and every compared read (doc/testmode_step.md).

## 6 Tools

The project needs `signoff` (version 1.6c), the sign-off command of this
workplace, which supplies the corner models, seeds and limits and judges
every row. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list. The
benches also need ngspice 45 with d_cosim, Icarus Verilog 13, Yosys (which
maps hr_ctrl onto sky130_fd_sc_hd cells for the power bench), Magic, netgen
and KLayout (run by signoff for DRC, LVS and extraction, of the kit cells
of the power and access benches too), and Python 3 with NumPy, pytest and
gdstk. The layout picture needs the Python that carries the klayout module
($PYTHON_EXE). The SKY130 models and the kit's cell netlists, Liberty
file and layouts are read from $PDK_ROOT.

## 7 Files

The sources are laid out as follows.

| Folder | Content |
|---|---|
| spice/ | one subcircuit per block; hr_array and hr_core are typed out by gen_array.py and gen_core.py |
| layout/ | hr_array.py, the gdstk layout of the array, and render.py for its picture |
| rtl/ | hr_ctrl, its clock gate hr_clkgate, its d_cosim wrapper, and synth.py, which maps hr_ctrl onto kit cells into build/gates with the list of kit cells that signoff extracts |
| benches/ | sign-off decks (rw, access, power and testmode generated by gen_decks.py; park and array by hand), the margin and retention command benches, and the testmode step record |
| benches/blocks/ | block testbenches, each a bench of signoff/huiretain.toml |
| hrsim/ | stimulus, ngspice runs and the margin, trim and retention measurements |
| char/ | gm/ID, delay and leakage tables of the kit devices, generated by char.py |
| crossings/ | the configuration and runner of the corner crossings |
| doc/ | design review, design notes, and the crossing, mismatch and testmode step records |
| tests/ | pytest tests; written inputs in tests/cases, planted faults in tests/faults |

## 8 Open items

Every row not met and every part not built yet is listed in
signoff/pending, which CI prints. The real-number model, the logic bench
and the OpenROAD flow of hr_ctrl are not written, and the two planted
faults that belong to them come with those parts. model_flag waits for the
real-number model, and the longest wait of the test mode (510 us) lies
below transistor retention at tt and ff, 85 C (10923 and 17402 us, CI run
of section 2, extracted array), so no wait step lies above retention and
the flag passes at every step as built; the longer wait scales of the plan
are not built (wait_scale). The guard is one string tap, so it is 45 mV at
1.62 V and 55 mV at 1.98 V. The seeded margin sweep of `make mismatch` has
been run on the current circuit for its first ten seeds alone, and no
whole-array trim of the samples away from tt has been run beside it, so it
does not yet state how often the two-row trim keeps another code than a
trim from every cell. The reads of the retention bench, which holds for
milliseconds, still have only the 3 fC charge tolerance, and one of them
misread with about 30 mV of input at ff (design notes 9.11). After a write
the park returns a write bitline in 7.2 and 8.6 ns at tt after a 0 and a 1
(hr_wdrv block bench, schematic, commit fa01dd7), and the write disturbs
the other rows of its column over that time; the write-disturb bench that
is to measure this is pending (design notes 14).
