* one 52 us line of alternating codes 100 and 920
vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {vddc})
vcom_source vcom_s 0 1.5
.model vector_source d_source(input_file="$ROOT/benches/codes/line.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp

.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb) i(vdd_source) i(vddo_source) i(vddc_source) i(vrt_source)
tran 0.5n 52.102u 0 2n
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vc) v(vcom) v(vrt) v(vrb) i(vdd_source) i(vddo_source) i(vddc_source) i(vrt_source)
.endc
.end
