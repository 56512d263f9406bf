* first column after supply ramps of 1 us and 20 us from 0 V
* One transient holds both: d_cosim cannot restart the RTL after a reset of the circuit.
* Supplies and references ramp from 0 V in 1 us, a line runs, then they fall to 0 V, stay off
* for 2 us and ramp again over 20 us before the second line. RST_N is held low while they move.
vprofile profile 0 pwl(0 0 1u 1 3.5u 1 4.5u 0 6.5u 0 26.5u 1)
vrst_source rst_s 0 pwl(0 0 1.5u 0 1.501u {vddc} 3.45u {vddc} 3.451u 0 27u 0 27.001u {vddc})
evcom vcom_s 0 profile 0 1.5
.model vector_source d_source(input_file="$ROOT/benches/codes/startup.txt")
.include ../circuits/channel.sp
.include channel_fixture.sp

* 1 ns steps at most: with 2 ns the fast ramp at ss_cold stopped with a timestep too small at
* 0.80 us, where VDD draws a burst of current as the circuit comes alive
.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb)
tran 0.5n 28.352u 0 1n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vc) v(vcom) v(vrt) v(vrb)
.endc
.end
