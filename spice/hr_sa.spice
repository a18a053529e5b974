* ---------------------------------------------------------------------------
* hr_sa.spice   sampled StrongARM sense amplifier with SR output latch
* ---------------------------------------------------------------------------

.subckt hr_sa rbl vref sae dout vdd vss

* ===========================================================================
* Input sampling
* ===========================================================================

* The inputs are sampled onto ga and gb and the switches open on the rising
* edge of sae, one gate before the tail turns on. The kick of the pair then
* lands on two equal nodes and never reaches rbl or the shared vref, whose
* capacitances differ by about 1.5 times.
XSRN ga sae_n rbl  vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt carries the low taps; W 4 so the sample follows a falling bitline (W 1 lagged it by 0.45 V at ss)
XSRP ga sae   rbl  vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, as pfet_01v8 is 4 times weaker at 0.62 of vdd at ss; same width as XSRN
XSVN gb sae_n vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSRN
XSVP gb sae   vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSRP

* sample plates
XCA ga vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ about 19 fF, twice the gate of the pair, so the gate follows its source only a little
XCB gb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ same as XCA

* Both gates are lifted as clk rises, which makes up for part of the drop
* when the tail pulls the sources down. Without it the pair carries a few uA
* at tap 14 at ss and takes 3.5 ns to decide.
XBA ga clk sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 4 fF; 2 fF left 23 errors at tap 14 at ss with low passives
XBB gb clk sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ same as XBA

* Cross plates cancel the drain-to-gate coupling of the pair. At the top taps
* both drains fall within 50 ps, and the side that falls first would pull its
* own floating gate down and turn the decision against the input.
XNA ga dib sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 4 fF, overlap and triode share of the pair's Cgd
XNB gb dia sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ same as XNA

* ===========================================================================
* StrongARM latch
* ===========================================================================

* clock
XK1P sae_n sae   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 P/N, drives the NMOS switches and XK2
XK1N sae_n sae   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width
XK2P clk   sae_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail, four resets and the lift plates
XK2N clk   sae_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width

* tail
XNT tail clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ not limiting at the low taps; W 1 L 0.3 flipped decisions at tap 31 at ss

* input pair, ga above gb pulls outn low
XNIA dia ga tail vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um2, 6.7 mV sigma over 16 draws at tt; lvt carries 16 against 5.5 uA/um at Vgs 0.8 V (char/gmid.csv, ss 0 C)
XNIB dib gb tail vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XNIA

* cross-coupled pair
XNLA outn outp dia vss sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 2 L 0.15 let a falling dia pull outp down through Cgs at the top taps
XNLB outp outn dib vss sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNLA
XPLA outn outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size as XNLA
XPLB outp outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPLA

* reset while clk is low
XPRA outn clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset of outn within the low phase
XPRB outp clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPRA
XPRC dia  clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset of dia
XPRD dib  clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPRC

* ===========================================================================
* Output latch and buffer
* ===========================================================================

* One inverter per side keeps the state-dependent load of the NOR pair off
* outp and outn.
XPAP setp  outp  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 P/N, light load on outp
XNAP setp  outp  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width
XPAN rstp  outn  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XPAP on outn
XNAN rstp  outn  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XNAP

* NOR pair, set by outp falling (rbl below vref)
XPSA qa   setp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at W 2
XPSB qn   q    qa  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPSA
XNSA qn   setp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set input, wider than the hold device
XNSB qn   q    vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPQA qb   rstp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XPSA
XPQB q    qn   qb  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XPSB
XNQA q    rstp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XNSA
XNQB q    qn   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XNSB

* A dummy inverter on q loads both latch sides alike.
XPBA dout qn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF load in 0.1 ns
XNBA dout qn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width
XPBB dumn q  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XPBA
XNBB dumn q  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XNBA

.ends hr_sa
