.. ---------------------------------------------------------------------------
.. design_review.rst   review findings of the huiretain plan
.. ---------------------------------------------------------------------------

=========================
huiretain design review
=========================

1 Findings
==========

The plan was worked through by hand before any circuit was drawn, and again
after a second reading of the plan against the requirements. Each failing
case is listed below with its severity, the fix taken, and the bench or
test that covers it in this first cut. Cases whose part is not built yet
name the pending item that holds them.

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
