* output range at full-scale codes with VCOM moved toward each rail
.param supply_start={vdd} ramp=1n reset_release=31n
.include codes/range_vcom.sp
.model vector_source d_source(input_file="$ROOT/benches/codes/range.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp
.option method=gear klu

.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb)
tran 0.5n 13.552u 0 2n
set wr_singlescale
set wr_vecnames
wrdata range.dat v(vc) v(vcom) v(vrt) v(vrb)
.endc
.end
