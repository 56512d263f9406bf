* rppd reference string with its VL and VH tap matrices

.subckt resistor_string vrt vrb vl vh row0 row1 row2 row3 row4 row5 row6 row7 rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 grpb0 grpb1 grpb2 grpb3 grpb4 grpb5 grpb6 grpb7 vdd vss

* string from vrb (tap 0) to vrt (tap 64)
* 136 ohm per unit, 8.7 kohm and 0.28 mA in all, sigma 0.18 % from its 72 um2
xunit0 vrb tap1 vss rppd w=12u l=6u
xunit1 tap1 tap2 vss rppd w=12u l=6u
xunit2 tap2 tap3 vss rppd w=12u l=6u
xunit3 tap3 tap4 vss rppd w=12u l=6u
xunit4 tap4 tap5 vss rppd w=12u l=6u
xunit5 tap5 tap6 vss rppd w=12u l=6u
xunit6 tap6 tap7 vss rppd w=12u l=6u
xunit7 tap7 tap8 vss rppd w=12u l=6u
xunit8 tap8 tap9 vss rppd w=12u l=6u
xunit9 tap9 tap10 vss rppd w=12u l=6u
xunit10 tap10 tap11 vss rppd w=12u l=6u
xunit11 tap11 tap12 vss rppd w=12u l=6u
xunit12 tap12 tap13 vss rppd w=12u l=6u
xunit13 tap13 tap14 vss rppd w=12u l=6u
xunit14 tap14 tap15 vss rppd w=12u l=6u
xunit15 tap15 tap16 vss rppd w=12u l=6u
xunit16 tap16 tap17 vss rppd w=12u l=6u
xunit17 tap17 tap18 vss rppd w=12u l=6u
xunit18 tap18 tap19 vss rppd w=12u l=6u
xunit19 tap19 tap20 vss rppd w=12u l=6u
xunit20 tap20 tap21 vss rppd w=12u l=6u
xunit21 tap21 tap22 vss rppd w=12u l=6u
xunit22 tap22 tap23 vss rppd w=12u l=6u
xunit23 tap23 tap24 vss rppd w=12u l=6u
xunit24 tap24 tap25 vss rppd w=12u l=6u
xunit25 tap25 tap26 vss rppd w=12u l=6u
xunit26 tap26 tap27 vss rppd w=12u l=6u
xunit27 tap27 tap28 vss rppd w=12u l=6u
xunit28 tap28 tap29 vss rppd w=12u l=6u
xunit29 tap29 tap30 vss rppd w=12u l=6u
xunit30 tap30 tap31 vss rppd w=12u l=6u
xunit31 tap31 tap32 vss rppd w=12u l=6u
xunit32 tap32 tap33 vss rppd w=12u l=6u
xunit33 tap33 tap34 vss rppd w=12u l=6u
xunit34 tap34 tap35 vss rppd w=12u l=6u
xunit35 tap35 tap36 vss rppd w=12u l=6u
xunit36 tap36 tap37 vss rppd w=12u l=6u
xunit37 tap37 tap38 vss rppd w=12u l=6u
xunit38 tap38 tap39 vss rppd w=12u l=6u
xunit39 tap39 tap40 vss rppd w=12u l=6u
xunit40 tap40 tap41 vss rppd w=12u l=6u
xunit41 tap41 tap42 vss rppd w=12u l=6u
xunit42 tap42 tap43 vss rppd w=12u l=6u
xunit43 tap43 tap44 vss rppd w=12u l=6u
xunit44 tap44 tap45 vss rppd w=12u l=6u
xunit45 tap45 tap46 vss rppd w=12u l=6u
xunit46 tap46 tap47 vss rppd w=12u l=6u
xunit47 tap47 tap48 vss rppd w=12u l=6u
xunit48 tap48 tap49 vss rppd w=12u l=6u
xunit49 tap49 tap50 vss rppd w=12u l=6u
xunit50 tap50 tap51 vss rppd w=12u l=6u
xunit51 tap51 tap52 vss rppd w=12u l=6u
xunit52 tap52 tap53 vss rppd w=12u l=6u
xunit53 tap53 tap54 vss rppd w=12u l=6u
xunit54 tap54 tap55 vss rppd w=12u l=6u
xunit55 tap55 tap56 vss rppd w=12u l=6u
xunit56 tap56 tap57 vss rppd w=12u l=6u
xunit57 tap57 tap58 vss rppd w=12u l=6u
xunit58 tap58 tap59 vss rppd w=12u l=6u
xunit59 tap59 tap60 vss rppd w=12u l=6u
xunit60 tap60 tap61 vss rppd w=12u l=6u
xunit61 tap61 tap62 vss rppd w=12u l=6u
xunit62 tap62 tap63 vss rppd w=12u l=6u
xunit63 tap63 vrt vss rppd w=12u l=6u

* VL matrix, tap 8g+j to low_group g to vl
* 4.5u/13.5u keeps tap to bus under 2.4 kohm at ss_cold, 2.9 kohm slow and hot at 3.0 V
xlow_tap0 vrb low_group0 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap1 tap1 low_group0 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap2 tap2 low_group0 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap3 tap3 low_group0 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap4 tap4 low_group0 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap5 tap5 low_group0 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap6 tap6 low_group0 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap7 tap7 low_group0 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group0 low_group0 vl grp0 grpb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap8 tap8 low_group1 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap9 tap9 low_group1 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap10 tap10 low_group1 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap11 tap11 low_group1 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap12 tap12 low_group1 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap13 tap13 low_group1 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap14 tap14 low_group1 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap15 tap15 low_group1 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group1 low_group1 vl grp1 grpb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap16 tap16 low_group2 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap17 tap17 low_group2 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap18 tap18 low_group2 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap19 tap19 low_group2 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap20 tap20 low_group2 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap21 tap21 low_group2 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap22 tap22 low_group2 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap23 tap23 low_group2 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group2 low_group2 vl grp2 grpb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap24 tap24 low_group3 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap25 tap25 low_group3 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap26 tap26 low_group3 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap27 tap27 low_group3 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap28 tap28 low_group3 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap29 tap29 low_group3 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap30 tap30 low_group3 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap31 tap31 low_group3 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group3 low_group3 vl grp3 grpb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap32 tap32 low_group4 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap33 tap33 low_group4 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap34 tap34 low_group4 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap35 tap35 low_group4 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap36 tap36 low_group4 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap37 tap37 low_group4 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap38 tap38 low_group4 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap39 tap39 low_group4 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group4 low_group4 vl grp4 grpb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap40 tap40 low_group5 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap41 tap41 low_group5 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap42 tap42 low_group5 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap43 tap43 low_group5 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap44 tap44 low_group5 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap45 tap45 low_group5 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap46 tap46 low_group5 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap47 tap47 low_group5 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group5 low_group5 vl grp5 grpb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap48 tap48 low_group6 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap49 tap49 low_group6 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap50 tap50 low_group6 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap51 tap51 low_group6 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap52 tap52 low_group6 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap53 tap53 low_group6 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap54 tap54 low_group6 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap55 tap55 low_group6 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group6 low_group6 vl grp6 grpb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap56 tap56 low_group7 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap57 tap57 low_group7 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap58 tap58 low_group7 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap59 tap59 low_group7 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap60 tap60 low_group7 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap61 tap61 low_group7 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap62 tap62 low_group7 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_tap63 tap63 low_group7 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xlow_group7 low_group7 vl grp7 grpb7 vdd vss transmission_gate wn=4.5u wp=13.5u

* VH matrix, one tap higher
* same switches as the VL matrix
xhigh_tap1 tap1 high_group0 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap2 tap2 high_group0 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap3 tap3 high_group0 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap4 tap4 high_group0 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap5 tap5 high_group0 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap6 tap6 high_group0 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap7 tap7 high_group0 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap8 tap8 high_group0 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group0 high_group0 vh grp0 grpb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap9 tap9 high_group1 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap10 tap10 high_group1 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap11 tap11 high_group1 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap12 tap12 high_group1 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap13 tap13 high_group1 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap14 tap14 high_group1 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap15 tap15 high_group1 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap16 tap16 high_group1 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group1 high_group1 vh grp1 grpb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap17 tap17 high_group2 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap18 tap18 high_group2 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap19 tap19 high_group2 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap20 tap20 high_group2 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap21 tap21 high_group2 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap22 tap22 high_group2 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap23 tap23 high_group2 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap24 tap24 high_group2 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group2 high_group2 vh grp2 grpb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap25 tap25 high_group3 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap26 tap26 high_group3 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap27 tap27 high_group3 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap28 tap28 high_group3 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap29 tap29 high_group3 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap30 tap30 high_group3 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap31 tap31 high_group3 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap32 tap32 high_group3 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group3 high_group3 vh grp3 grpb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap33 tap33 high_group4 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap34 tap34 high_group4 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap35 tap35 high_group4 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap36 tap36 high_group4 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap37 tap37 high_group4 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap38 tap38 high_group4 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap39 tap39 high_group4 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap40 tap40 high_group4 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group4 high_group4 vh grp4 grpb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap41 tap41 high_group5 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap42 tap42 high_group5 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap43 tap43 high_group5 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap44 tap44 high_group5 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap45 tap45 high_group5 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap46 tap46 high_group5 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap47 tap47 high_group5 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap48 tap48 high_group5 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group5 high_group5 vh grp5 grpb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap49 tap49 high_group6 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap50 tap50 high_group6 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap51 tap51 high_group6 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap52 tap52 high_group6 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap53 tap53 high_group6 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap54 tap54 high_group6 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap55 tap55 high_group6 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap56 tap56 high_group6 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group6 high_group6 vh grp6 grpb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap57 tap57 high_group7 row0 rowb0 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap58 tap58 high_group7 row1 rowb1 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap59 tap59 high_group7 row2 rowb2 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap60 tap60 high_group7 row3 rowb3 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap61 tap61 high_group7 row4 rowb4 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap62 tap62 high_group7 row5 rowb5 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap63 tap63 high_group7 row6 rowb6 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_tap64 vrt high_group7 row7 rowb7 vdd vss transmission_gate wn=4.5u wp=13.5u
xhigh_group7 high_group7 vh grp7 grpb7 vdd vss transmission_gate wn=4.5u wp=13.5u

* group bus wires
* 30 fF each, estimated
cwire_low0 low_group0 vss 30f
cwire_low1 low_group1 vss 30f
cwire_low2 low_group2 vss 30f
cwire_low3 low_group3 vss 30f
cwire_low4 low_group4 vss 30f
cwire_low5 low_group5 vss 30f
cwire_low6 low_group6 vss 30f
cwire_low7 low_group7 vss 30f
cwire_high0 high_group0 vss 30f
cwire_high1 high_group1 vss 30f
cwire_high2 high_group2 vss 30f
cwire_high3 high_group3 vss 30f
cwire_high4 high_group4 vss 30f
cwire_high5 high_group5 vss 30f
cwire_high6 high_group6 vss 30f
cwire_high7 high_group7 vss 30f

.ends resistor_string
