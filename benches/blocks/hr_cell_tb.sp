* hr_cell testbench: write, hold and read on two loaded columns
* ---------------------------------------------------------------------------
* hr_cell_tb.sp   write, parked hold and read of one cell
* ---------------------------------------------------------------------------

.option gmin=1e-12
.param edge=150p
.param park={vdd/2}

Vdd vdd 0 {vdd}

* word lines of the cell row
Vwwl wwl_src 0 pwl(0 0 1n 0 {1n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Rwwl wwl_src wwl 500
Cwwl wwl 0 21.25f
Vrwl rwl_src 0 pwl(0 0 10n 0 {10n+edge} {vdd} 13n {vdd} {13n+edge} 0
+ 100u 0 {100u+edge} {vdd} 100.003u {vdd} {100.003u+edge} 0)
Rrwl rwl_src rwl 500
Crwl rwl 0 21.25f

* idle rows held low by their drivers
Ridle idle 0 500

* write drivers, parked after the write
Vwbl1 wbl1_src 0 pwl(0 {park} 0.5n {park} {0.5n+edge} {vdd} 5n {vdd} {5n+edge} {park})
Rwbl1 wbl1_src wbl1 1k
Cwbl1 wbl1 0 20f
Vwbl0 wbl0_src 0 pwl(0 {park} 0.5n {park} {0.5n+edge} 0 5n 0 {5n+edge} {park})
Rwbl0 wbl0_src wbl0 1k
Cwbl0 wbl0 0 20f

* read bit lines held at the precharge level
Vrbl1 rbl1_src 0 {vdd}
Rrbl1 rbl1_src rbl1 100
Crbl1 rbl1 0 20f
Vrbl0 rbl0_src 0 {vdd}
Rrbl0 rbl0_src rbl0 100
Crbl0 rbl0 0 20f

* column written with 1
X1_0  wwl  rwl  wbl1 rbl1 0 hr_cell
X1_1  idle idle wbl1 rbl1 0 hr_cell
X1_2  idle idle wbl1 rbl1 0 hr_cell
X1_3  idle idle wbl1 rbl1 0 hr_cell
X1_4  idle idle wbl1 rbl1 0 hr_cell
X1_5  idle idle wbl1 rbl1 0 hr_cell
X1_6  idle idle wbl1 rbl1 0 hr_cell
X1_7  idle idle wbl1 rbl1 0 hr_cell
X1_8  idle idle wbl1 rbl1 0 hr_cell
X1_9  idle idle wbl1 rbl1 0 hr_cell
X1_10 idle idle wbl1 rbl1 0 hr_cell
X1_11 idle idle wbl1 rbl1 0 hr_cell
X1_12 idle idle wbl1 rbl1 0 hr_cell
X1_13 idle idle wbl1 rbl1 0 hr_cell
X1_14 idle idle wbl1 rbl1 0 hr_cell
X1_15 idle idle wbl1 rbl1 0 hr_cell

* column written with 0
X0_0  wwl  rwl  wbl0 rbl0 0 hr_cell
X0_1  idle idle wbl0 rbl0 0 hr_cell
X0_2  idle idle wbl0 rbl0 0 hr_cell
X0_3  idle idle wbl0 rbl0 0 hr_cell
X0_4  idle idle wbl0 rbl0 0 hr_cell
X0_5  idle idle wbl0 rbl0 0 hr_cell
X0_6  idle idle wbl0 rbl0 0 hr_cell
X0_7  idle idle wbl0 rbl0 0 hr_cell
X0_8  idle idle wbl0 rbl0 0 hr_cell
X0_9  idle idle wbl0 rbl0 0 hr_cell
X0_10 idle idle wbl0 rbl0 0 hr_cell
X0_11 idle idle wbl0 rbl0 0 hr_cell
X0_12 idle idle wbl0 rbl0 0 hr_cell
X0_13 idle idle wbl0 rbl0 0 hr_cell
X0_14 idle idle wbl0 rbl0 0 hr_cell
X0_15 idle idle wbl0 rbl0 0 hr_cell

* A tight truncation tolerance keeps the written level within a few mV of a
* 10 ps fixed-step run and damps the trapezoidal ringing on the bit-line current.
.option trtol=1

.control
set num_threads=1
save v(x1_0.sn) v(x0_0.sn) i(vrbl1) i(vrbl0)

* fresh write and read, hold at gmin 1e-12
tran 1n 100.004u 0 1u

* A failed measure keeps its old value, so each one starts at a flag value.
let flag = 1e30
let m_written1 = flag
let m_written0 = flag
let m_read1 = flag
let m_read0 = flag
let m_late1 = flag
let m_start1 = flag
let m_hold1 = flag
let m_hold0 = flag
meas tran m_written1 find v(x1_0.sn) at=8n
meas tran m_written0 find v(x0_0.sn) at=8n
meas tran m_read1 avg i(vrbl1) from=11n to=13n
meas tran m_read0 avg i(vrbl0) from=11n to=13n
meas tran m_late1 avg i(vrbl1) from=100.001u to=100.003u
meas tran m_start1 find v(x1_0.sn) at=20u
meas tran m_hold1 find v(x1_0.sn) at=100u
meas tran m_hold0 find v(x0_0.sn) at=100u
let failed = (m_written1 eq flag) + (m_written0 eq flag) + (m_read1 eq flag)
let failed = failed + (m_read0 eq flag) + (m_late1 eq flag)
let failed = failed + (m_start1 eq flag) + (m_hold1 eq flag) + (m_hold0 eq flag)
let iread_ua = -m_read1*1e6
let iread0_na = -m_read0*1e9
let iread_held_ua = -m_late1*1e6
let droop1 = (m_start1-m_hold1)/80e-6
echo "written1_v = $&m_written1"
echo "written0_v = $&m_written0"
echo "iread_ua = $&iread_ua"
echo "iread0_na = $&iread0_na"
echo "iread_held_ua = $&iread_held_ua"
echo "hold1_v = $&m_hold1"
echo "hold0_v = $&m_hold0"
echo "droop1_mv_per_ms = $&droop1"

* same hold at tenfold and hundredfold lower gmin
option gmin=1e-13
tran 1n 100.004u 0 1u
let flag = 1e30
let failed = tran1.failed
let m_start1 = flag
let m_hold1 = flag
let m_hold0 = flag
meas tran m_start1 find v(x1_0.sn) at=20u
meas tran m_hold1 find v(x1_0.sn) at=100u
meas tran m_hold0 find v(x0_0.sn) at=100u
let failed = failed + (m_start1 eq flag) + (m_hold1 eq flag) + (m_hold0 eq flag)
let droop1 = (m_start1-m_hold1)/80e-6
echo "hold1_gmin13_v = $&m_hold1"
echo "hold0_gmin13_v = $&m_hold0"
echo "droop1_gmin13_mv_per_ms = $&droop1"

option gmin=1e-14
tran 1n 100.004u 0 1u
let flag = 1e30
let failed = tran2.failed
let m_start1 = flag
let m_hold1 = flag
let m_hold0 = flag
meas tran m_start1 find v(x1_0.sn) at=20u
meas tran m_hold1 find v(x1_0.sn) at=100u
meas tran m_hold0 find v(x0_0.sn) at=100u
let failed = failed + (m_start1 eq flag) + (m_hold1 eq flag) + (m_hold0 eq flag)
let droop1 = (m_start1-m_hold1)/80e-6
echo "hold1_gmin14_v = $&m_hold1"
echo "hold0_gmin14_v = $&m_hold0"
echo "droop1_gmin14_mv_per_ms = $&droop1"
echo "failed_measures = $&failed"
.endc
.end
