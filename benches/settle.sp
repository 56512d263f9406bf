* settling of 2 V steps between codes 100 and 920
vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {vddc})
vcom_source vcom_s 0 1.5
.model vector_source d_source(input_file="$ROOT/benches/codes/settle.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp
* every MOS terminal of the channel, for the device voltages
.include codes/settle_saves.sp

.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb) i(vddo_source)
tran 0.5n 2.302u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vc) v(vcom) v(vrt) v(vrb) i(vddo_source)
write settle_nodes.raw
.endc
.end
