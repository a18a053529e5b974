.. ---------------------------------------------------------------------------
.. design_review.rst   review findings of the huiretain plan
.. ---------------------------------------------------------------------------

=========================
huiretain design review
=========================

1 Findings
==========

The plan was worked through by hand before any circuit was drawn, and again
after a second reading of the plan against the requirements. The first cut
was then read as netlists and as waveforms of one write and read at ss and
ff (rows W1 to W3), and the changed plan was worked through once more (rows
S1 to S4). Each failing case is listed below with its severity, the fix
taken, and the bench or test that covers it. Cases whose part is not built
yet name the pending item that holds them. Rows Y1 to Y4 come from the
review of the change that makes room in CI: checkerboard judged on the
margin bench's mismatch samples, a two-row trim, a gated core clock and
test-mode waits that cost the solver almost nothing. Rows P1 to P3 come
from the review of the macro's power row with hr_ctrl in kit cells and of
the test mode's wait scale against retention.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Sixteen StrongARM tails draw 60 to 90 fC from a shared vref with
       about 0.15 pF, so vref sags more than the half-window and weak 1s
       read as 0
     - fatal
     - 0.58 to 0.72 pF MIM plate on vref at the amplifier row, so the kick
       is common to all inputs; margins and trim are taken at the decision
       instant
     - margin bench (vref and rbl probed when sae crosses half supply), rw
       bench with all-0 and all-1 words
   * - R2
     - A stored 1 leaks only through its junction, so retention is of order
       ms, and ngspice's default gmin is as large as that leakage
     - serious
     - gmin set in every bench; the retention bench holds at 1e-14 S and
       must agree within 10% at 1e-15 S; hold bisected up to 50 ms
     - retention bench (gmin_shift_pct)
   * - R3
     - No mismatch term in the margin budget, and a written 1 reaches only
       0.74 to 0.88 V at ss with nfet_01v8
     - serious
     - storage and read devices 2 um wide; lvt write device (0.90 V at ss);
       vrep from a diode of the write-device type, 0.1 to 0.18 V below the
       written 1
     - margin bench, five seeded samples at every corner
   * - R4
     - CPU time of the whole run exceeds the CI budget
     - serious
     - clock gated by wen and ren inside hr_timing, so idle cycles move only
       the clock buffer; no forced small time step; only probed nodes saved
     - CPU seconds per macro cycle and CI wall time in the README
   * - R5
     - Rows held 0.32 us longer than the programmed wait
     - serious
     - hr_ctrl reads row r exactly 100 W cycles after its write
     - testmode bench; hold count in the logic bench (pending)
   * - R6
     - Write disturb of other rows in normal traffic is not seen by the test
       mode
     - serious
     - disturb bench for the datasheet derating
     - pending (disturb_bench)
   * - R7
     - tap[4:0] cannot reach taps 32 to 35
     - minor
     - tap[4:0] carries the tap minus 18; code c selects tap 19 + c
     - hr_ref block bench (every code), margin bench prints trim_code
   * - R8
     - No reset, so Icarus outputs start unknown
     - minor
     - rst_n asserted asynchronously, released through two flops; clears
       the sequencer, holds wen and ren low, sets tap from trim
     - testmode bench (reset pulse before the run); logic_reset (pending)
   * - R9
     - vref settles in about 20 ns after the trim tap is restored
     - minor
     - tm_busy held for five cycles after the run; the guard is set at the
       start of each pass
     - testmode bench; logic bench (pending)
   * - T1
     - Benches trim at each row's supply and temperature, while a die keeps
       the code found on the tester, so a reported margin can be 55 mV too
       high
     - serious
     - the margin and retention benches find the code at the tester
       condition (1.80 V, 27 C) on the same process corner and sample, and
       keep it at the row's condition
     - margin and retention benches (trim run in its own folder)
   * - T2
     - One tap of guard is 45 mV at 1.62 V and 55 mV at 1.98 V, so the test
       flag cannot track a 50 mV retention margin at ff
     - serious
     - not built: a 50 mV guard at every supply needs finer guard taps
       selected by a supply-range setting, in hr_ref, hr_ctrl and the model;
       guard measured at 45.0, 50.0 and 55.0 mV by the hr_ref block bench
     - pending (guard_constant)
   * - W1
     - The amplifier kicks a stored-0 bitline down by 150 mV (ss) to
       280 mV (ff) while the shared vref moves 40 to 80 mV, so two all-0
       words read as all-1 with 0.29 V of input at code 8 at ss
     - serious
     - hr_sa samples both inputs onto equal plates before its tail turns
       on, so the kick stays inside the amplifier. The close race seen in
       the whole macro was a step-control effect (design notes 12.1, 12.4
       and 12.5): every macro transient now caps its step at 0.2 ns, and
       all 25 margin samples of the CI run read every bit right. The decks
       without trim run at the centre code 8, and the margin bench counts
       a misread cell with no margin
     - sa block bench with real rbl and vref loads at taps 14, 23 and 31,
       with solid words at vdd and at 0 V; rw at every corner; margin
       bench (read_errors)
   * - W2
     - The replica needs 6 ns to trip at ss while a fresh 1 falls in 2 ns,
       so access is 7.04 ns and every trim lands on code 0
     - serious
     - the replica stands for the 3.5-sigma fresh cell, with an inverter
       detector whose threshold is a share of vdd, and the trim range is
       taps 15 to 30
     - access bench at ss; margin bench prints every sample's trim code
   * - W3
     - Park settling of 10 to 15 ns at ss and about 15 mV of vref residue
       after each sense at ff
     - minor
     - none needed for function; the margin bench probes vref at each
       decision, so the residue is in the measured margin
     - margin bench
   * - S1
     - Moving the range down meets the slow end of the NMOS pair, which
       leaves 1s undecided within the sae window at the lowest taps at ss
     - serious
     - lvt input pair and 4 fF lift plates; the amplifier decides every
       input of 25 mV or more at taps 14, 23 and 31 at tt, ss, ff and the
       six crossings of doc/crossings.md, within 1.58 ns at tap 14 at ss
       and 1.56 ns with fs devices at 1.62 V (2.55 ns with ss devices and
       low passives) and 0.93 ns at the other taps, with the 0.2 ns step
       cap
     - sa block bench at the end taps and the middle at every corner
   * - S2
     - A tenth of a string segment is shorter than one res_high_po head,
       so fine guard taps cannot be cut from the first cut's segments
     - serious
     - not built yet: segments of wide equal pieces, or a second string
     - pending (guard_constant)
   * - S3
     - The CI minutes do not add up without a budget for every bench
     - serious
     - retention from spaced reads in one transient per polarity, the trim
       run reused as the margin run at tt, and rw at 98 cycles; the 0.2 ns
       step cap costs about as much as the 3 fC tolerance it replaced, and
       the whole run took 5020 s, so the aim is not met after three
       recorded attempts (design notes 9.6, pending ci_time)
     - the README's table of core-minutes per bench and the CI wall time
   * - S4
     - The guard drifts inside each supply range, and range 0 is never
       checked
     - minor
     - not built yet: the guard within 2.75 mV of 50 mV over each range,
       checked by the hr_ref and logic benches
     - pending (guard_constant, logic_bench)
   * - Y1
     - With checkerboard judged on the margin bench and rw at tt alone, no
       bench would read a solid word at ss, sf or fs, although an all-0
       word misread at ss in the first cut while checkerboard read right
     - serious
     - every corner run of the margin bench also writes and reads an all-0
       word in row 0 and an all-1 word in row 15, counted in read_errors
       and margin_mv
     - checkerboard and sense_margin (margin bench, every corner and
       sample)
   * - Y2
     - With the clock gate in hr_ctrl, a read runs from the macro's clock
       through the gate's latch and AND, but the access bench drove
       hr_core's clk directly, so the gate's delay was in no row
     - serious
     - the access bench places the transistor netlist of the kit's
       sky130_fd_sc_hd__dlclkp_1 with 10.2 fF of wire between the bench
       clock and hr_core's clk, and times dout from the gate's CLK
     - access_time
   * - Y3
     - The first budgets of this change did not follow from the measured
       cost of a time point, a cycle and a run's setup, and signoff runs
       the retention bench at tt, 85 C once model_agreement names it
     - serious
     - budgets restated from measured costs (margin 235, testmode 100,
       retention 40, rw 12 core-minutes); the retention bench holds both
       polarities in one transient and checks gmin on the reads around
       the crossing
     - the README's table of core-minutes per bench from the clean-clone
       CI run
   * - Y4
     - The testmode deck tied cs, we, addr and din low, so a gate whose
       enable came from the sequencer alone would give the core no edge
       for a SoC access while every row passed
     - serious
     - an Icarus test of hr_ctrl alone counts gated-clock pulses against
       SoC requests and test-mode accesses, checks every edge against the
       clock and its width, and runs a gate without its latch as a known
       failure; the testmode deck makes a SoC write and read before
       tm_start and gives no pass_flag when the read is wrong
     - tests/test_clkgate.py; testmode
   * - P1
     - The power row held hr_core alone; with hr_ctrl in kit cells the
       macro drew 754.9 uW at tt
     - serious
     - sequencer clock gated outside runs, latches clocked only when used,
       core static draw cut from 141 to about 54 uW
     - power
   * - P2
     - The longest wait, 510 us, lies below transistor retention at tt and
       ff, 85 C, so model_flag cannot fail above retention
     - serious
     - none; model_flag stays pending with this reason
     - pending (model_flag)
   * - P3
     - The power row named neither its data nor when the SoC's requests
       change; a request moving while clk is low raises hr_ctrl's draw
     - minor
     - README section 2 names checkerboard data and requests 1 ns after
       the rising edge
     - power
