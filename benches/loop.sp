* loop gain in the sample phase and of A1 in unity gain during the reset
.param code=512 sample=1

* supplies and references
vdd_source vdd_s 0 {vdd}
rdd vdd_s vdd 1
vddo_source vddo_s 0 {vdd}
rddo vddo_s vddo 1
vss_source vss_s 0 0
rss vss_s vss 1
vsso_source vsso_s 0 0
rsso vsso_s vsso 1
vrt_source vrt_s 0 2.75
rrt vrt_s vrt 50
vrb_source vrb_s 0 0.25
rrb vrb_s vrb 50
vcom_source vcom_s 0 1.5 ac {1-sample}
rcom vcom_s vcom 50

* static selects at VDD level for the code
.param segment={floor(code/16)}
vrow0 row0 0 {(segment-8*floor(segment/8)) == 0 ? vdd : 0}
vrowb0 rowb0 0 {(segment-8*floor(segment/8)) == 0 ? 0 : vdd}
vrow1 row1 0 {(segment-8*floor(segment/8)) == 1 ? vdd : 0}
vrowb1 rowb1 0 {(segment-8*floor(segment/8)) == 1 ? 0 : vdd}
vrow2 row2 0 {(segment-8*floor(segment/8)) == 2 ? vdd : 0}
vrowb2 rowb2 0 {(segment-8*floor(segment/8)) == 2 ? 0 : vdd}
vrow3 row3 0 {(segment-8*floor(segment/8)) == 3 ? vdd : 0}
vrowb3 rowb3 0 {(segment-8*floor(segment/8)) == 3 ? 0 : vdd}
vrow4 row4 0 {(segment-8*floor(segment/8)) == 4 ? vdd : 0}
vrowb4 rowb4 0 {(segment-8*floor(segment/8)) == 4 ? 0 : vdd}
vrow5 row5 0 {(segment-8*floor(segment/8)) == 5 ? vdd : 0}
vrowb5 rowb5 0 {(segment-8*floor(segment/8)) == 5 ? 0 : vdd}
vrow6 row6 0 {(segment-8*floor(segment/8)) == 6 ? vdd : 0}
vrowb6 rowb6 0 {(segment-8*floor(segment/8)) == 6 ? 0 : vdd}
vrow7 row7 0 {(segment-8*floor(segment/8)) == 7 ? vdd : 0}
vrowb7 rowb7 0 {(segment-8*floor(segment/8)) == 7 ? 0 : vdd}
vgrp0 grp0 0 {floor(segment/8) == 0 ? vdd : 0}
vgrpb0 grpb0 0 {floor(segment/8) == 0 ? 0 : vdd}
vgrp1 grp1 0 {floor(segment/8) == 1 ? vdd : 0}
vgrpb1 grpb1 0 {floor(segment/8) == 1 ? 0 : vdd}
vgrp2 grp2 0 {floor(segment/8) == 2 ? vdd : 0}
vgrpb2 grpb2 0 {floor(segment/8) == 2 ? 0 : vdd}
vgrp3 grp3 0 {floor(segment/8) == 3 ? vdd : 0}
vgrpb3 grpb3 0 {floor(segment/8) == 3 ? 0 : vdd}
vgrp4 grp4 0 {floor(segment/8) == 4 ? vdd : 0}
vgrpb4 grpb4 0 {floor(segment/8) == 4 ? 0 : vdd}
vgrp5 grp5 0 {floor(segment/8) == 5 ? vdd : 0}
vgrpb5 grpb5 0 {floor(segment/8) == 5 ? 0 : vdd}
vgrp6 grp6 0 {floor(segment/8) == 6 ? vdd : 0}
vgrpb6 grpb6 0 {floor(segment/8) == 6 ? 0 : vdd}
vgrp7 grp7 0 {floor(segment/8) == 7 ? vdd : 0}
vgrpb7 grpb7 0 {floor(segment/8) == 7 ? 0 : vdd}
vfine0 fine0 0 {floor(code/1)-2*floor(code/2) > 0.5 ? vdd : 0}
vfineb0 fineb0 0 {floor(code/1)-2*floor(code/2) > 0.5 ? 0 : vdd}
vfine1 fine1 0 {floor(code/2)-2*floor(code/4) > 0.5 ? vdd : 0}
vfineb1 fineb1 0 {floor(code/2)-2*floor(code/4) > 0.5 ? 0 : vdd}
vfine2 fine2 0 {floor(code/4)-2*floor(code/8) > 0.5 ? vdd : 0}
vfineb2 fineb2 0 {floor(code/4)-2*floor(code/8) > 0.5 ? 0 : vdd}
vfine3 fine3 0 {floor(code/8)-2*floor(code/16) > 0.5 ? vdd : 0}
vfineb3 fineb3 0 {floor(code/8)-2*floor(code/16) > 0.5 ? 0 : vdd}
* sample phase: every reset switch open; reset phase: all closed
vsx sx 0 {sample ? 0 : vdd}
vsxb sxb 0 {sample ? vdd : 0}
vsy sy 0 {sample ? 0 : vdd}
vsyb syb 0 {sample ? vdd : 0}
vs1 s1 0 {sample ? 0 : vdd}
vs1b s1b 0 {sample ? vdd : 0}
vrf rf 0 {sample ? 0 : vdd}
vrfb rfb 0 {sample ? vdd : 0}

* the channel's analog path, broken at X
xstring vrt vrb vl vh row0 row1 row2 row3 row4 row5 row6 row7 rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 grpb0 grpb1 grpb2 grpb3 grpb4 grpb5 grpb6 grpb7 vdd vss resistor_string
xmdac vl vh xf out vcom fine0 fine1 fine2 fine3 fineb0 fineb1 fineb2 fineb3 sx sxb s1 s1b vdd vss mdac
vinject xa xf dc 0 ac {sample}
xamp xa out vcom sy syb rf rfb ib1 ib2 ib3 ib4 vdd vss vddo vsso amplifier
xbias ib1 ib2 ib3 ib4 vdd vss bias
cwire_vl vl vss 150f
cwire_vh vh vss 150f
cwire_x xf vss 20f
cwire_out out vss 200f
rload out vc 500
cload vc 0 50p

* DC paths for the operating point, open above a few hertz
* X and R float in the sample phase. 1 Gohm from OUT to X and from X to vset closes the loop at DC
* with X at COM, so OUT sits at 2 VCOM - vset, the level of the code.
.param vset={3.0 - (1.5 + (512 - code) * 2.5 / 1024)}
rdc_feedback out xf 1g
vset set 0 {vset}
rdc_set set xf 1g
rdc_hold xamp.r vcom 1g
* The gate nodes of A2 keep their refresh charge in the sample phase. 1 Gohm to Y plus the
* stored shift (VBN or VBP less the reset level of Y, which is R) holds that charge at DC.
egate_n gate_n_hold 0 vol='v(xamp.y) + v(ib4) - v(xamp.r)'
rdc_gate_n xamp.xa2.gn gate_n_hold 1g
egate_p gate_p_hold 0 vol='v(xamp.y) + v(xamp.xa2.vbp) - v(xamp.r)'
rdc_gate_p xamp.xa2.gp gate_p_hold 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = 64
reset
ac dec 40 1k 1g
let loop_gain = -v(xf) / v(xa)
let re = real(loop_gain)
let im = imag(loop_gain)
wrdata loop_sample_64.dat re im
alterparam code = 512
reset
ac dec 40 1k 1g
let loop_gain = -v(xf) / v(xa)
let re = real(loop_gain)
let im = imag(loop_gain)
wrdata loop_sample_512.dat re im
alterparam code = 960
reset
ac dec 40 1k 1g
let loop_gain = -v(xf) / v(xa)
let re = real(loop_gain)
let im = imag(loop_gain)
wrdata loop_sample_960.dat re im
* reset phase: AC on COM reaches X through S_X, and R/X = T/(1 + T) for A1 with S_Y closed
alterparam code = 512
alterparam sample = 0
reset
ac dec 40 1k 1g
let closed = v(xamp.r) / v(xa)
let loop_gain = closed / (1 - closed)
let re = real(loop_gain)
let im = imag(loop_gain)
wrdata loop_reset.dat re im
.endc
.end
