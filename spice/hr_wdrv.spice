* ---------------------------------------------------------------------------
* hr_wdrv.spice   column write driver, bitline park and rbl precharge
* ---------------------------------------------------------------------------

.subckt hr_wdrv din wdrive park pre_n wbl rbl vdd vss

* ===========================================================================
* Control inverters
* ===========================================================================

XPWB wdrive_n wdrive vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 P/N, drives the NOR input
XNWB wdrive_n wdrive vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPPB park_n   park   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 P/N, drives the park switches
XNPB park_n   park   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* ===========================================================================
* Write driver
* ===========================================================================

* The output pair gets its gates from a NAND and a NOR, so both are off
* with wdrive low and no stack node is left floating.

* pull-up gate, NAND(din, wdrive)
XPUA pu_n din    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND gate of the W 4 pull-up
XPUB pu_n wdrive vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPUA
XNUA pu_n din    pu_s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at W 1
XNUB pu_s wdrive vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNUA

* pull-down gate, NOR(din, wdrive_n)
XPDA pd_s din      vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at W 2, NOR gate of the W 2 pull-down
XPDB pd   wdrive_n pd_s vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPDA
XNDA pd   din      vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XNDB pd   wdrive_n vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XNDA

* output pair
XPW wbl pu_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wbl plus one cell, about 50 fF, to 90% in 0.2 ns at ss
XNW wbl pd   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same edge as XPW; 2/4 drives 20 fF in 44 ps (char/delay.csv, tt 27 C)

* ===========================================================================
* Bitline park
* ===========================================================================

* A weak inverter drives wbl and a transmission gate closes it on itself,
* so wbl settles at the switching point of the inverter.

* loop gate, wbl to inverter input
XNTG wbl park   pin vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt conducts at mid-supply at ss, keeps the pin pole above 10x unity gain
XPTG wbl park_n pin vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same width as XNTG

* inverter input held low and the stack node held at vss outside park
XNPL pin   park_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, holds a static level
XNXL nstk  park_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, holds a static level

* park inverter
XPK pstk pin    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width at L 0.35 against XNK puts the switching point at 0.48 vdd at tt
XPE wbl  park_n pstk vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable in series with XPK, wider so XPK sets the current
XNE wbl  park   nstk vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable in series with XNK
XNK nstk pin    vss  vss sky130_fd_pr__nfet_01v8 l=7.2  w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets 0.6 uA at tt, 17.5 uW for 16 columns

* ===========================================================================
* Read-bitline precharge
* ===========================================================================

XPRE rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores rbl to 98% in 1.19 ns at ss

.ends hr_wdrv
