* ---------------------------------------------------------------------------
* hr_sa.spice   StrongARM sense amplifier with SR output latch
* ---------------------------------------------------------------------------

.subckt hr_sa rbl vref sae dout vdd vss

* ===========================================================================
* StrongARM latch
* ===========================================================================

* tail
XNT tail sae vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, as wide as one input device

* input pair, rbl above vref pulls outn low
XNIA dia rbl  tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, about 5 mV sigma of the pair; gm/ID 6.7 /V at Vgs 0.9 V (char/gmid.csv, L 0.5, tt 27 C)
XNIB dib vref tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNIA

* cross-coupled pair
XNLA outn outp dia vss sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.3 halves the latch share of the offset
XNLB outp outn dib vss sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNLA
XPLA outn outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size as XNLA
XPLB outp outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPLA

* reset while sae is low
XPRA outn sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset of outn within the low phase
XPRB outp sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPRA
XPRC dia  sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset of dia
XPRD dib  sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPRC

* ===========================================================================
* Output latch and buffer
* ===========================================================================

* Two inverters per side isolate outp and outn from the latch, whose input
* load depends on its state and would otherwise add hysteresis.
XPAP setp  outp  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 P/N, light load on outp
XNAP setp  outp  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPBP set_n setp  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPAP
XNBP set_n setp  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XNAP
XPAN rstp  outn  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XPAP on outn
XNAN rstp  outn  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XNAP
XPBN rst_n rstp  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPAP
XNBN rst_n rstp  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XNAP

* NAND pair, set by outp falling (rbl below vref)
XPSA q    set_n vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch, W 0.84 throughout
XPSB q    qn    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPSA
XNSA q    set_n qs   vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at W 0.84
XNSB qs   qn    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XNSA
XPQA qn   rst_n vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XPSA
XPQB qn   q     vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPQA
XNQA qn   rst_n qns  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XNSA
XNQB qns  q     vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XNQA

* A dummy inverter on q loads both latch sides alike.
XPBA dout qn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF load in 0.1 ns
XNBA dout qn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width
XPBB dumn q  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XPBA
XNBB dumn q  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XNBA

.ends hr_sa
