* 1.2 V to VDD level shifter with buffered true and complement outputs

.subckt level_shifter in out outb vddc vdd vss

* input edge
* The pull-down gates get a slowed edge. A sharp one couples through their gate-drain capacitance
* and lifts the held-high latch node above VDD when a pull-down turns on.
xr in slow vss rppd w=0.5u l=25u  $ 12.8 kohm, about 0.4 ns into the pull-down and inverter gates

* complement input on vddc
xinp inb slow vddc vddc sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ turns the 12 um pull-down on within 1 ns at 1.08 V, ss_cold
xinn inb slow vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ half the PMOS, enough for the turn-off
* The inverter's own gate-drain capacitance pulls inb below VSS before its PMOS turns on, while b
* still sits at VDD. The capacitor holds that dip to a few tens of millivolts.
xcb inb vss cap_cmim w=4u l=4u  $ 25 fF, about the off pull-down's gate

* pull-downs
xn1 a slow vss vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ 3:1 over the load PMOS with 1.08 V gate drive at ss, -20 C, 3.6 V
xn2 b inb vss vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ as xn1

* keepers
* A node whose pull-down turns off still floats until the other side falls and turns its load on.
* Each keeper holds it at VSS in that gap, so the pull-down's gate-drain capacitance cannot drive
* it below VSS.
xk1 a b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ narrow, so it lets the latch flip at VDDC 0.95 V
xk2 b a vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xk1

* cross-coupled loads
xp1 a b vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long enough for the pull-down to win against it and the keeper at VDDC 0.95 V
xp2 b a vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xp1

* out buffer
xb1p c b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ light on b, fan-out of about 8 into the output stage
xb1n c b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2p out c vdd vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ 3 pF switch gate in about 1 ns at ss_cold
xb2n out c vss vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* outb buffer
xb3p d a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xb1p
xb3n d a vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4p outb d vdd vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ as xb2p
xb4n outb d vss vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.ends level_shifter
