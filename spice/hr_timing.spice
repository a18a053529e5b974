* ---------------------------------------------------------------------------
* hr_timing.spice   clock gating, read and write timing, vrep
* ---------------------------------------------------------------------------

* ===========================================================================
* Gates
* ===========================================================================

.subckt hr_timing_inv1 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 P/N, internal node
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends hr_timing_inv1

.subckt hr_timing_inv2 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 P/N, fan-out of a few gates
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the W 3 driver stage
.ends hr_timing_inv2

* output driver, 16 loads and 100 um of wire (about 110 fF)
.subckt hr_timing_inv6 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 110 fF of load (char/delay.csv: 2/4 drives 20 fF in 44 ps at tt)
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS width
.ends hr_timing_inv6

.subckt hr_timing_nand2 a b y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up, equal to the stack
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPA
XNA y a nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series at W 1
XNB nm b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNA
.ends hr_timing_nand2

.subckt hr_timing_nor2 a b y vdd vss
XPA pm a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series at W 2
XPB y b pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPA
XNA y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XNB y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XNA
.ends hr_timing_nor2

* sense-enable pair, sized for the rising edge of sae
.subckt hr_timing_nor2fast a b y vdd vss
XPA pm a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only the slow end of sae rides on the stack
XPB y b pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPA
XNA y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls sae_n down as det rises
XNB y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNA
.ends hr_timing_nor2fast

.subckt hr_timing_inv10 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 16 amplifier tails and resets, about 160 fF
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ falling edge is not timed
.ends hr_timing_inv10

* delay pair, long channels, about 1.5 ns at ss
.subckt hr_timing_delay a y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 1, a pair gives about 1.5 ns at ss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1, 2:1 P/N
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XP1
XN2 y m vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XN1
.ends hr_timing_delay

* ===========================================================================
* Timing
* ===========================================================================

.subckt hr_timing clk wen ren rbl_rep wpulse rpulse pre_n sae wdrive park vrep vdd vss

* clock buffer
XCK1 clk   clk_n vdd vss hr_timing_inv2
XCK2 clk_n ck    vdd vss hr_timing_inv2

* Gating the clock with ren and wen at the input keeps every node past
* these two gates still in an idle cycle.
XGR ck ren rd_n vdd vss hr_timing_nand2
XGW ck wen wr_n vdd vss hr_timing_nand2
XWR wr_n wr vdd vss hr_timing_inv1

* ---------------------------------------------------------------------------
* Read
* ---------------------------------------------------------------------------

* replica precharge
XPREP rbl_rep pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the data-column precharge

* Detector, a plain inverter on rbl_rep. Its threshold is a fixed share of
* vdd, so the replica swing at the trip, and with it the bitline window, is
* the same share of vdd at every corner and at the tester condition.
XDP det rbl_rep vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 P/N puts the threshold near half supply
XDN det rbl_rep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one fast NOR input and two buffer gates of load
XDB1 det   det_n vdd vss hr_timing_inv1
XDB2 det_n trip  vdd vss hr_timing_inv1

* Trip latch, set by the detector and cleared while clk is low, so sae and
* the word-line end stay put while rbl_rep recharges.
XLA rd_n seen_n seen   vdd vss hr_timing_nor2
XLB trip seen   seen_n vdd vss hr_timing_nor2

* Sense enable follows det through two stages. The latch keeps it high
* once rbl_rep recharges and det falls.
XSE1 det   seen  sae_n vdd vss hr_timing_nor2fast
XSE2 sae_n sae   vdd vss hr_timing_inv10

* read pulse, ends on the trip
XRP0 rd_n   seen   rp     vdd vss hr_timing_nor2
XRP1 rp     rp_n   vdd vss hr_timing_inv2
XRP2 rp_n   rpulse vdd vss hr_timing_inv6

* precharge returns about 2 ns after sae, once the amplifiers have latched
XPD0 sae late0 vdd vss hr_timing_delay
XPD1 late0 late vdd vss hr_timing_delay
XPC0 rd_n  late  pc    vdd vss hr_timing_nor2
XPC1 pc    pc_n  vdd vss hr_timing_inv2
XPC2 pc_n  pre_n vdd vss hr_timing_inv6

* ---------------------------------------------------------------------------
* Write
* ---------------------------------------------------------------------------

* pulse chain, 3.2 ns at ss for the slowest write
XWD0 wr wd0 vdd vss hr_timing_delay
XWD1 wd0 wr_end vdd vss hr_timing_delay
XWE wr_end wr_end_n vdd vss hr_timing_inv1

* release chain, park returns 1.3 ns (ff) or more after the word line is down
XDD0 wr_end dd0 vdd vss hr_timing_delay
XDD1 dd0 drv_end vdd vss hr_timing_delay
XDE drv_end drv_end_n vdd vss hr_timing_inv1

* write pulse
XWP0 wr wr_end_n wp_n   vdd vss hr_timing_nand2
XWP1 wp_n wpulse vdd vss hr_timing_inv6

* bitline drive and park
XDR0 wr drv_end_n drv_n  vdd vss hr_timing_nand2
XDR1 drv_n  wdrive vdd vss hr_timing_inv6
XPK1 drv_n  park_n vdd vss hr_timing_inv2
XPK2 park_n park   vdd vss hr_timing_inv6

* ---------------------------------------------------------------------------
* Replica storage level
* ---------------------------------------------------------------------------

* A diode-connected copy of the write device sits one threshold below vdd,
* as a written 1 does. Two copies at about 2.6 uA each put vrep 46 mV under
* the level a write leaves at ss and 49 mV at sf. That is the gate-referred
* loss of the 3.5-sigma cell, whose read current is 11% sigma at ss, so the
* replica discharges as the weakest fresh 1 does.
XVD0 vdd vdd vrep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as the cell write device
XVD1 vdd vdd vrep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XVD0
XVR  vrep vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 9.5 uW at tt

.ends hr_timing
