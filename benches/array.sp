huiretain drawn array bench
* ---------------------------------------------------------------------------
* array.sp   write and read of row 15 on the extracted array
* ---------------------------------------------------------------------------

.option gmin=1e-12 num_threads=1

Vdd vdd 0 {vdd}
Vss vss 0 0

.param edge=100p

* ===========================================================================
* Array
* ===========================================================================

Xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8
+ wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6
+ rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep vrep vss hr_array

* ===========================================================================
* Word-line drivers, output stages of hr_wldrv
* ===========================================================================

* row 15 is written from 2 ns to 5 ns and read from 8.2 ns to 14 ns
Vwsel wsel_n 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 5n 0 {5n+edge} {vdd})
Vrsel rsel_n 0 pwl(0 {vdd} 8.2n {vdd} {8.2n+edge} 0 14n 0 {14n+edge} {vdd})

XPW15 wwl15 wsel_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNW15 wwl15 wsel_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPR15 rwl15 rsel_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNR15 rwl15 rsel_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle rows, held low by their pull-down devices
XNW0  wwl0  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW1  wwl1  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW2  wwl2  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW3  wwl3  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW4  wwl4  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW5  wwl5  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW6  wwl6  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW7  wwl7  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW8  wwl8  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW9  wwl9  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW10 wwl10 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW11 wwl11 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW12 wwl12 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW13 wwl13 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNW14 wwl14 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNR0  rwl0  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1  rwl1  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR2  rwl2  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR3  rwl3  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR4  rwl4  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR5  rwl5  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR6  rwl6  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR7  rwl7  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR8  rwl8  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR9  rwl9  vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR10 rwl10 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR11 rwl11 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR12 rwl12 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR13 rwl13 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR14 rwl14 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ===========================================================================
* Write drivers, output pair of hr_wdrv
* ===========================================================================

* Odd columns are written with 1 and even ones with 0, so column 15 holds
* the far-corner 1 and column 14 its neighbouring 0. The drivers keep their
* data through the read.
Vone  one_n  0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
Vzero zero_n 0 pwl(0 0 1n 0 {1n+edge} {vdd})

XPB0  wbl0  zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB0  wbl0  zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1  wbl1  one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB1  wbl1  one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2  wbl2  zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2  wbl2  zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3  wbl3  one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB3  wbl3  one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4  wbl4  zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4  wbl4  zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB5  wbl5  one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB5  wbl5  one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB6  wbl6  zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB6  wbl6  zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB7  wbl7  one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB7  wbl7  one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB8  wbl8  zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB8  wbl8  zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB9  wbl9  one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB9  wbl9  one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB10 wbl10 zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB10 wbl10 zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB11 wbl11 one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB11 wbl11 one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB12 wbl12 zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB12 wbl12 zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB13 wbl13 one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB13 wbl13 one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB14 wbl14 zero_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB14 wbl14 zero_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB15 wbl15 one_n  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB15 wbl15 one_n  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Read path
* ===========================================================================

* precharge released from 8 ns to 14.5 ns
Vpre pre_n 0 pwl(0 0 8n 0 {8n+edge} {vdd} 14.5n {vdd} {14.5n+edge} 0)

XPP0  rbl0  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1  rbl1  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2  rbl2  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP3  rbl3  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP4  rbl4  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP5  rbl5  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP6  rbl6  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP7  rbl7  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP8  rbl8  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP9  rbl9  pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP10 rbl10 pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP11 rbl11 pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP12 rbl12 pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP13 rbl13 pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP14 rbl14 pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP15 rbl15 pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPR  rbl_rep pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense-amplifier input devices of the two columns that are judged
XSA14 vdd rbl14 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA15 vdd rbl15 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica detector input, as in hr_timing
XDP det rbl_rep vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN det rbl_rep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica storage level, as in hr_timing
XVD0 vdd vdd vrep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVD1 vdd vdd vrep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVD2 vdd vdd vrep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVD3 vdd vdd vrep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVR  vrep vss vss sky130_fd_pr__res_high_po w=0.35 l=100

.save v(vdd) v(rwl15) v(rbl15) v(rbl14) v(rbl_rep) v(det)

.control
set num_threads=1
* steps capped at 0.2 ns, as in the macro decks (hrsim/macro.py)
tran 1n 16n 0 0.2n

* A failed measure keeps its old value, so each one starts at a flag value.
let flag = 1e30
let half = 0.5 * v(vdd)[0]
let t_rwl = flag
let t_one = flag
let t_rep = flag
let t_det = flag
let v_zero = flag
let v_one = flag
meas tran t_rwl when v(rwl15)=half rise=1 from=8n to=10n
meas tran t_one when v(rbl15)=half fall=1 from=8n to=14n
meas tran t_rep when v(rbl_rep)=half fall=1 from=8n to=14n
meas tran t_det when v(det)=half rise=1 from=8n to=14n
let missed = (t_rwl eq flag) + (t_one eq flag) + (t_rep eq flag) + (t_det eq flag)
if missed eq 0
  meas tran v_zero find v(rbl14) at=t_det
  meas tran v_one find v(rbl15) at=t_det
end
let missed = missed + (v_zero eq flag) + (v_one eq flag)

if missed eq 0
  let fall_ns = (t_one - t_rwl) * 1e9
  let replica_ns = (t_rep - t_rwl) * 1e9
  let trip_ns = (t_det - t_rwl) * 1e9
  let errors = (v_one gt half) + (v_zero lt half)
  echo "fall_ns = $&fall_ns"
  echo "replica_ns = $&replica_ns"
  echo "trip_ns = $&trip_ns"
  echo "one_v = $&v_one"
  echo "zero_v = $&v_zero"
  echo "errors = $&errors"
else
  echo "array: $&missed measurements failed, so no figure"
end
.endc
.end
