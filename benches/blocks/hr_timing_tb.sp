* hr_timing block testbench
* ---------------------------------------------------------------------------
* hr_timing_tb.sp   read, write and idle cycles of hr_timing
* ---------------------------------------------------------------------------

.option gmin=1e-12
.option num_threads=1

* ===========================================================================
* Supplies and inputs
* ===========================================================================

vdd vdd 0 {vdd}
vss vss 0 0

* cycle 1 read, cycle 2 write, cycle 3 idle, rising edges at 10, 30 and 50 ns
vclk clk_s 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
vren ren_s 0 pwl(0 0 2n 0 2.15n {vdd} 25n {vdd} 25.15n 0)
vwen wen_s 0 pwl(0 0 25n 0 25.15n {vdd} 45n {vdd} 45.15n 0)
rclk clk_s clk 200
rren ren_s ren 200
rwen wen_s wen 200
vrow row0 0 {vdd}
vrowoff row_off 0 0
vd1 din_one 0 {vdd}
vd0 din_zero 0 0

Xtiming clk wen ren rbl_rep wpulse rpulse pre_n sae wdrive park vrep vdd vss hr_timing

* ===========================================================================
* Loads
* ===========================================================================

* control wires across 17 columns
Cwpulse wpulse vss 25f
Crpulse rpulse vss 25f
Cpre_n pre_n vss 25f
Csae sae vss 25f
Cwdrive wdrive vss 25f
Cpark park vss 25f

* word-line drivers, row 0 selected
Xwl0 row0 wpulse rpulse wwl0 rwl0 vdd vss hr_wldrv
Xwl1 row_off wpulse rpulse wwl1 rwl1 vdd vss hr_wldrv
Xwl2 row_off wpulse rpulse wwl2 rwl2 vdd vss hr_wldrv
Xwl3 row_off wpulse rpulse wwl3 rwl3 vdd vss hr_wldrv
Xwl4 row_off wpulse rpulse wwl4 rwl4 vdd vss hr_wldrv
Xwl5 row_off wpulse rpulse wwl5 rwl5 vdd vss hr_wldrv
Xwl6 row_off wpulse rpulse wwl6 rwl6 vdd vss hr_wldrv
Xwl7 row_off wpulse rpulse wwl7 rwl7 vdd vss hr_wldrv
Xwl8 row_off wpulse rpulse wwl8 rwl8 vdd vss hr_wldrv
Xwl9 row_off wpulse rpulse wwl9 rwl9 vdd vss hr_wldrv
Xwl10 row_off wpulse rpulse wwl10 rwl10 vdd vss hr_wldrv
Xwl11 row_off wpulse rpulse wwl11 rwl11 vdd vss hr_wldrv
Xwl12 row_off wpulse rpulse wwl12 rwl12 vdd vss hr_wldrv
Xwl13 row_off wpulse rpulse wwl13 rwl13 vdd vss hr_wldrv
Xwl14 row_off wpulse rpulse wwl14 rwl14 vdd vss hr_wldrv
Xwl15 row_off wpulse rpulse wwl15 rwl15 vdd vss hr_wldrv

* write drivers and data precharge, alternate data
Xwd0 din_one wdrive park pre_n wbl0 rbl0 vdd vss hr_wdrv
Xwd1 din_zero wdrive park pre_n wbl1 rbl1 vdd vss hr_wdrv
Xwd2 din_one wdrive park pre_n wbl2 rbl2 vdd vss hr_wdrv
Xwd3 din_zero wdrive park pre_n wbl3 rbl3 vdd vss hr_wdrv
Xwd4 din_one wdrive park pre_n wbl4 rbl4 vdd vss hr_wdrv
Xwd5 din_zero wdrive park pre_n wbl5 rbl5 vdd vss hr_wdrv
Xwd6 din_one wdrive park pre_n wbl6 rbl6 vdd vss hr_wdrv
Xwd7 din_zero wdrive park pre_n wbl7 rbl7 vdd vss hr_wdrv
Xwd8 din_one wdrive park pre_n wbl8 rbl8 vdd vss hr_wdrv
Xwd9 din_zero wdrive park pre_n wbl9 rbl9 vdd vss hr_wdrv
Xwd10 din_one wdrive park pre_n wbl10 rbl10 vdd vss hr_wdrv
Xwd11 din_zero wdrive park pre_n wbl11 rbl11 vdd vss hr_wdrv
Xwd12 din_one wdrive park pre_n wbl12 rbl12 vdd vss hr_wdrv
Xwd13 din_zero wdrive park pre_n wbl13 rbl13 vdd vss hr_wdrv
Xwd14 din_one wdrive park pre_n wbl14 rbl14 vdd vss hr_wdrv
Xwd15 din_zero wdrive park pre_n wbl15 rbl15 vdd vss hr_wdrv

* array with replica column
Xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8
+ wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5
+ rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep vrep vss
+ hr_array

* sense amplifiers, the replica one held in sample as in hr_core
* vref comes from a tap of the string through its switch and plate.
vvref vref_s 0 {0.6*vdd}
rvref vref_s vref 10k
XCref vref vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
Xsa0 rbl0 vref sae dout0 vdd vss hr_sa
Cdout0 dout0 vss 20f
Xsa1 rbl1 vref sae dout1 vdd vss hr_sa
Cdout1 dout1 vss 20f
Xsa2 rbl2 vref sae dout2 vdd vss hr_sa
Cdout2 dout2 vss 20f
Xsa3 rbl3 vref sae dout3 vdd vss hr_sa
Cdout3 dout3 vss 20f
Xsa4 rbl4 vref sae dout4 vdd vss hr_sa
Cdout4 dout4 vss 20f
Xsa5 rbl5 vref sae dout5 vdd vss hr_sa
Cdout5 dout5 vss 20f
Xsa6 rbl6 vref sae dout6 vdd vss hr_sa
Cdout6 dout6 vss 20f
Xsa7 rbl7 vref sae dout7 vdd vss hr_sa
Cdout7 dout7 vss 20f
Xsa8 rbl8 vref sae dout8 vdd vss hr_sa
Cdout8 dout8 vss 20f
Xsa9 rbl9 vref sae dout9 vdd vss hr_sa
Cdout9 dout9 vss 20f
Xsa10 rbl10 vref sae dout10 vdd vss hr_sa
Cdout10 dout10 vss 20f
Xsa11 rbl11 vref sae dout11 vdd vss hr_sa
Cdout11 dout11 vss 20f
Xsa12 rbl12 vref sae dout12 vdd vss hr_sa
Cdout12 dout12 vss 20f
Xsa13 rbl13 vref sae dout13 vdd vss hr_sa
Cdout13 dout13 vss 20f
Xsa14 rbl14 vref sae dout14 vdd vss hr_sa
Cdout14 dout14 vss 20f
Xsa15 rbl15 vref sae dout15 vdd vss hr_sa
Cdout15 dout15 vss 20f
Xsa_rep rbl_rep vref vss dout_rep vdd vss hr_sa

.save v(clk) v(vdd) v(rpulse) v(wpulse) v(pre_n) v(sae) v(wdrive) v(park)
+ v(rbl_rep) v(vrep) v(rwl0) v(wwl0) v(rbl0) v(rbl1) v(wbl0) v(wbl1)
+ v(xtiming.det)

.control
set num_threads=1
tran 0.1n 72n

meas tran vd avg v(vdd) from=1n to=9n
let half = vd/2
let tenth = vd/10
let ninety = 0.9*vd

* ===========================================================================
* Read cycle
* ===========================================================================

meas tran clk_rpulse_ns trig v(clk) val=$&half rise=1 targ v(rpulse) val=$&half rise=1
meas tran clk_rwl_ns trig v(clk) val=$&half rise=1 targ v(rwl0) val=$&ninety rise=1
meas tran rpulse_rwl_ns trig v(rpulse) val=$&half rise=1 targ v(rwl0) val=$&ninety rise=1
meas tran clk_prerel_ns trig v(clk) val=$&half rise=1 targ v(pre_n) val=$&half rise=1
meas tran clk_sae_ns trig v(clk) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran rep_at_sae find v(rbl_rep) at=t_sae
let rep_drop_mv = 1000*(vd - rep_at_sae)
meas tran sae_rwl_off_ns trig v(sae) val=$&half rise=1 targ v(rwl0) val=$&tenth fall=1
meas tran sae_pre_ns trig v(sae) val=$&half rise=1 targ v(pre_n) val=$&half fall=1
meas tran t_rwl_off when v(rwl0)=$&tenth fall=1
let rwl_margin_ns = 20n - t_rwl_off
meas tran t_sae_off when v(sae)=$&half fall=1
meas tran t_pre_on when v(pre_n)=$&half fall=1
let sae_after_pre_ns = t_sae_off - t_pre_on
meas tran rbl0_at_sae find v(rbl0) at=t_sae
meas tran rbl1_at_sae find v(rbl1) at=t_sae
meas tran vrep_v avg v(vrep) from=1n to=9n

* replica swing at the detector, and the detector at rest
meas tran t_det when v(xtiming.det)=$&half rise=1
meas tran rep_at_det find v(rbl_rep) at=t_det
let rep_trip_mv = 1000*(vd - rep_at_det)
meas tran det_rest avg v(xtiming.det) from=1n to=9n
let det_rest_mv = 1000*det_rest

* ===========================================================================
* Write cycle
* ===========================================================================

meas tran clk_wwl_ns trig v(clk) val=$&half rise=2 targ v(wwl0) val=$&ninety rise=1
meas tran wpulse_wwl_ns trig v(wpulse) val=$&half rise=1 targ v(wwl0) val=$&ninety rise=1
meas tran wpulse_ns trig v(wpulse) val=$&half rise=1 targ v(wpulse) val=$&half fall=1
meas tran t_wwl_off when v(wwl0)=$&tenth fall=1
let wwl_margin_ns = 40n - t_wwl_off
meas tran t_park when v(park)=$&half rise=1
meas tran t_drive_off when v(wdrive)=$&half fall=1
let park_after_wwl_ns = t_park - t_wwl_off
let drive_after_wwl_ns = t_drive_off - t_wwl_off
meas tran clk_wdrive_ns trig v(clk) val=$&half rise=2 targ v(wdrive) val=$&half rise=1

* ===========================================================================
* Idle cycle
* ===========================================================================

let idle = (time gt 49n) * (time lt 71n)
let idle_mv = 0
let move = 1000*vecmax(abs(v(rpulse)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(v(wpulse)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(v(sae)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(v(wdrive)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(v(pre_n)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(v(rwl0)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(v(wwl0)) * idle)
if move > idle_mv
  let idle_mv = move
end
let move = 1000*vecmax(abs(vd - v(park)) * idle)
if move > idle_mv
  let idle_mv = move
end

let clk_rpulse = 1e9*clk_rpulse_ns
let clk_rwl = 1e9*clk_rwl_ns
let rpulse_rwl = 1e9*rpulse_rwl_ns
let wpulse_wwl = 1e9*wpulse_wwl_ns
let clk_prerel = 1e9*clk_prerel_ns
let clk_sae = 1e9*clk_sae_ns
let sae_rwl_off = 1e9*sae_rwl_off_ns
let sae_pre = 1e9*sae_pre_ns
let rwl_margin = 1e9*rwl_margin_ns
let sae_after_pre = 1e9*sae_after_pre_ns
let clk_wwl = 1e9*clk_wwl_ns
let wpulse_width = 1e9*wpulse_ns
let wwl_margin = 1e9*wwl_margin_ns
let park_after_wwl = 1e9*park_after_wwl_ns
let drive_after_wwl = 1e9*drive_after_wwl_ns
let clk_wdrive = 1e9*clk_wdrive_ns
echo "clk_rpulse = $&clk_rpulse"
echo "clk_rwl = $&clk_rwl"
echo "rpulse_rwl = $&rpulse_rwl"
echo "clk_prerel = $&clk_prerel"
echo "clk_sae = $&clk_sae"
echo "rep_drop_mv = $&rep_drop_mv"
echo "sae_rwl_off = $&sae_rwl_off"
echo "sae_pre = $&sae_pre"
echo "sae_after_pre = $&sae_after_pre"
echo "rwl_margin = $&rwl_margin"
echo "rbl0_at_sae = $&rbl0_at_sae"
echo "rbl1_at_sae = $&rbl1_at_sae"
echo "vrep_v = $&vrep_v"
echo "rep_trip_mv = $&rep_trip_mv"
echo "det_rest_mv = $&det_rest_mv"
echo "clk_wwl = $&clk_wwl"
echo "wpulse_wwl = $&wpulse_wwl"
echo "clk_wdrive = $&clk_wdrive"
echo "wpulse_width = $&wpulse_width"
echo "wwl_margin = $&wwl_margin"
echo "park_after_wwl = $&park_after_wwl"
echo "drive_after_wwl = $&drive_after_wwl"
echo "idle_mv = $&idle_mv"
.endc
.end
