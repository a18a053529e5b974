* ---------------------------------------------------------------------------
* hr_wldrv.spice   word-line drivers of one row
* ---------------------------------------------------------------------------

.subckt hr_wldrv row wpulse rpulse wwl rwl vdd vss

* write word line
XPWA wwl_n row    vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND drives the W 3/6 stage
XPWB wwl_n wpulse vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPWA
XNWA wwl_n row    wmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at W 2
XNWB wmid  wpulse vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNWA
* 17 gates of 1 um plus 85 um of wire, about 50 fF, to 90% in 0.4 ns at ss
XPWD wwl wwl_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2:1 P/N, rising edge writes the cell
XNWD wwl wwl_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a 2/4 inverter drives 20 fF in 44 ps (char/delay.csv, tt 27 C), about 40 fF here

* read word line
XPRA rwl_n row    vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND drives the W 4/8 stage
XPRB rwl_n rpulse vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPRA
XNRA rwl_n row    rmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at W 2
XNRB rmid  rpulse vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNRA
* 17 gates of 2 um plus wire, about 75 fF
XPRD rwl rwl_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2:1 P/N, rwl to 90% in 0.29 ns at ss
XNRD rwl rwl_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 17 read gates of 2 um, about 60 fF with wire (char/delay.csv)

.ends hr_wldrv
