* video channel top level, with estimated wire loads

.subckt channel vdd vss vddo vsso vddc vrt vrb vcom out row0 row1 row2 row3 row4 row5 row6 row7 grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 fine0 fine1 fine2 fine3 sx sy s1 rf

* level shifters, one per sequencer output
xls_row0 row0 row0_h row0_hb vddc vdd vss level_shifter
xls_row1 row1 row1_h row1_hb vddc vdd vss level_shifter
xls_row2 row2 row2_h row2_hb vddc vdd vss level_shifter
xls_row3 row3 row3_h row3_hb vddc vdd vss level_shifter
xls_row4 row4 row4_h row4_hb vddc vdd vss level_shifter
xls_row5 row5 row5_h row5_hb vddc vdd vss level_shifter
xls_row6 row6 row6_h row6_hb vddc vdd vss level_shifter
xls_row7 row7 row7_h row7_hb vddc vdd vss level_shifter
xls_grp0 grp0 grp0_h grp0_hb vddc vdd vss level_shifter
xls_grp1 grp1 grp1_h grp1_hb vddc vdd vss level_shifter
xls_grp2 grp2 grp2_h grp2_hb vddc vdd vss level_shifter
xls_grp3 grp3 grp3_h grp3_hb vddc vdd vss level_shifter
xls_grp4 grp4 grp4_h grp4_hb vddc vdd vss level_shifter
xls_grp5 grp5 grp5_h grp5_hb vddc vdd vss level_shifter
xls_grp6 grp6 grp6_h grp6_hb vddc vdd vss level_shifter
xls_grp7 grp7 grp7_h grp7_hb vddc vdd vss level_shifter
xls_fine0 fine0 fine0_h fine0_hb vddc vdd vss level_shifter
xls_fine1 fine1 fine1_h fine1_hb vddc vdd vss level_shifter
xls_fine2 fine2 fine2_h fine2_hb vddc vdd vss level_shifter
xls_fine3 fine3 fine3_h fine3_hb vddc vdd vss level_shifter
xls_sx sx sx_h sx_hb vddc vdd vss level_shifter
xls_sy sy sy_h sy_hb vddc vdd vss level_shifter
xls_s1 s1 s1_h s1_hb vddc vdd vss level_shifter
xls_rf rf rf_h rf_hb vddc vdd vss level_shifter

* string and tap matrices
xstring vrt vrb vl vh row0_h row1_h row2_h row3_h row4_h row5_h row6_h row7_h row0_hb row1_hb row2_hb row3_hb row4_hb row5_hb row6_hb row7_hb grp0_h grp1_h grp2_h grp3_h grp4_h grp5_h grp6_h grp7_h grp0_hb grp1_hb grp2_hb grp3_hb grp4_hb grp5_hb grp6_hb grp7_hb vdd vss resistor_string

* capacitor DAC, feedback capacitor and shunt switches
xmdac vl vh x out vcom fine0_h fine1_h fine2_h fine3_h fine0_hb fine1_hb fine2_hb fine3_hb sx_h sx_hb s1_h s1_hb vdd vss mdac

* amplifier and its bias
xamp x out vcom sy_h sy_hb rf_h rf_hb ib1 ib2 ib3 ib4 vdd vss vddo vsso amplifier
xbias ib1 ib2 ib3 ib4 vdd vss bias

* estimated wire loads
cwire_vl vl vss 150f
cwire_vh vh vss 150f
cwire_x x vss 20f
cwire_out out vss 200f
.ends channel
