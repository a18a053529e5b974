hr_sa_tb.sp   decisions, delay, kick and offset of hr_sa
* ---------------------------------------------------------------------------
* hr_sa_tb.sp   decisions, delay, kick and offset of hr_sa
* ---------------------------------------------------------------------------

.option gmin=1e-12
.option num_threads=1

.param vref_dc = 1.2
.param split   = 0.03

* ===========================================================================
* Supplies and reference
* ===========================================================================

vdd  vdd  0 {vdd}
vss  vss  0 0

* vref is driven like rbl, with the share of one amplifier of the vref plate
* (16 amplifiers on 16 bitline capacitances), so the kick is common to both
* inputs as in the macro. vkick carries the charge drawn by each amplifier.
vref  vref_s 0 {vref_dc}
rref  vref_s vref 2k
cref  vref 0 30f
vkick vref vref_sa 0

* ===========================================================================
* Decisions, delay and kick
* ===========================================================================

* rbl below, above, then below vref in three 10 ns cycles
vrbl rbl_s 0 pwl(0 {vref_dc-split} 10n {vref_dc-split} 10.15n {vref_dc+split} 20n {vref_dc+split} 20.15n {vref_dc-split})
rrbl rbl_s rbl 2k
crbl rbl 0 30f
vsae sae_s 0 pulse(0 {vdd} 2n 150p 150p 4n 10n)
rsae sae_s sae 200

Xsa rbl vref_sa sae dout vdd vss hr_sa
cdout dout 0 20f

* ===========================================================================
* Offset
* ===========================================================================

* rbl ramps 80 mV through vref in 100 sense cycles of 4 ns
vramp ramp_s 0 pwl(0 {vref_dc-0.04} 10n {vref_dc-0.04} 410n {vref_dc+0.04})
rramp ramp_s ramp 2k
cramp ramp 0 30f
vclk clk_s 0 pulse(0 {vdd} 1n 150p 150p 1.85n 4n)
rclk clk_s clk 200

rref_off vref_s vref_off 2k
cref_off vref_off 0 30f
Xoff ramp vref_off clk dout_ramp vdd vss hr_sa
cramp_out dout_ramp 0 20f

.save v(vdd) v(vref_s) v(rbl) v(sae) v(dout) v(ramp_s) v(clk) v(dout_ramp) i(vkick)

.control
set num_threads=1
tran 0.2n 420n
let supply = v(vdd)[0]
let half = supply/2

* one decision per cycle, read before the next sae
meas tran d1 find v(dout) at=9.5n
meas tran d2 find v(dout) at=19.5n
meas tran d3 find v(dout) at=29.5n
let errors = (d1 lt half) + (d2 gt half) + (d3 lt half)
echo "sa_errors = $&errors"

* sae to dout, both edges
meas tran t_fall trig v(sae) val=$&half rise=2 targ v(dout) val=$&half fall=1 td=10n
meas tran t_rise trig v(sae) val=$&half rise=3 targ v(dout) val=$&half rise=1 td=20n
if (t_fall gt 0) and (t_rise gt 0)
  let delay_ns = 1e9*t_fall
  if t_rise gt t_fall
    let delay_ns = 1e9*t_rise
  end
  echo "sae_to_dout_ns = $&delay_ns"
end

* charge drawn from vref while the tail turns on
meas tran q_kick integ i(vkick) from=1.9n to=4n
let kick_fc = 1e15*q_kick
echo "kick_fc = $&kick_fc"

* The ramp amplifier must start at 1 (rbl below vref). The source side of the
* ramp is read because the input node itself carries the kick at the flip.
meas tran d_start find v(dout_ramp) at=12n
meas tran v_flip find v(ramp_s) when v(dout_ramp)=$&half fall=1
if d_start gt half
  let offset_mv = 1000*(v_flip - v(vref_s)[0])
  echo "offset_mv = $&offset_mv"
end
.endc

.end
