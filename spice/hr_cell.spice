* ---------------------------------------------------------------------------
* hr_cell.spice   3T NMOS gain cell with MIM storage
* ---------------------------------------------------------------------------

.subckt hr_cell wwl rwl wbl rbl vss

* write device
* The sn diffusion is the minimum contacted 0.29 um. Its junction, about 0.5 pA
* at 85 C, sets the retention of a stored 1 (char/leakage.csv, lvt ff 85 C).
XMW wbl wwl sn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt writes 0.90 V at ss (nfet_01v8 0.81 V), narrowest lvt bin at L 0.15

* read stack
* The mid node is an uncontacted 0.28 um strip of diffusion between the two
* gates, as drawn.
XMS mid sn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.28 as=0.57 pd=2.28 ps=4.57 $ 2 um for the 3.5-sigma cell, standard Vt keeps a stalled 0 off (char/gmid.csv, ff 85 C)
XMR rbl rwl mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.57 as=0.28 pd=4.57 ps=2.28 $ same width as MS

* storage plate
XCS sn vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 17.1 fF at cap low, beside the met3 landing of sn in the 6.2 x 4.0 um cell

.ends hr_cell
