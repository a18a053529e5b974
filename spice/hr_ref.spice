* ---------------------------------------------------------------------------
* hr_ref.spice   trimmed reference string and tap selector
* ---------------------------------------------------------------------------

* ===========================================================================
* Gates
* ===========================================================================

.subckt hr_ref_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 P/N, drives one predecode gate
XN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends hr_ref_inv

.subckt hr_ref_nor2 a b y vdd vss
XPA pm a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair at 3:1 for near-equal edges
XPB y  b pm  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XPA
XNA y  a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XNB y  b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends hr_ref_nor2

.subckt hr_ref_nand2 a b y vdd vss
XPA y  a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, speed not needed
XPB y  b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPA
XNA y  a nm  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair doubled
XNB nm b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XNA
.ends hr_ref_nand2

.subckt hr_ref_nand3 a b c y vdd vss
XPA y  a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, speed not needed
XPB y  b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPA
XPC y  c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XPA
XNA y  a n1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three at W 1
XNB n1 b n2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNA
XNC n2 c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNA
.ends hr_ref_nand3

* At mid-supply at ss both devices of a plain switch sit at threshold, so
* the last millivolts take hundreds of ns. A wide low-threshold NMOS carries
* the lower taps and the PMOS the upper ones.
.subckt hr_ref_tg tap vref sel sel_n vdd vss
XN tap sel   vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt carries 87 against 41 uA/um at Vgs 0.9 V (char/gmid.csv, tt 27 C)
XP tap sel_n vref vdd sky130_fd_pr__pfet_01v8     l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the NMOS width, carries the upper taps
.ends hr_ref_tg

* ===========================================================================
* Reference
* ===========================================================================

.subckt hr_ref tap0 tap1 tap2 tap3 tap4 vref vdd vss

* string, 36 segments of 3.32 kOhm at 325 Ohm/sq, 15 uA at 1.8 V
* At 120 kOhm the string takes 27 uW of the macro's 500. A one-tap step,
* as when the guard is released after a test run, settles to 2 mV within
* about 110 ns at ss, and a full-range trim step within 205 ns.
XR0  s1   vss  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR1  s2   s1   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR2  s3   s2   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR3  s4   s3   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR4  s5   s4   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR5  s6   s5   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR6  s7   s6   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR7  s8   s7   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR8  s9   s8   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR9  s10  s9   vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR10 s11  s10  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR11 s12  s11  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR12 s13  s12  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR13 s14  s13  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR14 s15  s14  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR15 s16  s15  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR16 s17  s16  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR17 s18  s17  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR18 s19  s18  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR19 s20  s19  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR20 s21  s20  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR21 s22  s21  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR22 s23  s22  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR23 s24  s23  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR24 s25  s24  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR25 s26  s25  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR26 s27  s26  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR27 s28  s27  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR28 s29  s28  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR29 s30  s29  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR30 s31  s30  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR31 s32  s31  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR32 s33  s32  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR33 s34  s33  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR34 s35  s34  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm
XR35 vdd  s35  vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.32 kOhm segment, 36 make 120 kOhm

* bit complements
XIB0 tap0 tap0_n vdd vss hr_ref_inv
XIB1 tap1 tap1_n vdd vss hr_ref_inv
XIB2 tap2 tap2_n vdd vss hr_ref_inv
XIB3 tap3 tap3_n vdd vss hr_ref_inv
XIB4 tap4 tap4_n vdd vss hr_ref_inv

* predecode, low pair and high pair
XPlo0 tap0    tap1    lo0 vdd vss hr_ref_nor2
XPlo1 tap0_n  tap1    lo1 vdd vss hr_ref_nor2
XPlo2 tap0    tap1_n  lo2 vdd vss hr_ref_nor2
XPlo3 tap0_n  tap1_n  lo3 vdd vss hr_ref_nor2
XPhi0 tap2    tap3    hi0 vdd vss hr_ref_nor2
XPhi1 tap2_n  tap3    hi1 vdd vss hr_ref_nor2
XPhi2 tap2    tap3_n  hi2 vdd vss hr_ref_nor2
XPhi3 tap2_n  tap3_n  hi3 vdd vss hr_ref_nor2

* taps 14 to 29
XD14 tap4_n lo0 hi0 sel14_n vdd vss hr_ref_nand3
XD15 tap4_n lo1 hi0 sel15_n vdd vss hr_ref_nand3
XD16 tap4_n lo2 hi0 sel16_n vdd vss hr_ref_nand3
XD17 tap4_n lo3 hi0 sel17_n vdd vss hr_ref_nand3
XD18 tap4_n lo0 hi1 sel18_n vdd vss hr_ref_nand3
XD19 tap4_n lo1 hi1 sel19_n vdd vss hr_ref_nand3
XD20 tap4_n lo2 hi1 sel20_n vdd vss hr_ref_nand3
XD21 tap4_n lo3 hi1 sel21_n vdd vss hr_ref_nand3
XD22 tap4_n lo0 hi2 sel22_n vdd vss hr_ref_nand3
XD23 tap4_n lo1 hi2 sel23_n vdd vss hr_ref_nand3
XD24 tap4_n lo2 hi2 sel24_n vdd vss hr_ref_nand3
XD25 tap4_n lo3 hi2 sel25_n vdd vss hr_ref_nand3
XD26 tap4_n lo0 hi3 sel26_n vdd vss hr_ref_nand3
XD27 tap4_n lo1 hi3 sel27_n vdd vss hr_ref_nand3
XD28 tap4_n lo2 hi3 sel28_n vdd vss hr_ref_nand3
XD29 tap4_n lo3 hi3 sel29_n vdd vss hr_ref_nand3

* taps 30 and 31, tap[4:0] of 18 to 31 clamps to tap 31
XD30 tap4 lo0 hi0 sel30_n vdd vss hr_ref_nand3
XZ   lo0 hi0 low_zero vdd vss hr_ref_nand2
XD31 tap4 low_zero sel31_n vdd vss hr_ref_nand2

* select drivers
XS14 sel14_n sel14 vdd vss hr_ref_inv
XS15 sel15_n sel15 vdd vss hr_ref_inv
XS16 sel16_n sel16 vdd vss hr_ref_inv
XS17 sel17_n sel17 vdd vss hr_ref_inv
XS18 sel18_n sel18 vdd vss hr_ref_inv
XS19 sel19_n sel19 vdd vss hr_ref_inv
XS20 sel20_n sel20 vdd vss hr_ref_inv
XS21 sel21_n sel21 vdd vss hr_ref_inv
XS22 sel22_n sel22 vdd vss hr_ref_inv
XS23 sel23_n sel23 vdd vss hr_ref_inv
XS24 sel24_n sel24 vdd vss hr_ref_inv
XS25 sel25_n sel25 vdd vss hr_ref_inv
XS26 sel26_n sel26 vdd vss hr_ref_inv
XS27 sel27_n sel27 vdd vss hr_ref_inv
XS28 sel28_n sel28 vdd vss hr_ref_inv
XS29 sel29_n sel29 vdd vss hr_ref_inv
XS30 sel30_n sel30 vdd vss hr_ref_inv
XS31 sel31_n sel31 vdd vss hr_ref_inv

* tap switches
XT14 s14 vref sel14 sel14_n vdd vss hr_ref_tg
XT15 s15 vref sel15 sel15_n vdd vss hr_ref_tg
XT16 s16 vref sel16 sel16_n vdd vss hr_ref_tg
XT17 s17 vref sel17 sel17_n vdd vss hr_ref_tg
XT18 s18 vref sel18 sel18_n vdd vss hr_ref_tg
XT19 s19 vref sel19 sel19_n vdd vss hr_ref_tg
XT20 s20 vref sel20 sel20_n vdd vss hr_ref_tg
XT21 s21 vref sel21 sel21_n vdd vss hr_ref_tg
XT22 s22 vref sel22 sel22_n vdd vss hr_ref_tg
XT23 s23 vref sel23 sel23_n vdd vss hr_ref_tg
XT24 s24 vref sel24 sel24_n vdd vss hr_ref_tg
XT25 s25 vref sel25 sel25_n vdd vss hr_ref_tg
XT26 s26 vref sel26 sel26_n vdd vss hr_ref_tg
XT27 s27 vref sel27 sel27_n vdd vss hr_ref_tg
XT28 s28 vref sel28 sel28_n vdd vss hr_ref_tg
XT29 s29 vref sel29 sel29_n vdd vss hr_ref_tg
XT30 s30 vref sel30 sel30_n vdd vss hr_ref_tg
XT31 s31 vref sel31 sel31_n vdd vss hr_ref_tg

* vref plate, about 16 read bitlines (0.58 to 0.72 pF over the cap corners)
XC vref vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.58 to 0.72 pF over the cap corners, about 16 bitlines (R1)

.ends hr_ref
