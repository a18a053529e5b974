hr_wdrv_tb.sp   write edges, park settling and precharge of hr_wdrv
* ---------------------------------------------------------------------------
* hr_wdrv_tb.sp   write edges, park settling and precharge of hr_wdrv
* ---------------------------------------------------------------------------

.option gmin=1e-12
.option num_threads=1

* ===========================================================================
* Supplies and controls
* ===========================================================================

vdd vdd 0 {vdd}
vss vss 0 0

* write 0 at 20 ns, write 1 at 40 ns, read of the 1 at 60 ns
vdin  din_s    0 pwl(0 0 35n 0 35.15n {vdd})
vwdr  wdrive_s 0 pwl(0 0 20n 0 20.15n {vdd} 26n {vdd} 26.15n 0 40n 0 40.15n {vdd} 46n {vdd} 46.15n 0)
vpark park_s   0 pwl(0 {vdd} 20n {vdd} 20.15n 0 26n 0 26.15n {vdd} 40n {vdd} 40.15n 0 46n 0 46.15n {vdd})
vpre  pre_s    0 pwl(0 0 60n 0 60.15n {vdd} 69n {vdd} 69.15n 0)
vwwl  wwl_s    0 pwl(0 0 20.4n 0 20.55n {vdd} 25n {vdd} 25.15n 0 40.4n 0 40.55n {vdd} 45n {vdd} 45.15n 0)
vrwl  rwl_s    0 pwl(0 0 60.4n 0 60.55n {vdd} 68n {vdd} 68.15n 0)
rdin  din_s    din    200
rwdr  wdrive_s wdrive 200
rpark park_s   park   200
rpre  pre_s    pre_n  200
rwwl  wwl_s    wwl0   200
rrwl  rwl_s    rwl0   200

* ===========================================================================
* Column
* ===========================================================================

Xdrv din wdrive park pre_n wbl rbl vdd vss hr_wdrv

* bitline load, 16 cells and wire
Xcell0  wwl0 rwl0 wbl rbl vss hr_cell
Xcell1  vss  vss  wbl rbl vss hr_cell
Xcell2  vss  vss  wbl rbl vss hr_cell
Xcell3  vss  vss  wbl rbl vss hr_cell
Xcell4  vss  vss  wbl rbl vss hr_cell
Xcell5  vss  vss  wbl rbl vss hr_cell
Xcell6  vss  vss  wbl rbl vss hr_cell
Xcell7  vss  vss  wbl rbl vss hr_cell
Xcell8  vss  vss  wbl rbl vss hr_cell
Xcell9  vss  vss  wbl rbl vss hr_cell
Xcell10 vss  vss  wbl rbl vss hr_cell
Xcell11 vss  vss  wbl rbl vss hr_cell
Xcell12 vss  vss  wbl rbl vss hr_cell
Xcell13 vss  vss  wbl rbl vss hr_cell
Xcell14 vss  vss  wbl rbl vss hr_cell
Xcell15 vss  vss  wbl rbl vss hr_cell
cwbl wbl vss 15f
crbl rbl vss 15f

* sense-amplifier input on rbl
Xsa rbl vref sae dout vdd vss hr_sa
vref vref 0 {0.67*vdd}
vsae sae  0 0
cdout dout 0 20f

.save v(vdd) v(wbl) v(rbl) v(wdrive) v(park) v(pre_n) i(vdd)
.control
tran 0.2n 80n
let supply = v(vdd)[0]
let half = supply/2
let window = 0.1*half
let v10 = 0.1*supply
let v50 = 0.5*supply
let v90 = 0.9*supply
let v98 = 0.98*supply

* write edges from the wdrive step
meas tran t_w0 trig v(wdrive) val=$&v50 rise=1 targ v(wbl) val=$&v10 fall=1
meas tran t_w1 trig v(wdrive) val=$&v50 rise=2 targ v(wbl) val=$&v90 rise=1
if t_w0 gt 0
  let write0_ns = t_w0*1e9
  echo "write0_ns = $&write0_ns"
end
if t_w1 gt 0
  let write1_ns = t_w1*1e9
  echo "write1_ns = $&write1_ns"
end

* Park settling is the last time wbl lies outside the window before the next
* access. A release that never enters the window gives no figure.
let outside = abs(v(wbl) - half) gt window
let late0 = outside * (time gt 26.1n) * (time lt 40n) * time
let late1 = outside * (time gt 46.1n) * (time lt 60n) * time
let last0 = vecmax(late0)
let last1 = vecmax(late1)
if last0 lt 39n
  let settle0_ns = (last0 - 26.075n)*1e9
  echo "settle_after0_ns = $&settle0_ns"
end
if last1 lt 59n
  let settle1_ns = (last1 - 46.075n)*1e9
  echo "settle_after1_ns = $&settle1_ns"
end

* park level and current in the idle part of the first cycle
meas tran vpark avg v(wbl) from=12n to=19n
meas tran ipark avg i(vdd) from=12n to=19n
let park_ratio = vpark/supply
let park_ua = -ipark*1e6
echo "park_ratio = $&park_ratio"
echo "park_ua = $&park_ua"

* precharge after the read of the 1
meas tran vlow min v(rbl) from=60n to=70n
meas tran t_pre trig v(pre_n) val=$&v50 fall=1 targ v(rbl) val=$&v98 rise=1
let rbl_low = vlow
echo "rbl_low = $&rbl_low"
if t_pre gt 0
  let precharge_ns = t_pre*1e9
  echo "precharge_ns = $&precharge_ns"
end
.endc

.end
