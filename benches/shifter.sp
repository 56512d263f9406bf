* level shifter delay into the S1 switch gates
.param cload=3p
vdd_source vdd 0 {vdd}
vddc_source vddc 0 {vddc}
* sequencer output: sg13g2_buf_2 as a 50 ps edge behind 1 kohm
vin_source in_s 0 pulse(0 {vddc} 20n 50p 50p 40n 80n)
rdrive in_s in 1k
xshift in out outb vddc vdd 0 level_shifter
cout out 0 {cload}
coutb outb 0 {cload}
* mid-swing thresholds for the measures
ehalf_c half_c 0 vddc 0 0.5
ehalf half 0 vdd 0 0.5
.option method=gear klu

.control
set num_threads=1
tran 10p 100n 0 50p
let in_mid = v(half_c)[0]
let out_mid = v(half)[0]
meas tran out_rise trig v(in) val=$&in_mid rise=1 targ v(out) val=$&out_mid rise=1
meas tran outb_fall trig v(in) val=$&in_mid rise=1 targ v(outb) val=$&out_mid fall=1
meas tran out_fall trig v(in) val=$&in_mid fall=1 targ v(out) val=$&out_mid fall=1
meas tran outb_rise trig v(in) val=$&in_mid fall=1 targ v(outb) val=$&out_mid rise=1
let worst = max(max(out_rise, outb_fall), max(out_fall, outb_rise)) * 1e9
echo "delay_ns = $&worst"
.endc
.end
