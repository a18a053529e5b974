park.sp   loop gain of the write-bitline park
* ---------------------------------------------------------------------------
* park.sp   loop gain of the write-bitline park
* ---------------------------------------------------------------------------

.option gmin=1e-12
.option num_threads=1

* ===========================================================================
* Column in park
* ===========================================================================

vdd vdd 0 {vdd}
vss vss 0 0

vdin  din_s  0 0
vwdr  wdr_s  0 0
vpark park_s 0 {vdd}
vpre  pre_s  0 0
rdin  din_s  din    200
rwdr  wdr_s  wdrive 200
rpark park_s park   200
rpre  pre_s  pre_n  200

Xpark din wdrive park pre_n wbl rbl vdd vss hr_wdrv

* bitline load, 16 cells and wire
Xcell0  vss vss wbl rbl vss hr_cell
Xcell1  vss vss wbl rbl vss hr_cell
Xcell2  vss vss wbl rbl vss hr_cell
Xcell3  vss vss wbl rbl vss hr_cell
Xcell4  vss vss wbl rbl vss hr_cell
Xcell5  vss vss wbl rbl vss hr_cell
Xcell6  vss vss wbl rbl vss hr_cell
Xcell7  vss vss wbl rbl vss hr_cell
Xcell8  vss vss wbl rbl vss hr_cell
Xcell9  vss vss wbl rbl vss hr_cell
Xcell10 vss vss wbl rbl vss hr_cell
Xcell11 vss vss wbl rbl vss hr_cell
Xcell12 vss vss wbl rbl vss hr_cell
Xcell13 vss vss wbl rbl vss hr_cell
Xcell14 vss vss wbl rbl vss hr_cell
Xcell15 vss vss wbl rbl vss hr_cell
cwbl wbl vss 15f
crbl rbl vss 15f

* ===========================================================================
* Loop gain
* ===========================================================================

* The loop closes inside hr_wdrv, from the inverter input pin through the
* inverter to wbl and back through the transmission gate, so it cannot be cut
* from outside. A test current is injected at wbl and at xpark.pin in turn,
* the two-node impedance matrix is inverted, and the return ratio of its
* non-reciprocal part (the inverter) is taken. The transmission gate sits at
* zero drain-source bias, where it is reciprocal.
iw 0 wbl       dc 0 ac 1
ip 0 xpark.pin dc 0 ac 0

.control
set num_threads=1
op
let vwbl = v(wbl)
let vpin = v(xpark.pin)
let park_ratio = vwbl/v(vdd)
echo "park_ratio = $&park_ratio"

ac dec 40 1k 100g
alter ip acmag=1
alter iw acmag=0
ac dec 40 1k 100g

let zww = ac1.v(wbl)
let zpw = ac1.v(xpark.pin)
let zwp = ac2.v(wbl)
let zpp = ac2.v(xpark.pin)
let det = zww*zpp - zwp*zpw
let yww = zpp/det
let ypp = zww/det
let ywp = -zwp/det
let ypw = -zpw/det
let loop = -(ywp - ypw)*ypw/(yww*ypp - ypw*ypw)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

* Low-frequency gain must be real and positive (negative feedback) and above
* unity, or there is no crossover to measure.
let dc_db = loop_db[0]
let dc_deg = loop_deg[0]
echo "loop_dc_db = $&dc_db"
* A failed meas keeps the vector as it was, so each starts at a sentinel and
* the figure is printed only when both were found.
if (dc_db gt 0) and (abs(dc_deg) lt 10)
  let unity = 1e30
  meas ac unity when loop_db=0 fall=1
  let crossing = 1e30
  meas ac crossing find loop_deg at=unity
  if (unity lt 1e30) and (crossing lt 1e30)
    let phase_margin_deg = 180 + crossing
    let unity_gain_mhz = unity/1e6
    echo "unity_gain_mhz = $&unity_gain_mhz"
    echo "phase_margin_deg = $&phase_margin_deg"
  else
    echo "park: no unity-gain crossing found, so no figure"
  end
else
  echo "park: no loop gain above unity with negative feedback, so no figure"
end
.endc

.end
