* ---------------------------------------------------------------------------
* hr_array_wires.spice   estimated wire loads of the undrawn array
* ---------------------------------------------------------------------------

.subckt hr_array_wires wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8
+ rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6
+ wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4
+ rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep vss

* Word lines run in met1 across 17 cells of 5 um, bit lines in met2 down 16
* cells. Both sit under the grounded met3 plate of the storage capacitors,
* so 0.25 fF/um is taken with neighbours and plate included.

* word lines, write
Cwwl0     wwl0     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl1     wwl1     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl2     wwl2     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl3     wwl3     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl4     wwl4     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl5     wwl5     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl6     wwl6     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl7     wwl7     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl8     wwl8     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl9     wwl9     vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl10    wwl10    vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl11    wwl11    vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl12    wwl12    vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl13    wwl13    vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl14    wwl14    vss  21.25f  $ 85 um x 0.25 fF/um
Cwwl15    wwl15    vss  21.25f  $ 85 um x 0.25 fF/um

* word lines, read
Crwl0     rwl0     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl1     rwl1     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl2     rwl2     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl3     rwl3     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl4     rwl4     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl5     rwl5     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl6     rwl6     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl7     rwl7     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl8     rwl8     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl9     rwl9     vss  21.25f  $ 85 um x 0.25 fF/um
Crwl10    rwl10    vss  21.25f  $ 85 um x 0.25 fF/um
Crwl11    rwl11    vss  21.25f  $ 85 um x 0.25 fF/um
Crwl12    rwl12    vss  21.25f  $ 85 um x 0.25 fF/um
Crwl13    rwl13    vss  21.25f  $ 85 um x 0.25 fF/um
Crwl14    rwl14    vss  21.25f  $ 85 um x 0.25 fF/um
Crwl15    rwl15    vss  21.25f  $ 85 um x 0.25 fF/um

* write bit lines
Cwbl0     wbl0     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl1     wbl1     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl2     wbl2     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl3     wbl3     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl4     wbl4     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl5     wbl5     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl6     wbl6     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl7     wbl7     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl8     wbl8     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl9     wbl9     vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl10    wbl10    vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl11    wbl11    vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl12    wbl12    vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl13    wbl13    vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl14    wbl14    vss  20.00f  $ 80 um x 0.25 fF/um
Cwbl15    wbl15    vss  20.00f  $ 80 um x 0.25 fF/um

* read bit lines
Crbl0     rbl0     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl1     rbl1     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl2     rbl2     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl3     rbl3     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl4     rbl4     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl5     rbl5     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl6     rbl6     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl7     rbl7     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl8     rbl8     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl9     rbl9     vss  20.00f  $ 80 um x 0.25 fF/um
Crbl10    rbl10    vss  20.00f  $ 80 um x 0.25 fF/um
Crbl11    rbl11    vss  20.00f  $ 80 um x 0.25 fF/um
Crbl12    rbl12    vss  20.00f  $ 80 um x 0.25 fF/um
Crbl13    rbl13    vss  20.00f  $ 80 um x 0.25 fF/um
Crbl14    rbl14    vss  20.00f  $ 80 um x 0.25 fF/um
Crbl15    rbl15    vss  20.00f  $ 80 um x 0.25 fF/um

* replica bit line
Crbl_rep  rbl_rep  vss  20.00f  $ 80 um x 0.25 fF/um

.ends hr_array_wires
