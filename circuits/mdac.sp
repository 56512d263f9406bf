* 4-bit capacitive MDAC with its reset switches

.subckt mdac vl vh x out vcom b0 b1 b2 b3 bb0 bb1 bb2 bb3 sx sxb s1 s1b vdd vss

* Cdac on x
* 9.6 um square unit, 139.8 fF at 1.5 fF/um2 plus edge, sigma 0.10 %
xdac3_0 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_1 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_2 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_3 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_4 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_5 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_6 x plate3 cap_cmim w=9.6u l=9.6u
xdac3_7 x plate3 cap_cmim w=9.6u l=9.6u
xdac2_0 x plate2 cap_cmim w=9.6u l=9.6u
xdac2_1 x plate2 cap_cmim w=9.6u l=9.6u
xdac2_2 x plate2 cap_cmim w=9.6u l=9.6u
xdac2_3 x plate2 cap_cmim w=9.6u l=9.6u
xdac1_0 x plate1 cap_cmim w=9.6u l=9.6u
xdac1_1 x plate1 cap_cmim w=9.6u l=9.6u
xdac0_0 x plate0 cap_cmim w=9.6u l=9.6u
xdac_term x plate_term cap_cmim w=9.6u l=9.6u

* Cfb
* 16 units, equal to Cdac
xfeedback0 x out cap_cmim w=9.6u l=9.6u
xfeedback1 x out cap_cmim w=9.6u l=9.6u
xfeedback2 x out cap_cmim w=9.6u l=9.6u
xfeedback3 x out cap_cmim w=9.6u l=9.6u
xfeedback4 x out cap_cmim w=9.6u l=9.6u
xfeedback5 x out cap_cmim w=9.6u l=9.6u
xfeedback6 x out cap_cmim w=9.6u l=9.6u
xfeedback7 x out cap_cmim w=9.6u l=9.6u
xfeedback8 x out cap_cmim w=9.6u l=9.6u
xfeedback9 x out cap_cmim w=9.6u l=9.6u
xfeedback10 x out cap_cmim w=9.6u l=9.6u
xfeedback11 x out cap_cmim w=9.6u l=9.6u
xfeedback12 x out cap_cmim w=9.6u l=9.6u
xfeedback13 x out cap_cmim w=9.6u l=9.6u
xfeedback14 x out cap_cmim w=9.6u l=9.6u
xfeedback15 x out cap_cmim w=9.6u l=9.6u

* bottom-plate switches
* 1u/3u per unit of weight, 4.9 kohm per unit at worst at ss_cold, so every branch has 0.75 ns
xlow3 plate3 vl bb3 b3 vdd vss transmission_gate wn=8u wp=24u
xhigh3 plate3 vh b3 bb3 vdd vss transmission_gate wn=8u wp=24u
xlow2 plate2 vl bb2 b2 vdd vss transmission_gate wn=4u wp=12u
xhigh2 plate2 vh b2 bb2 vdd vss transmission_gate wn=4u wp=12u
xlow1 plate1 vl bb1 b1 vdd vss transmission_gate wn=2u wp=6u
xhigh1 plate1 vh b1 bb1 vdd vss transmission_gate wn=2u wp=6u
xlow0 plate0 vl bb0 b0 vdd vss transmission_gate wn=1u wp=3u
xhigh0 plate0 vh b0 bb0 vdd vss transmission_gate wn=1u wp=3u
* terminating unit, always on
* same switch as bit 0 so that every branch has the same time constant
xlow_term plate_term vl vdd vss vdd vss transmission_gate wn=1u wp=3u

* S_X
* near minimum because its channel charge stays on x, 8.4 kohm at ss_cold
xsx x vcom sx sxb vdd vss transmission_gate wn=0.6u wp=1.2u

* S1
* 40 ohm at 1.5 V at ss_cold 3.0 V, 0.16 pF on out when open
xs1 out vcom s1 s1b vdd vss transmission_gate wn=200u wp=110u

.ends mdac
