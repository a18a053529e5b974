<!-- ----------------------------------------------------------------------
     design_notes.md   design failures met and their fixes
     ---------------------------------------------------------------------- -->

# huiretain design notes

Each entry gives a failure met while building the first cut, its cause and
the fix. Figures come from the block benches in benches/blocks, run with
tools/kit.py on the schematic, unless an entry names another run.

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
| 5.2 | The replica trips late, so rbl swings nearly rail to rail and the trim clamps at code 0 | the detector trips one PMOS threshold below vdd, after about 1 V of replica swing at ss | open: a detector with a set swing, then the trim range moved down to the window centre |
