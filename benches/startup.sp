* first column after supply ramps of 1 us and 20 us from 0 V
.param supply_start=0 ramp=1u reset_release=1.5u
vcom_source vcom_s 0 pwl(0 0 {ramp} 1.5)
.model vector_source d_source(input_file="$ROOT/benches/codes/startup.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp
.option method=gear klu

.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb)
tran 0.5n 22.852u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup_fast.dat v(vc) v(vcom) v(vrt) v(vrb)
alterparam ramp=20u
alterparam reset_release=20.5u
reset
tran 0.5n 22.852u 0 2n
wrdata startup_slow.dat v(vc) v(vcom) v(vrt) v(vrb)
.endc
.end
