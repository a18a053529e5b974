* hr_ref block testbench
* ---------------------------------------------------------------------------
* hr_ref_tb.sp   taps, settling and kick of hr_ref
* ---------------------------------------------------------------------------

.option gmin=1e-12
.option num_threads=1

* ===========================================================================
* Supplies and code inputs
* ===========================================================================

vdd vdd 0 {vdd}
vss vss 0 0

* Every bit is a DC level, stepped by the code sweep, in series with a
* PWL part that is zero at time 0 and moves only bit 4 in the transient.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vs4 d4 c4 pwl(0 0 200n 0 200.15n {vdd} 400n {vdd} 400.15n 0)
rb0 c0 tap0 1k
rb1 c1 tap1 1k
rb2 c2 tap2 1k
rb3 c3 tap3 1k
rb4 d4 tap4 1k

Xref tap0 tap1 tap2 tap3 tap4 vref vdd vss hr_ref

* ===========================================================================
* Sense-amplifier kick load
* ===========================================================================

* Sixteen 1 um2 input devices with drain and source tied, pulled from vdd
* to vss by a kit inverter when sae rises, draw their channel charge from vref.
vsae sae_s 0 pulse(0 {vdd} 650n 150p 150p 5n 1u)
rsae sae_s sae 200
XPK kick sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNK kick sae vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vkick vref gate 0
XL0  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9  kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL10 kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL11 kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL12 kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL13 kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL14 kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL15 kick gate kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vref) v(vdd) i(vkick) v(xref.s14) v(xref.s15)

.control
set num_threads=1

* ===========================================================================
* Tap accuracy, every code
* ===========================================================================

op
let vd = v(vdd)
set supply = "$&vd"
set worst = 0
set fails = 0
set code = 0
repeat 32
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16)
  let l0 = b0*$supply
  let l1 = b1*$supply
  let l2 = b2*$supply
  let l3 = b3*$supply
  let l4 = b4*$supply
  alter vc0 dc = $&l0
  alter vc1 dc = $&l1
  alter vc2 dc = $&l2
  alter vc3 dc = $&l3
  alter vc4 dc = $&l4
  op
  let tap = $code + 14
  if $code > 17
    let tap = 31
  end
  let err = 1000*(v(vref) - tap/36*v(vdd))
  let seen = 36*v(vref)/v(vdd)
  if $code < 18
    echo "err_tap$&tap = $&err"
    if abs(err) > abs($worst)
      set worst = "$&err"
    end
  else
    echo "seen_code$code = $&seen"
  end
  if abs(err) > 2
    let f = $fails + 1
    set fails = "$&f"
  end
  let c = $code + 1
  set code = "$&c"
end
echo "err_worst_mv = $worst"
echo "tap_failures = $fails"

* ===========================================================================
* Settling and kick, codes 1 and 17
* ===========================================================================

alter vc0 dc = $supply
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
tran 0.5n 700n

meas tran vlow avg v(vref) from=190n to=200n
meas tran vhigh avg v(vref) from=390n to=400n
meas tran vlow2 avg v(vref) from=640n to=650n
let dev_up = abs(v(vref) - vhigh) gt 0.002
let dev_down = abs(v(vref) - vlow2) gt 0.002
let in_up = (time gt 200n) * (time lt 400n)
let in_down = (time gt 400n) * (time lt 650n)
let last_up = vecmax(time * dev_up * in_up)
let last_down = vecmax(time * dev_down * in_down)
let settle_up_ns = 1e9*(last_up - 200n)
let settle_down_ns = 1e9*(last_down - 400n)
let step_mv = 1000*(vhigh - vlow)
echo "step_mv = $&step_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"

meas tran vmin min v(vref) from=650n to=670n
meas tran v20 find v(vref) at=670n
meas tran charge integ i(vkick) from=649n to=655n
let kick_fc = 1e15*abs(charge)
let sag_mv = 1000*(vlow2 - vmin)
let left_mv = 1000*(vlow2 - v20)
let sag80_mv = sag_mv*80/kick_fc
echo "kick_fc = $&kick_fc"
echo "kick_sag_mv = $&sag_mv"
echo "kick_sag_80fc_mv = $&sag80_mv"
echo "kick_left_20ns_mv = $&left_mv"

meas tran upper find v(xref.s15) at=640n
meas tran lower find v(xref.s14) at=640n
let guard_mv = 1000*(upper - lower)
echo "guard_mv = $&guard_mv"
.endc
.end
