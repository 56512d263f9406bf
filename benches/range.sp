* output range at full-scale codes with VCOM moved toward each rail
vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {vddc})
.include codes/range_vcom.sp
.model vector_source d_source(input_file="$ROOT/benches/codes/range.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp

.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb)
tran 0.5n 25.202u 0 2n
set wr_singlescale
set wr_vecnames
wrdata range.dat v(vc) v(vcom) v(vrt) v(vrb)
.endc
.end
