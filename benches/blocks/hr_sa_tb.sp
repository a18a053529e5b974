hr_sa block testbench
* ---------------------------------------------------------------------------
* hr_sa_tb.sp   decisions, offset and delay of hr_sa over the taps
* ---------------------------------------------------------------------------

.option gmin=1e-12
.option num_threads=1

* base is set to the DC level of vref once the code is applied
.param code = 9
.param base = {vdd / 2}

* ===========================================================================
* Supplies and reference
* ===========================================================================

vdd    vdd 0      {vdd}
vss    vss 0      0
vmeter vdd vdd_sa 0

* tap[4:0] as DC levels, set for each run by alterparam
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * floor(code / 16)}
rt0 t0 tap0 1k
rt1 t1 tap1 1k
rt2 t2 tap2 1k
rt3 t3 tap3 1k
rt4 t4 tap4 1k

Xref tap0 tap1 tap2 tap3 tap4 vref vdd vss hr_ref

* ===========================================================================
* Timing
* ===========================================================================

* Three 20 ns cycles. The read word line of row 0 falls about three gates
* after sae, as hr_timing makes it. rbl is held at its level through a
* switch that opens 0.5 ns before sae and closes after it, so rbl floats
* while it is sensed.
vseen  seen_s 0 pulse(0 {vdd} 6n 0.1n 0.1n 5n 20n)
vrp    rp_s   0 pulse(0 {vdd} 1n 0.1n 0.1n 5.2n 20n)
vlev   lev_s  0 pulse({vdd} 0 5.5n 0.1n 0.1n 6n 20n)
rseen  seen_s seen 1k
rrp    rp_s   rp   1k
rlev   lev_s  lev_i 1k

* copies of the gates of hr_timing, inv10 being its sae output stage
.subckt hr_sa_tb_inv2 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hr_sa_tb_inv2

.subckt hr_sa_tb_inv10 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends hr_sa_tb_inv10

* sae with 100 um of wire
XSE1 seen  sae_n vdd vss hr_sa_tb_inv2
XSE2 sae_n sae   vdd vss hr_sa_tb_inv10
csae  sae   vss 25f

* read word line of row 0
XWL vdd vss rp wwl0 rwl0 vdd vss hr_wldrv
cwwl wwl0 vss 21.25f
crwl rwl0 vss 21.25f

* level switch drive
XLV1 lev_i lev_n vdd vss hr_sa_tb_inv2
XLV2 lev_n lev   vdd vss hr_sa_tb_inv2

* ===========================================================================
* Columns
* ===========================================================================

* One column: sixteen cells holding 0 with the cell of row 0 read, the wire
* estimate, the precharge PMOS of hr_wdrv (held off), and a switch from the
* level source.
.subckt hr_sa_tb_column rbl dout level lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss
Xc0  wwl0 rwl0 vss rbl vss hr_cell
Xc1  vss  vss  vss rbl vss hr_cell
Xc2  vss  vss  vss rbl vss hr_cell
Xc3  vss  vss  vss rbl vss hr_cell
Xc4  vss  vss  vss rbl vss hr_cell
Xc5  vss  vss  vss rbl vss hr_cell
Xc6  vss  vss  vss rbl vss hr_cell
Xc7  vss  vss  vss rbl vss hr_cell
Xc8  vss  vss  vss rbl vss hr_cell
Xc9  vss  vss  vss rbl vss hr_cell
Xc10 vss  vss  vss rbl vss hr_cell
Xc11 vss  vss  vss rbl vss hr_cell
Xc12 vss  vss  vss rbl vss hr_cell
Xc13 vss  vss  vss rbl vss hr_cell
Xc14 vss  vss  vss rbl vss hr_cell
Xc15 vss  vss  vss rbl vss hr_cell
cwire rbl vss 20f
XPRE rbl vdd   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN  rbl lev   level vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP  rbl lev_n level vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa  rbl vref sae dout vdd_sa vss hr_sa
cdout dout vss 20f
.ends hr_sa_tb_column

* Column c sits at base + d(c) in cycles 0 and 2, with d from -75 to +75 mV
* in 15 steps, and at base + d(15 - c) + step / 2 in cycle 1, so that the
* two patterns interleave. Cycles 3 and 4 read solid words, every rbl at
* vdd and then at 0 V, the largest input at the highest and the lowest
* common mode. The levels move while the switches are closed.
.param step = {0.15 / 15}
vl0  l0  0 pwl(0 {base - 0.075 +  0 * step} 19n {base - 0.075 +  0 * step} 19.1n {base - 0.075 + 15.5 * step} 39n {base - 0.075 + 15.5 * step} 39.1n {base - 0.075 +  0 * step} 59n {base - 0.075 +  0 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl1  l1  0 pwl(0 {base - 0.075 +  1 * step} 19n {base - 0.075 +  1 * step} 19.1n {base - 0.075 + 14.5 * step} 39n {base - 0.075 + 14.5 * step} 39.1n {base - 0.075 +  1 * step} 59n {base - 0.075 +  1 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl2  l2  0 pwl(0 {base - 0.075 +  2 * step} 19n {base - 0.075 +  2 * step} 19.1n {base - 0.075 + 13.5 * step} 39n {base - 0.075 + 13.5 * step} 39.1n {base - 0.075 +  2 * step} 59n {base - 0.075 +  2 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl3  l3  0 pwl(0 {base - 0.075 +  3 * step} 19n {base - 0.075 +  3 * step} 19.1n {base - 0.075 + 12.5 * step} 39n {base - 0.075 + 12.5 * step} 39.1n {base - 0.075 +  3 * step} 59n {base - 0.075 +  3 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl4  l4  0 pwl(0 {base - 0.075 +  4 * step} 19n {base - 0.075 +  4 * step} 19.1n {base - 0.075 + 11.5 * step} 39n {base - 0.075 + 11.5 * step} 39.1n {base - 0.075 +  4 * step} 59n {base - 0.075 +  4 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl5  l5  0 pwl(0 {base - 0.075 +  5 * step} 19n {base - 0.075 +  5 * step} 19.1n {base - 0.075 + 10.5 * step} 39n {base - 0.075 + 10.5 * step} 39.1n {base - 0.075 +  5 * step} 59n {base - 0.075 +  5 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl6  l6  0 pwl(0 {base - 0.075 +  6 * step} 19n {base - 0.075 +  6 * step} 19.1n {base - 0.075 +  9.5 * step} 39n {base - 0.075 +  9.5 * step} 39.1n {base - 0.075 +  6 * step} 59n {base - 0.075 +  6 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl7  l7  0 pwl(0 {base - 0.075 +  7 * step} 19n {base - 0.075 +  7 * step} 19.1n {base - 0.075 +  8.5 * step} 39n {base - 0.075 +  8.5 * step} 39.1n {base - 0.075 +  7 * step} 59n {base - 0.075 +  7 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl8  l8  0 pwl(0 {base - 0.075 +  8 * step} 19n {base - 0.075 +  8 * step} 19.1n {base - 0.075 +  7.5 * step} 39n {base - 0.075 +  7.5 * step} 39.1n {base - 0.075 +  8 * step} 59n {base - 0.075 +  8 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl9  l9  0 pwl(0 {base - 0.075 +  9 * step} 19n {base - 0.075 +  9 * step} 19.1n {base - 0.075 +  6.5 * step} 39n {base - 0.075 +  6.5 * step} 39.1n {base - 0.075 +  9 * step} 59n {base - 0.075 +  9 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl10 l10 0 pwl(0 {base - 0.075 + 10 * step} 19n {base - 0.075 + 10 * step} 19.1n {base - 0.075 +  5.5 * step} 39n {base - 0.075 +  5.5 * step} 39.1n {base - 0.075 + 10 * step} 59n {base - 0.075 + 10 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl11 l11 0 pwl(0 {base - 0.075 + 11 * step} 19n {base - 0.075 + 11 * step} 19.1n {base - 0.075 +  4.5 * step} 39n {base - 0.075 +  4.5 * step} 39.1n {base - 0.075 + 11 * step} 59n {base - 0.075 + 11 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl12 l12 0 pwl(0 {base - 0.075 + 12 * step} 19n {base - 0.075 + 12 * step} 19.1n {base - 0.075 +  3.5 * step} 39n {base - 0.075 +  3.5 * step} 39.1n {base - 0.075 + 12 * step} 59n {base - 0.075 + 12 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl13 l13 0 pwl(0 {base - 0.075 + 13 * step} 19n {base - 0.075 + 13 * step} 19.1n {base - 0.075 +  2.5 * step} 39n {base - 0.075 +  2.5 * step} 39.1n {base - 0.075 + 13 * step} 59n {base - 0.075 + 13 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl14 l14 0 pwl(0 {base - 0.075 + 14 * step} 19n {base - 0.075 + 14 * step} 19.1n {base - 0.075 +  1.5 * step} 39n {base - 0.075 +  1.5 * step} 39.1n {base - 0.075 + 14 * step} 59n {base - 0.075 + 14 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)
vl15 l15 0 pwl(0 {base - 0.075 + 15 * step} 19n {base - 0.075 + 15 * step} 19.1n {base - 0.075 +  0.5 * step} 39n {base - 0.075 +  0.5 * step} 39.1n {base - 0.075 + 15 * step} 59n {base - 0.075 + 15 * step} 59.1n {vdd} 79n {vdd} 79.1n 0)

Xcol0  rbl0  dout0  l0  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol1  rbl1  dout1  l1  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol2  rbl2  dout2  l2  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol3  rbl3  dout3  l3  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol4  rbl4  dout4  l4  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol5  rbl5  dout5  l5  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol6  rbl6  dout6  l6  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol7  rbl7  dout7  l7  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol8  rbl8  dout8  l8  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol9  rbl9  dout9  l9  lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol10 rbl10 dout10 l10 lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol11 rbl11 dout11 l11 lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol12 rbl12 dout12 l12 lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol13 rbl13 dout13 l13 lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol14 rbl14 dout14 l14 lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column
Xcol15 rbl15 dout15 l15 lev lev_n wwl0 rwl0 sae vref vdd vdd_sa vss hr_sa_tb_column

.save v(vdd) v(vref) v(sae) i(vmeter)
.save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
.save v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set num_threads=1
set names = ( low mid high )
set codes = ( 0 9 17 )

* A failed meas keeps its old value, so every measured vector starts at a
* sentinel and the figures of a tap are printed only when none was missed.
let run = 1
repeat 3
  set index = "$&run"
  set name = $names[$index]
  alterparam code = $codes[$index]
  reset
  op
  let level = v(vref)
  let tap = floor(36 * v(vref) / v(vdd) + 0.5)
  set tap = "$&tap"
  alterparam base = $&level
  reset
  tran 0.1n 100n
  let missed = 0
  let half = 1e30
  let half = 0.5 * v(vdd)[0]
  let missed = missed + (half ge 1e30)

* ---------------------------------------------------------------------------
* Inputs at the sense instant and decisions
* ---------------------------------------------------------------------------

* rbl minus vref of every column when sae crosses half supply, and dout
* just before the next cycle
  let sense = vector(5)
  let input = vector(80)
  let decision = vector(80)
  let cycle = 0
  repeat 5
    let from = 20e-9 * cycle
    let to = from + 20e-9
    let sample = from + 19.5e-9
    let when = 1e30
    meas tran when when v(sae)=half rise=1 from=$&from to=$&to
    let missed = missed + (when ge 1e30)
    let sense[cycle] = when
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let rbl = 1e30
      let ref = 1e30
      let out = 1e30
      meas tran rbl find v(rbl$column) at=$&when
      meas tran ref find v(vref) at=$&when
      meas tran out find v(dout$column) at=$&sample
      let missed = missed + (rbl ge 1e30) + (ref ge 1e30) + (out ge 1e30)
      let input[16 * cycle + $column] = rbl - ref
      let decision[16 * cycle + $column] = out gt half
    end
    let cycle = cycle + 1
  end

* ---------------------------------------------------------------------------
* Errors with 25 mV or more of input
* ---------------------------------------------------------------------------

* dout is 1 when rbl is below vref. Both signs must be tried in each of the
* first three cycles, and every column of a solid word counts.
  let errors = 0
  let cycle = 0
  repeat 5
    let above = 0
    let below = 0
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let k = 16 * cycle + $column
      if abs(input[k]) ge 0.025
        let errors = errors + (decision[k] ne (input[k] lt 0))
        let above = above + (input[k] gt 0)
        let below = below + (input[k] lt 0)
      end
    end
    if cycle lt 3
      let missed = missed + (above eq 0) + (below eq 0)
    else
      let missed = missed + (above + below lt 16)
    end
    let cycle = cycle + 1
  end

* ---------------------------------------------------------------------------
* Offset, cycles 1 and 2 together
* ---------------------------------------------------------------------------

* The flip lies between the highest input read as 1 and the lowest read as
* 0, and both must be seen.
  let high_one = -1
  let low_zero = 1
  let k = 16
  repeat 32
    if decision[k]
      let high_one = max(high_one, input[k])
    else
      let low_zero = min(low_zero, input[k])
    end
    let k = k + 1
  end
  let no_offset = (high_one eq -1) + (low_zero eq 1)
  let offset = 0.5 * (high_one + low_zero)

* ---------------------------------------------------------------------------
* Delay, sae to dout at half supply, 25 mV or more of input
* ---------------------------------------------------------------------------

* cycles 1 and 2, every column whose decision changed
  let delay = 0
  let edges = 0
  let cycle = 1
  repeat 2
    let from = sense[cycle]
    let to = 20e-9 * cycle + 19.5e-9
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let k = 16 * cycle + $column
      if (abs(input[k]) ge 0.025) and (decision[k] ne decision[k - 16])
        let edge = 1e30
        meas tran edge when v(dout$column)=half cross=1 from=$&from to=$&to
        let missed = missed + (edge ge 1e30)
        let edges = edges + 1
        let delay = max(delay, edge - from)
      end
    end
    let cycle = cycle + 1
  end

* ---------------------------------------------------------------------------
* Amplifier power, 16 amplifiers reading every other cycle
* ---------------------------------------------------------------------------

  let current = 1e30
  meas tran current avg i(vmeter) from=20e-9 to=60e-9
  let missed = missed + (current ge 1e30)

* Every figure needs the decisions; the offset needs a flip and the delay
* at least one changed decision.
  if missed eq 0
    echo "tap_{$name} = $tap"
    echo "errors_{$name} = $&errors"
    let power_uw = 0.5e6 * current * v(vdd)[0]
    echo "power_{$name}_uw = $&power_uw"
    if no_offset eq 0
      let offset_mv = 1000 * offset
      echo "offset_{$name}_mv = $&offset_mv"
    else
      echo "tap $tap: no flip between the inputs, so no offset"
    end
    if edges gt 0
      let delay_ns = 1e9 * delay
      echo "delay_{$name}_ns = $&delay_ns"
    else
      echo "tap $tap: no decision changed, so no delay"
    end
  else
    echo "tap $tap: $&missed measurements failed, so no figure"
  end
  let run = run + 1
end
.endc

.end
