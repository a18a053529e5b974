<!-- ----------------------------------------------------------------------
     README.md   candidate sense path, not yet in the macro
     ---------------------------------------------------------------------- -->

# Candidate sense path

The files in this folder are the next sense path of huiretain. They are not
part of the macro, and no bench or configuration reads them from here. The
macro keeps the first cut's amplifier, replica detector and trim range
until this set passes rw at every corner on the extracted array.

| File | Replaces | Change |
|---|---|---|
| hr_sa.spice | spice/hr_sa.spice | inputs sampled onto two equal 19 fF plates through lvt switches of W 4 that open on sae, lvt input pair W 8 L 0.25, lift and cross plates, NOR output latch |
| hr_timing.spice | spice/hr_timing.spice | replica storage gates 46 to 58 mV under a written 1 (four diode copies), inverter detector with its threshold at a share of vdd, faster sae driver |
| hr_ref.spice | spice/hr_ref.spice | selectable taps 14 to 31, so code c is tap 15 + c |
| hr_ref_tb.sp | benches/blocks/hr_ref_tb.sp | the hr_ref bench for that range |

With these files (and LOWEST_TAP = 14 in hrsim/measure.py, NOMINAL_CODE = 8
in benches/gen_decks.py, and a copy of hr_sa held in sample on rbl_rep in
hr_core) every tester trim landed on codes 4 to 8, access at ss was
5.71 ns and power at tt 474.6 uW on the extracted array. rw at ss still
read some stored 0s as 1, because the latch race of a stored 0 at a high
input common mode is close (design notes 8.11).
