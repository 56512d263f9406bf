* channel testbench fixture

* Gear integration with KLU for every transient of the channel. X and R are high-impedance held
* nodes, and with the default vntol Newton leaves a residue on them that builds up over a line.
.option method=gear klu vntol=1e-8

* operating point aids
* Some mismatch samples at ss_cold failed gmin and source stepping, and a transient start left the
* loop railed. A2's servo midpoint starts at VCOM, the level that the servo holds, and every node
* gets 10 Tohm to ground, which takes at most 0.4 pA and moves a held node by microvolts over a
* line. The schematic and the extracted amplifier name the midpoint differently, and ngspice skips
* the name that is missing.
.nodeset v(xchan.xamp.xa2.mid)=1.5 v(xchan.xamp.xa2_mid)=1.5
.option rshunt=1e13

* supplies through 1 ohm, scaled by the deck's profile node (1 V for full supplies)
evdd vdd_e 0 profile 0 {vdd}
vdd_source vdd_s vdd_e 0
rdd vdd_s vdd 1
evddo vddo_e 0 profile 0 {vdd}
vddo_source vddo_s vddo_e 0
rddo vddo_s vddo 1
evddc vddc_e 0 profile 0 {vddc}
vddc_source vddc_s vddc_e 0
rddc vddc_s vddc 1
vss_source vss_s 0 0
rss vss_s vss 1
vsso_source vsso_s 0 0
rsso vsso_s vsso 1

* string ends through 50 ohm
evrt vrt_e 0 profile 0 2.75
vrt_source vrt_s vrt_e 0
rrt vrt_s vrt 50
evrb vrb_e 0 profile 0 0.25
vrb_source vrb_s vrb_e 0
rrb vrb_s vrb 50
rcom vcom_s vcom 50

* CLK reaches only the sequencer's RTL, so it stays a digital event, 10 ps after each edge as a
* bridge would give it. Four breakpoints a period on an analog clock cost 14 % of the line bench.
aclock [clk_edges] clock_source
.model clock_source d_source(input_file="$ROOT/benches/codes/clock.txt")
aclock_input clk_edges clk_d clock_input
.model clock_input d_buffer(rise_delay=10p fall_delay=10p)

* reset and vectors through 100 ohm with 1 ns edges; RST_N comes from the deck
rrst rst_s rst_n 100
avectors [line_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] vector_source
avector_drive [line_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [line_s code9_s code8_s code7_s code6_s code5_s code4_s code3_s code2_s code1_s code0_s] input_edges
.model input_edges dac_bridge(out_low=0 out_high={vddc} t_rise=1n t_fall=1n)
rline line_s line 100
rcode9 code9_s code9 100
rcode8 code8_s code8 100
rcode7 code7_s code7 100
rcode6 code6_s code6 100
rcode5 code5_s code5 100
rcode4 code4_s code4 100
rcode3 code3_s code3 100
rcode2 code2_s code2 100
rcode1 code1_s code1 100
rcode0 code0_s code0 100

* sequencer RTL under Icarus
asample [rst_n line code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [rst_n_d line_q code9_q code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q] input_sampler
.model input_sampler adc_bridge(in_low={vddc/2} in_high={vddc/2} rise_delay=10p fall_delay=10p)
asequencer [clk_d rst_n_d line_q code9_q code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q]
+ [rf_d s1_d sy_d sx_d fine3_d fine2_d fine1_d fine0_d grp7_d grp6_d grp5_d grp4_d grp3_d grp2_d grp1_d grp0_d
+ row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* sequencer outputs as sg13g2_buf_2 drivers: 1 kohm from the Liberty transition slope
* The RTL's outputs read 0 while the operating point is solved, which would leave X, R and the
* gate nodes of A2 floating. Until 1 ns a bench switch holds the inputs that RST_N drives high at
* VDDC, so the operating point is the reset state that the RTL then holds.
vpower_on power_on 0 pwl(0 1 1n 1 1.1n 0)
.model power_on_hold sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
spower_rf rf vddc power_on 0 power_on_hold
spower_s1 s1 vddc power_on 0 power_on_hold
spower_sy sy vddc power_on 0 power_on_hold
spower_sx sx vddc power_on 0 power_on_hold
spower_grp4 grp4 vddc power_on 0 power_on_hold
spower_row0 row0 vddc power_on 0 power_on_hold
aoutputs [rf_d s1_d sy_d sx_d fine3_d fine2_d fine1_d fine0_d grp7_d grp6_d grp5_d grp4_d grp3_d grp2_d grp1_d grp0_d
+ row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d]
+ [rf_o s1_o sy_o sx_o fine3_o fine2_o fine1_o fine0_o grp7_o grp6_o grp5_o grp4_o grp3_o grp2_o grp1_o grp0_o
+ row7_o row6_o row5_o row4_o row3_o row2_o row1_o row0_o] cell_outputs
.model cell_outputs dac_bridge(out_low=0 out_high={vddc} t_rise=50p t_fall=50p)
rdrive_rf rf_o rf 1k
rdrive_s1 s1_o s1 1k
rdrive_sy sy_o sy 1k
rdrive_sx sx_o sx 1k
rdrive_fine3 fine3_o fine3 1k
rdrive_fine2 fine2_o fine2 1k
rdrive_fine1 fine1_o fine1 1k
rdrive_fine0 fine0_o fine0 1k
rdrive_grp7 grp7_o grp7 1k
rdrive_grp6 grp6_o grp6 1k
rdrive_grp5 grp5_o grp5 1k
rdrive_grp4 grp4_o grp4 1k
rdrive_grp3 grp3_o grp3 1k
rdrive_grp2 grp2_o grp2 1k
rdrive_grp1 grp1_o grp1 1k
rdrive_grp0 grp0_o grp0 1k
rdrive_row7 row7_o row7 1k
rdrive_row6 row6_o row6 1k
rdrive_row5 row5_o row5 1k
rdrive_row4 row4_o row4 1k
rdrive_row3 row3_o row3 1k
rdrive_row2 row2_o row2 1k
rdrive_row1 row1_o row1 1k
rdrive_row0 row0_o row0 1k

* channel
xchan vdd vss vddo vsso vddc vrt vrb vcom out row0 row1 row2 row3 row4 row5 row6 row7
+ grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 fine0 fine1 fine2 fine3 sx sy s1 rf channel

* column load, 500 ohm and 50 pF
rload out vc 500
cload vc 0 50p
