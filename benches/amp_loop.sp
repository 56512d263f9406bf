* amplifier alone: sample-phase loop gain with the panel load and a feedback factor of one half

* supplies, COM and the reset switches open
vdd_source vdd 0 {vdd}
vddo_source vddo 0 {vdd}
vss_source vss 0 0
vsso_source vsso 0 0
vcom_source vcom_s 0 1.5
rcom vcom_s vcom 50
vsy sy 0 0
vsyb syb 0 {vdd}
vrf rf 0 0
vrfb rfb 0 {vdd}

* amplifier with its bias
xbias ib1 ib2 ib3 ib4 vdd vss bias
xamp xa out vcom sy syb rf rfb ib1 ib2 ib3 ib4 vdd vss vddo vsso amplifier
.include ../circuits/bias.sp

* feedback and input capacitors of 16 units each, broken at X
xfeedback0 xf out cap_cmim w=19.2u l=19.2u
xfeedback1 xf out cap_cmim w=19.2u l=19.2u
xfeedback2 xf out cap_cmim w=19.2u l=19.2u
xfeedback3 xf out cap_cmim w=19.2u l=19.2u
xinput0 xf vcom cap_cmim w=19.2u l=19.2u
xinput1 xf vcom cap_cmim w=19.2u l=19.2u
xinput2 xf vcom cap_cmim w=19.2u l=19.2u
xinput3 xf vcom cap_cmim w=19.2u l=19.2u
vinject xa xf dc 0 ac 1
cwire_x xf vss 20f
cwire_out out vss 200f
rload out vc 500
cload vc 0 50p

* DC paths for the operating point, open above a few hertz
* 1 Gohm from OUT to X and from X to COM hold X and OUT at COM, R is held at COM, and the gate
* nodes of A2 keep their refresh shift (VBN or VBP less the reset level of Y, which is R).
rdc_feedback out xf 1g
rdc_set vcom xf 1g
rdc_hold xamp.r vcom 1g
egate_n gate_n_hold 0 vol='v(xamp.y) + v(ib4) - v(xamp.r)'
rdc_gate_n xamp.xa2.gn gate_n_hold 1g
egate_p gate_p_hold 0 vol='v(xamp.y) + v(xamp.xa2.vbp) - v(xamp.r)'
rdc_gate_p xamp.xa2.gp gate_p_hold 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let loop_gain = -v(xf) / v(xa)
let re = real(loop_gain)
let im = imag(loop_gain)
wrdata loop_amplifier.dat re im
.endc
.end
