* short line across segment edges
vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {vddc})
vcom_source vcom_s 0 1.5
.model vector_source d_source(input_file="$ROOT/benches/codes/function.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp

.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb) v(xchan.x) v(xchan.xamp.r) v(xchan.xamp.y) v(out)
tran 0.5n 4.702u 0 2n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vc) v(vcom) v(vrt) v(vrb) v(xchan.x) v(xchan.xamp.r) v(xchan.xamp.y) v(out)
.endc
.end
