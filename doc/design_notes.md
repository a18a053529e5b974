<!-- ----------------------------------------------------------------------
     design_notes.md   design failures met and their fixes
     ---------------------------------------------------------------------- -->

# huiretain design notes

Each entry gives a failure met while building the macro, its cause and the
fix. Figures in sections 1 to 5 come from the block benches in
benches/blocks on the schematic, unless an entry names another run.

## 1 Cell and array

| # | Failure | Cause | Fix |
|---|---|---|---|
| 1.1 | Written 1 of 0.81 V at ss (0.85 V at W 2) | nfet_01v8 write device loses a full threshold with body effect | nfet_01v8_lvt W 1 writes 0.90 V at ss; a stored 1 is limited by its junction, so retention does not suffer |
| 1.2 | Retention set by the simulator | gmin of 1e-12 S across the storage junction is larger than its 0.5 pA leakage at 85 C; stored-1 droop at ff is 92.6, 32.2 and 26.1 mV/ms at gmin 1e-12, 1e-13 and 1e-14 S | the retention bench holds at 1e-14 S and checks against 1e-15 S |
| 1.3 | Written level off by 13 mV | gear integration against a 10 ps fixed-step reference; trap rang by 100 nA on the bitline current | cell bench uses trap with trtol=1, within 1 mV of the reference |
| 1.4 | Averaging measure out of interval | no time point inside a 1 ns window | average over 11 to 13 ns |

## 2 Write driver, park and sense amplifier

| # | Failure | Cause | Fix |
|---|---|---|---|
| 2.1 | Park level moves from 0.41 to 0.59 of vdd over sf to fs, and settling to 10% of vdd/2 takes 9.8 ns at ss | a self-biased inverter settles near (vdd - abs(Vtp) + Vtn)/2, which follows the N/P skew | open; the wdrv block bench prints no settling figure where the park level lies outside the window (ff), and the park_stability row judges only the loop phase margin |
| 2.2 | 15 mV amplifier offset without mismatch | the NAND latch on outp/outn loaded the two sides by its state | two inverters per side between the StrongARM and the latch |
| 2.3 | Every read gave dout = 1 in the amplifier bench | an ideal vref against a 30 fF rbl made the kick one-sided | the bench gives vref its 2 kOhm and 30 fF share of the reference |
| 2.4 | Amplifier output flips before the first sae | the latch state is undefined at the operating point | delay measures skip the first cycle |

## 3 Reference, timing and word-line driver

| # | Failure | Cause | Fix |
|---|---|---|---|
| 3.1 | vref took 127 to 240 ns to return from tap 35 | mid-supply transmission gates at threshold at ss, and a 90 kOhm string behind 0.9 pF | lvt NMOS W 8 in each gate and a 40 kOhm string (45 uA), which costs 45 uW over the first budget |
| 3.2 | Kick sag of 50 to 100 mV on vref, not 10 mV | 80 fC on 0.8 pF is already 100 mV | the plate makes the kick common to rbl and vref; the margin is taken as rbl minus vref at the decision instant |
| 3.3 | Replica detector tripped after about 1 V of swing at ss | a skewed inverter trips near one PMOS threshold | PMOS W 4 against a sink with its gate on vdd, buffered; sae at ss moved from 7 to 6 ns. The designed swing is still not set at tt, ff and sf |

## 4 Benches and tools

| # | Failure | Cause | Fix |
|---|---|---|---|
| 4.1 | A .tran step of 20 ps took over 2 minutes per block run | ngspice takes the print step as the largest step | decks give a print step of 1 ns or more, and retention runs pass a maximum step of a two-hundredth of the hold |
| 4.2 | d_cosim with one 54-bit input and one 43-bit output hung at the first time point | Icarus ports wider than 32 bits hang or scramble d_cosim in ngspice 45 (33 outputs hang, 33 inputs read as 0) | the wrapper splits each vector into two ports of at most 27 bits |
| 4.3 | The test sequence never started | tm_start came before the second flop of the reset synchroniser released | the bench raises tm_start after the sixth clock edge |
| 4.4 | 22 s of CPU per macro cycle | the default sparse solver spent 39 ms per factor on the 2,000-device macro | KLU (option klu), 2.3 s per cycle |
| 4.5 | The test sequencer wrote every other row and always the even-row word | between in_low and in_high an adc_bridge output is unknown, and the 0-x-1 clock edge triggered every flop twice | one threshold at half supply for every input bridge |
| 4.6 | A deck could print a figure after a failed measurement (seen on a small RC deck, not on the macro) | in ngspice a failed meas leaves its vector as it was and a failed let keeps the old value, so access kept the previous column's delay; meas avg cuts its window at the end of a run that stopped early, and an index past the end is clamped to the last point | every measured vector starts at a sentinel, the run's end time is checked, and the figure is printed only when nothing was missed (gen_decks.py finished, measure, verdict; park.sp likewise); tests/test_decks.py runs each case |

## 5 Sense amplifier at a high input common mode

| # | Failure | Cause | Fix |
|---|---|---|---|
| 5.1 | rw at ss read two all-0 words (rows 0 and 6) as all-1, 32 bits wrong, with rbl 0.29 V above vref at the sae crossing | with code 8 vref sat at 1.22 V and a stored-0 rbl at 1.45 to 1.6 V, so both input devices ran far above threshold and pulled dia and dib down together (within 20 mV); the decision was left to the cross-coupled pair, which resolved against the data in those two reads | the untrimmed code of the decks moved to 0 (tap 19, 0.53 of vdd), which every margin sample also picked at the tester condition; rw then passes at ss, and access at ss moved from 5.65 to 7.04 ns |
| 5.2 | The replica trips late, so rbl swings nearly rail to rail and the trim clamps at code 0 | the detector trips one PMOS threshold below vdd, after about 1 V of replica swing at ss, and its storage gate sat 0.13 V under a written 1 | the replica now stands for the 3.5-sigma fresh cell (8.1) with an inverter detector (8.7) |

## 6 Drawn array

Figures in this section come from `signoff run signoff/hr_array.toml` and
`signoff extract` on the layout that layout/hr_array.py draws.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 6.1 | A 5 um cell pitch could not hold the storage node's met3 landing | the kit keeps any other met3 1.34 um from capm, and each storage node needs its own met3 island to reach the plate through via3 and met4 | the island sits in a 3.1 um band beside each plate, so the cell is 6.2 x 4.0 um (24.8 um2) and the array 120.2 x 72.25 um (8684.5 um2) |
| 6.2 | Magic refused the via1 enclosure of a bitline landing | the pad was 0.075 um short of the 0.085 um needed on two adjacent sides | pad made 0.32 um tall |
| 6.3 | Vias tying the dummy bitlines to vss broke the line-end rule | placed too close to the line end | moved up by 0.02 um |
| 6.4 | Tap strip contact enclosure | the strip was too narrow for the 0.12 um enclosure of its contacts | strip widened to 0.42 um |
| 6.5 | Diffusion farther than 15 um from a tap in Magic's rules | a tap strap only at the array sides | every cell carries its own substrate tap under the vss rail |
| 6.6 | Junction area of the read-stack mid node twice the drawn one | the schematic gave 0.58 um2 on each side of the uncontacted mid node, which is drawn as a 0.28 um strip | hr_cell now carries the drawn 0.28 um2 and 2.28 um on that side |
| 6.7 | Every array-bench measure failed with "vector vdd is not available" | v(vdd) was not saved | added to the bench's saves |

Extracted wire loads against the first cut's estimates: rbl 20.9 fF (20.0),
wbl 19.8 fF (20.0), rwl 25.4 fF (21.25), wwl 23.5 fF (21.25), vrep 41.5 fF,
and 1.74 fF of wiring on each storage node, of which 0.15 fF couples to wbl
and 0.20 fF to wwl.

## 7 Retention measure

Retention is taken from one transient per stored polarity: the critical row
is written once and then read at 63 hold times, four to an octave from 1 us
to 55 ms, with the clock stopped in between. The crossing of the 50 mV
margin is interpolated linearly in time between the last read that held and
the first that failed. It was checked once against the first cut's
bisection (a run per hold time, 24 runs), both on the first-cut netlist at
ff with `signoff sim` outside CI: 22429 us from the spaced reads against
22510 us from the bisection (0.36% apart), and a gmin shift of 1.86%
against 1.77%. The stored-1 margin stays near 1.03 V up to about 8 ms and
then falls through 0 V within one octave, so the spacing, not the
interpolation, bounds the error.

## 8 Candidate sense path

The entries below were met while building the sampled amplifier, the
inverter replica detector and the moved trim range that are now hr_sa,
hr_timing and hr_ref. Figures come from `signoff sim` runs of the block
benches and of the whole-macro decks on the extracted array, at the
default charge tolerance of 10 fC until 12.1.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 8.1 | The replica stood for a decayed cell, not the weakest fresh one | vrep came from one diode-connected write device over 71 kOhm, 0.13 V under a written 1 | a Monte Carlo run of the read stack (300 draws at ss, 0.90 V stored) gave 47.0 uA with 11.1% sigma, so the 3.5-sigma cell carries 28.7 uA, as a nominal cell does at 42 mV less; four diode copies over 100 kOhm now hold vrep 46 mV (ss) to 58 mV (ff) under the written level |
| 8.2 | An amplifier pulled about 1.5 times more voltage off rbl than off the shared vref, and read everything as 1 with rbl 16 mV above vref at tap 27 at ss (block bench) | the kick of the input pair landed on two unequal capacitances | the inputs are sampled onto two equal 19 fF plates and the switches open on the rising sae, one gate before the tail turns on, so the kick stays inside the amplifier |
| 8.3 | After sampling, tap 15 at ss took 3.5 ns to decide | the floating gates followed their sources down as the tail turned on | the 19 fF plates and 2 fF lift plates from the amplifier's own clock; lvt input pair W 8 L 0.25 |
| 8.4 | Decisions inverted at the top taps | a fast drain fall pulled the gate on its own side down through Cgd, and dia pulled outp down through a W 2 L 0.15 cross-coupled NMOS | cross plates of about 4 fF from each gate to the opposite drain, cross-coupled NMOS W 1 L 0.3 |
| 8.5 | Sample switches of 50 kOhm at 0.62 of vdd at ss | pfet_01v8 at a small overdrive | pfet_01v8_lvt (L 0.35 is its shortest) |
| 8.6 | Every stored 1 of a read at ss was read as 0 on the whole macro, with rbl at 0.7 V against a 1.04 V reference at sae (access deck, ss, code 8) | the sample switches (W 1, up to 15 kOhm) lagged the falling bitline by about 0.45 V, which the block bench did not see because it held rbl static | switches widened to W 4, and the detector of 8.7 lets every nominal 1 reach its floor before the sample, so the lag no longer decides a read |
| 8.7 | The window at ss lay far above the window at the tester condition, so a die trimmed at 1.80 V and 27 C read its 1s wrong at ss | the coupled detector tripped after about 0.1 V of replica swing, and the fixed gate delays to sae let the bitlines fall 0.89 of vdd at tt but only 0.47 at ss | the detector is a plain 2:1 inverter whose threshold is a share of vdd, so the replica has fallen to 0.34 (ss), 0.16 (tt) and 0.08 (ff) of vdd at sae and every nominal 1 is near 0 V; access at ss is 5.71 ns |
| 8.8 | The data bitlines were slower than the replica once the amplifier sampled its input | the 19 fF sample plate and the 2 um2 gate behind the switch load every rbl but not rbl_rep | a copy of hr_sa held in sample (sae on vss) sits on rbl_rep |
| 8.9 | The trim run at code 8 misread up to 207 bits at the tester condition (8.6) and was refused | a trim picked from a run that misread would hide the misread | the trim rejects such a run, tries the code it picked once more, and fails unless that run reads every bit right |
| 8.10 | A lvt PMOS detector with a 1 um2 sink crossed half supply only after 0.75 to 1.08 V of replica swing in a read, although its DC trip was 0.41 V at tt | it sat near threshold while rbl_rep fell at 3 to 5 V/ns, and its gate-drain capacitance pulled the node down | replaced by the inverter of 8.7 |
| 8.11 | rw at ss read the stored 0s of some words as 1 (31 bits with device bypass, 63 bits without it), and a margin sample at ss misread 18 bits, while the amplifier alone decided the same 0.58 V input correctly | as the drain of the stronger input device falls, it pulls outp down by about 0.3 V through the gate-source capacitance of the cross-coupled NMOS, so the latch race of a stored 0 at a high input common mode is close; with 1 ns steps the simulated race went either way, and with a 0.1 ns maximum step it resolved right | the race was a step-control effect, not a circuit one (12.1): with the charge tolerance at 3 fC the same rw run at ss reads every bit right, and the candidate is now the macro's sense path |


## 9 CI time

| # | Failure | Cause | Fix |
|---|---|---|---|
| 9.1 | The clean-clone CI run of 95aaa6a took 4118 s on 8 cores, above the 45-minute aim | 469 core-minutes of ngspice runs at about 5.6 s per whole-macro cycle on a loaded core; the margin row alone takes 277 (45 runs of 66 cycles) | open (ci_time); retention now takes four runs instead of 25 and the trim run serves as the margin run at tt |
| 9.2 | The five testmode runs (21 minutes each) started last and formed the tail of the run | signoff starts the runs in the order of the locked rows (rw, retention, access, sense_margin, testmode, power, park), not in the order of the benches | open (ci_time) |
| 9.3 | The block benches printed nothing in the CI run | `signoff run` runs only the benches that a row uses | they run through `signoff sim` and make crossings |
| 9.4 | A whole-macro cycle costs about 1.6 times as much as before | the 3 fC charge tolerance of 12.1 resolves every fast edge of the periphery, about 1.4 times the time points and more Newton iterations | rw reads solid words in alternate rows (98 cycles instead of 130); the tanh edges that would have cut the idle cycles were dropped (12.2); open (ci_time) |
| 9.5 | A margin sweep started beside CI made every trim run of CI exit with signal 9 | each ngspice run of the macro holds 1.8 GB, and sixteen runs overfilled the 24 GB of the machine, so the kernel ended runs of both | CI was started again alone; a sweep beside CI runs at most four samples at a time, at nice 19 and with its OOM score raised, so that the kernel ends its runs first |
| 9.6 | The clean-clone run of 1976b99 took 5020 s on 8 cores (570 core-minutes), still above the 45-minute aim | with the 3 fC tolerance and 1 ns steps, a 440 ns piece of the rw deck at tt, run by hand with rusage, took 14553 Newton iterations over 3316 time points, 60% of the time in device evaluation and 27% in KLU factoring, about 55 ms per point; an idle cycle takes about 50 points, a write or read of rw about 125, and a testmode cycle about 70 idle and 290 active, where the sequencer drives the macro through XSPICE bridges (pieces of the testmode deck at tt: 3934 points in 400 ns, 3823 with the step cap); the locked rows need 45 margin runs of 66 cycles, five testmode runs of 265 cycles and about 700 other cycles | three attempts are recorded: spaced-read retention and the tt trim run reused as the margin run (9.1), rw at 98 cycles with tanh edges tried (9.4, 12.2), and gear integration (37% more points on the testmode deck, dropped) with the step cap that replaced the 3 fC tolerance at about equal cost (12.5). The aim is not met; ci_time stays in signoff/pending with 5020 s |
| 9.7 | The margin row ran 45 whole-macro runs of 66 cycles (334 core-minutes in the CI run of 5a6c4d0), and rw ran 130 cycles at every corner for the checkerboard row | every sample away from the tester condition trimmed on the whole array, and checkerboard was judged on a run without mismatch | checkerboard is judged on the margin bench's mismatch samples, which write and read checkerboard and inverse in every row at the trimmed code, and rw runs at tt alone. Away from tt each sample trims from rows 0 and 15 alone (8 cycles, about 1450 time points and 75 s), then reads the whole array (68 cycles, about 10300 points and 520 s at ss, 152 points a cycle). At ss the two-row trim kept code 7 for samples 1 and 2, one code below the whole-array trim of sample 1 in the landed CI, which cost 47 mV of worst margin (418.6 against 466.0 mV); sample 2 kept its code (416.3 against 416.4 mV) |
| 9.8 | Without solid words at every corner, an all-0 word misread at ss would go unseen (review Y1) | rw, the only bench with solid words, now runs at tt alone | the corner run adds an all-0 word in row 0, nearest the amplifiers, where the first cut misread one, and an all-1 word in row 15 at the far end of the bitlines (4 cycles). At ss the all-1 word lowered sample 1's worst stored-1 margin in row 15 from 547.3 to 533.7 mV, and the all-0 word stood within 2 mV of checkerboard |
| 9.9 | Two idle lead-in cycles began every run | kept from the first cut to let the periphery settle | dropped. With them back, the worst margins of ss samples 1 and 2 were 418.80 and 416.42 mV against 418.61 and 416.33 mV, and the largest difference over all 544 cells of each corner run was 0.84 and 3.50 mV |
| 9.10 | The retention bench took 38 core-minutes at ff alone, and signoff also runs it at ff, 85 C and tt, 85 C for the model's agreement | 63 reads a transient from 1 us to 50 ms, a whole-array trim, a transient for each polarity and a whole gmin transient | a two-row trim; 24 reads a transient (1 us, 10 us, 100 us, 1 ms, 2 ms, then six an octave from 4 to 32 ms), a crossing outside the dense reads failing the run; both polarities in one transient (1s in the even columns of row 15, 0s in its odd ones, every other row the opposite word, so every column still leaks against its critical cell); the gmin transient reads only around the crossing; a fixed 40 us hold step. At ff one run took 10.3 minutes against about 16 with a transient for each polarity |
| 9.11 | With both polarities in one transient, ff retention was 17417 us, 2.4% under the landed 17847.73 us | the read at 17959 us misread with about 30 mV of input and counted at 0 mV, where the run with a transient for each polarity had read 30.0 mV; the reads of a run with holds have only the 3 fC charge tolerance, with no step cap | kept and stated in the README, since the misread shortens the figure rather than flattering it; step control of the held reads is open. A step grid over each access, from an XSPICE triangle source on a node of its own whose corners are temporary breakpoints (taken without the order cut of a PWL corner), held a uniform 0.2 ns step on a small RC deck, but on the macro it took 23891 accepted points in the held transient at ff against 6342 at 3 fC, about 570 points an access, and was dropped |
| 9.12 | The access row timed a read from hr_core's clock pin, which the clock gate now feeds (review Y2) | the gate's latch and AND sit between the macro's clock and the core | the access deck places the kit's sky130_fd_sc_hd__dlclkp_1 as transistors with 10.2 fF of wire (120 um of met1 across the array) and about 4 fF of hr_timing's input. At ss access was 6.59 ns from the macro's clock against 6.15 ns from the core's pin before, 0.30 ns of it in the gate. dlclkp_2 and _4 would take 0.05 and 0.08 ns off at ss by the kit's Liberty, so the smallest cell stays |
| 9.13 | The testmode deck took 29 to 35 minutes a corner, about 172 of its 265 cycles waits in which the core only buffered the clock | every cycle clocked the core, the sequencer's clock came through an input bridge from a PWL pulse with breakpoints at each edge, and the 0.2 ns cap held every wait cycle to at least 100 points | hr_ctrl gates the core's clock, so only the 66 accesses (a SoC write and read, 32 test writes and 32 test reads) reach the core; the sequencer's clock is a d_osc into the co-simulated hr_ctrl; the global cap is gone. A wait cycle now takes 2 points and an access 254 to 293. The runs took 17.5 minutes at tt (19507 accepted points), 18.9 at ss and 21.0 at ff, one run at a time or two side by side |
| 9.14 | The first run of the quiet-wait deck at tt ended with six "time reversal" errors from the Icarus shim, which void the run | d_cosim advances Icarus at each time point it is given; a long step past a clock edge at which an output changes is cut back to the edge, and when that retry is rejected the next point lies before Icarus' time | an XSPICE triangle source at 100 MHz on a node of its own puts a temporary breakpoint on every clock edge, so every edge is a time point; waits then step at most 10 ns. cosim_check.py fails a run whose log holds a time reversal or an event in the past |
| 9.15 | A triangle source at 5 GHz over each access, which held a uniform 0.2 ns step on a small RC deck, took 535 points an access on the macro against 232 with the global cap, and about 570 points an access in the retention bench's held transient (9.11) | ngspice drops to first-order integration after every temporary breakpoint, and where the circuit asks for shorter steps each corner is followed by a run of tiny steps | two sines in quadrature at 400 MHz, switched on by a window from the rising edge of core_clk to 4 ns after its fall, drive dummy 1 pF capacitors whose truncation error keeps the step near 0.2 ns without breakpoints (largest step in a window 171.7 ps at tt, 173.9 ps at ff and 207.5 ps at ss). `make testmode-step` (doc/testmode_step.md) compared the deck with a global 0.2 ns cap at ss and ff: both pass flags and all 32 compared reads were the same, with no differing bit |
| 9.16 | A co-simulated access costs about 230 points against about 140 a cycle in rw | any XSPICE event-driven device in a deck raises the count: the first 14 cycles of rw at tt took 136 points a write cycle as committed and 234 to 235 with an isolated d_osc added, into a dac_bridge, into a digital buffer alone, or at 1 Hz so that it made no event; device bypass off left rw at 1978 accepted points against 1982 | open; the core clock from a PWL source instead of the bridge (226 against 219 points an access), no flag loads (217.6 either way), breakpoints at the bridge ramp ends (261 against 254) and no step control at all (200 against 232) gave no cut worth its risk |
| 9.17 | At the start of the quiet-wait run core_clk was unknown from about 6 to 21 ns and put 0.9 V on the core's clock | the gate's latch is unknown in Icarus until the clock has been low once | the bridge of the co-simulated outputs maps an unknown level to 0 V; the Icarus test of hr_ctrl checks that core_clk is known after reset |
| 9.18 | The clean-clone CI run of 7f1f3c9 took 3985 s on 8 cores and 500 core-minutes (margin 299, testmode 141, retention 43, rw 13), against a budget of 55 minutes and 400 core-minutes | with eight runs side by side every run took 1.3 to 1.7 times as long as alone (a margin run at tt 14 to 15 minutes against 8.7, a testmode run 27 to 29 against 17.5 to 21); signoff ran the retention bench twice at ff (ff, and ff at 85 C for model_agreement); the co-simulated accesses cost 254 to 293 points each (9.16) | open (ci_time). The run is 17 minutes and 70 core-minutes shorter than the last landing, and every row met before is met. Levers left: fewer runs side by side where memory bandwidth sets the pace, the event-driven cost of a co-simulated cycle, and the critical row and column netlist for the extracted rows |

## 10 Corner crossings

doc/crossings.md holds the shortest bench of every block at the crossings
of the specification's ranges, from `make crossings` on commit fa01dd7
with the 0.2 ns step cap of 12.5, the access bench timed from the macro's
clock through the kit's clock gate. All 84 conditions were met, as they
were on commit 1976b99 and with the 3 fC charge tolerance and 1 ns steps
before it.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 10.1 | With the first cut's sense path, access was 8.08 ns with ss devices at 1.62 V, 0 C and res and cap low, against 8 ns | vrep, a diode over a res_high_po, fell when a low resistor drew more current, and the replica, already the slowest part of a read, tripped later | the inverter detector trips at a share of vdd (8.7); access was 4.77 ns at that crossing and 4.79 ns at ss with 1 ns steps, and 6.24 and 6.15 ns from the core's clock pin with the step cap (12.6, commit 1976b99) |
| 10.2 | The hr_sa bench misread 23 inputs at tap 14 with ss devices and res and cap low | the 2 fF lift plates scale with the MIM corner while the gates of the pair do not, so at cap low the lift no longer brought the pair out of weak inversion at the lowest tap | lift plates of 4 fF. Tap 14 then decided in 2.31 ns at that crossing and 1.48 ns at ss, for 9 uW more at tt (484.5 uW, 487.9 uW with the step cap, core alone, commit 1976b99); with the 120 kOhm string of 14.6 it decides in 2.55 and 1.58 ns |

## 11 Margin under mismatch

doc/mismatch.md holds the seeded margin sweep of the sampled sense path
with the 0.2 ns step cap (commit 1976b99): 30 samples at ss and 30 at ff,
run outside CI as three sweeps of ten seeds side by side, at nice 19
beside the CI run and alone after it. All 60 met the row with no read
error; samples 1 to 5 gave the same figures as the CI row. It replaces
the partial sweep with the 3 fC charge tolerance, in which samples 2 and
4 at ss misread (11.3). On commit fa01dd7, with the two-row trim, the
first sweep (seeds 1 to 10 at ss and ff) met the row in all 20 samples
with no read error, worst 302.5 mV at ss (seed 10) and 903.7 mV at ff;
the other two sweeps were not finished, and the outputs were not kept.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 11.1 | With the first cut's sense path, samples 8 and 12 at ss misread stored 1s (2 and 6 bits) at the trimmed code 0 | not analysed; found at the default charge tolerance, so it may be a step effect (12) | that sense path is replaced; not run again |
| 11.2 | With the first cut's sense path, the margin runs of samples 6, 9, 16 and 25 at ss stopped because sae did not rise within 15 ns of a read | not analysed; the trip latch can settle in its set state when ngspice steps over a clock edge (12.2), and the first-cut replica sat 0.13 V under a written 1 | that sense path is replaced; not run again |
| 11.3 | Samples 2 and 4 at ss misread stored 0s, as in CI | ngspice stepped over the amplifier decision (12.4) | the step cap of 12.5, with which their CI decks read every bit right |

## 12 Step control

Figures in this section come from `signoff sim` runs of rw and of short
decks of the same stimulus at ss and ff on the extracted array, with the
sampled amplifier in place.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 12.1 | rw at ss read 43 stored-0 bits as 1, while sixteen amplifiers alone read right | the default charge tolerance of 10 fC is larger than the whole charge of an amplifier node of a few fF, so the truncation check never limited the step there. One accepted 0.8 ns step held sae, the tail and the whole latch decision, and Newton settled the latch in either state | chgtol 3e-15 in both configurations. The decision then takes 35 to 50 ps steps, and rw at ss read every bit right at 1, 2 and 3 fC and with trtol 1; its 130 cycles took 1111 s at 1 fC and 1464 s with trtol 1, against 573 s at the default. At 5 fC one decision still fell inside one step |
| 12.2 | With tanh edges in place of the PWL ramps, every read at ff returned 0 | the trip latch of hr_timing is a NOR pair that is bistable while rd_n is low. Without the breakpoints of the clock ramp ngspice stepped 0.5 ns over the clock edge and the latch settled set, so sae rose at the edge and cut the read pulse | the PWL ramps stay. The tanh edges had cut 44% of the time points of an idle cycle |
| 12.3 | The static comparator tried in place of the StrongARM (a decision that no step can flip) read wrong at the top taps and took up to 3 ns at the lowest tap at ss | with regular PMOS mirror loads the NMOS pair fell into triode above 0.7 of vdd, and with lvt loads and summed mirrors each amplifier drew 20 to 50 uA while sae was high | dropped; the sampled StrongARM stays, with the step control of 12.1 |
| 12.4 | In a clean-clone CI run of the sampled sense path (commit 6358cc5, stopped 46 minutes in), margin samples 2 and 4 at ss read one and three stored 0s as 1, with rbl 0.7 V above vref | ngspice took 1 ns steps up to sae at 0.46 V and then accepted one 0.7 ns step over the whole decision, so the 3 fC tolerance of 12.1 does not hold every decision; the same run resolved other reads in 60 ps steps | the step cap of 12.5; 1 fC also resolves it but costs about 1.3 times the time points of 3 fC |
| 12.5 | The decks of 12.4 misread again with the default charge tolerance and an ideal copy of each amplifier's differential output and of sae driven onto 1 pF (13 and 21 stored 0s), and with the probes at 3 fC (sample 4, 7 stored 0s) | the truncation check allows steps of about a third of an edge, relative to each charge, so a large probe capacitor does not tighten it. A plot of the internal nodes of a misreading amplifier at ss showed sae rising from 0 to vdd in two steps of 0.6 and 0.9 ns, and dia, dib, outp and outn moving in the same two steps, the fast fall of dia pulling outp down through the gate-source capacitance of XNLA | every macro transient caps its step at 0.2 ns (hrsim/macro.py, benches/array.sp) and the charge tolerance is back at its default; runs with holds, whose step cannot be capped, keep 3 fC. On the CI decks of ss samples 2 and 4 this read every bit right with 9180 and 9151 time points, against 8862 and 8668 at 3 fC with 1 ns steps; 1 fC (11370 points), trtol 3 (13135) and the cap at 3 fC (11260) also read them right. rw at ss read every bit right with 13603 points against 11731; gear integration took 37% more points on the testmode deck and was dropped. The worst margin of the sample 4 deck (code 8) was 563 mV with the cap, 512 mV with a 0.05 ns cap and 1 fC (30617 points) and 464 to 538 mV with the other settings, so a margin from the CI settings carries about 10% of step error |
| 12.6 | Read timing was optimistic with 1 ns steps: access at ss was 4.79 ns with 3 fC and 1 ns steps, 6.15 ns with the 0.2 ns cap, and 6.07 ns with a 0.02 ns cap and 1 fC (access deck at ss, run by hand on the extracted array), and the sae crossing of one read moved by 0.27 ns between step settings | coarse steps over the replica fall and the sae edge | the figures in README section 4 and doc/crossings.md are from runs with the cap; the access row keeps 1.85 ns to its 8 ns limit |

Findings made at the default charge tolerance before 12.1, 5.1 (two all-0
words at code 8 at ss), 8.11 and the four mismatch samples at ss in which
sae never rose (section 11), may be step effects rather than circuit
failures. They were not run again to tell which.

## 13 Sense-path plots

One write and read of column 3 (all 1s into row 0 and all 0s into row 15
at the centre code 8, then both read) was run by hand through `signoff
sim` on the extracted array and the schematic periphery of commit
fa01dd7, with the 0.2 ns step cap and the clock through the kit's
dlclkp_1, at ss (1.62 V, 0 C, res and cap high) and ff (1.98 V, 85 C,
res and cap low). rbl3, vref, sae, dout3, both storage nodes, wbl3, the
replica bitline and the sampled gates of column 3 were plotted and
read; the plots are not committed.

- Stored 1: rbl3 is at 30 mV when sae crosses half supply, 5.73 ns
  after the macro's clock edge at ss, and at 47 mV 1.20 ns after it at
  ff.
- Stored 0: the rising read word line lifts the floating rbl3 above vdd
  before the sample, by 100 mV at ss and 158 mV at ff, which widens the
  input of a 0.
- vref stands 18 to 23 mV above its idle level at the ss decisions and
  about 70 mV above it at ff, from the sample switches opening, and the
  margin bench takes vref at each decision. When the sample plates
  reconnect after sae falls, vref dips by 40 mV after the all-1 read and
  by 97 mV after the all-0 read, and it is within 3.3 mV (ss) and 9.1 mV
  (ff) of its idle level when the next read samples, 20 ns after the
  last.
- Both reads decided right at both corners, and the storage nodes held
  0.88 V (ss) and 1.38 V (ff) for a 1 and within 40 mV of 0 V for a 0
  through the reads.
- wbl3 comes back from a write more slowly than before (section 14).

## 14 Macro power

Figures in this section come from `signoff sim` runs of the power bench
at tt (1.80 V, 27 C) on the extracted array and the schematic periphery,
with hr_ctrl mapped to kit cells by rtl/synth.py and every kit cell
extracted from the kit's layout, unless an entry names another run. The
traffic is alternating writes and reads of checkerboard data.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 14.1 | The power row held hr_core alone (487.9 uW), and with hr_ctrl in kit cells beside it the macro drew 754.9 uW: hr_core 491.2 and hr_ctrl 263.7 | the power deck drove the core from PWL sources, and hr_ctrl ran only as RTL in Icarus, where it draws nothing. Its 55 sequencer flops and 39 request latches took clk in every cycle; the kit's Liberty gives a dfrtp_1 clock pin 0.046 pJ a cycle and a latch 0.033 pJ, about 190 uW at 50 MHz for those cells alone | the power bench runs hr_core behind hr_ctrl's kit-cell netlist, each on its own supply, and prints core_uw, ctrl_uw and their sum power_uw; it prints no figure unless every read returns its word |
| 14.2 | hr_ctrl read 146.9 uW in the first macro run against 263.7 uW with its cells extracted | signoff supplies the kit's schematics for kit cells that a deck includes, and they carry no junction areas and no wiring | rtl/synth.py writes build/gates/kit_cells.toml, whose [[cell]] entries with parasitics = "c" have signoff extract every kit cell of the benches from the kit's layout (the access bench's dlclkp_1 too) |
| 14.3 | With the sequencer's clock gated and the address and data latches opened only before an access or a write, hr_ctrl alone still drew 115.7 uW (its outputs on their route loads, dout held) | the bench moved the SoC's requests 2 ns after the falling edge, so the enable of the previous write held the data latches open for the first 2 ns of every low phase | the bench launches each request 1 ns after the rising edge, as the SoC's own flops do (98.9 uW in the same run); the Icarus test of the gate still moves requests through both phases |
| 14.4 | hr_ctrl drew 106.0 uW in the macro, 22 uW of its 99 alone in four clock buffers | Yosys' clkbufmap put a clkbuf_4 on every clock and latch-enable net, down to nets of four latches | a buffer only on clock nets of more than 24 sinks, which leaves the idle sequencer clock; 83.8 uW alone |
| 14.5 | Five tap latches took clk in every cycle for a trim code that is static | the tap passed through the request latches | outside a test run the tap follows the trim code directly, and its latches load from the cycle that takes tm_start; 74.0 uW alone, 81.6 uW in the macro |
| 14.6 | The core still drew 492 uW of the 500 | its static draw was 141 uW: the reference string 81, the 16 park inverters 40 and the vrep diodes 19 | the string from 40 to 120 kOhm (27 uW), the park sink from L 3.6 to 7.2 um with its source at W 0.42 L 0.35 (0.6 uA a column at tt, 17.5 uW), and vrep from two diodes over 200 kOhm at the same current density (9.5 uW): the core draws 411.0 uW and the macro 492.5 uW (410.8 and 492.4 uW in the CI run of README section 2). Against four vrep diodes in the same circuit, ss sample 4 of the margin bench moved from code 7 and 474.4 mV to code 6 and 305.7 mV and sample 2 from 409.0 to 550.8 mV (signoff sim margin at ss); the static vrep is the same to 0.3 mV, and the cause of the move was not analysed |
| 14.7 | The planted park-loop fault passed park_stability (worst 65.1 degrees at fs) | the lower park current lowered the loop's unity-gain frequency, so the fault's 1.8 um loop gate no longer reached it | the fault copies the park sink's line (W 0.42, L 7.2) into the loop gate, as a slip would: 59.9, 42.4 and 30.7 degrees at tt, ff and fs |

The string's higher resistance slows vref. The hr_ref block bench gives
a full-range step 111 ns up and 204 ns down to 2 mV at ss (45 and 78 ns
at 40 kOhm), and 20 ns after its kick vref is within 3.3 to 8.8 mV over
the five corners (4.7 to 6.5 mV before). A one-tap step, which the test
mode makes when it releases the guard, settles to 2 mV in about 110 ns
at ss, about the five settle cycles of tm_busy. The park returns a write
bitline more slowly: 7.2 and 8.6 ns after a 0 and a 1 at tt (3.0 and
4.5 ns before). In the sense-path run of section 13 at ss, a bitline
released at 1.62 V after a write of 1 was still at 0.85 V 13 ns later,
against its park level of 0.71 V. A read does not use the write bitline,
and during hold the level only sets the leakage of the write device, so
no row moves with it, but a write disturbs the other rows of its column
for that longer time (disturb_bench, pending).
