* 1.2 V to VDD level shifter with buffered true and complement outputs

.subckt level_shifter in out outb vddc vdd vss

* input edge
* The sequencer cell's output resistance (about 1 kohm) and this capacitor make a 0.2 ns input
* edge. A sharper one couples through the pull-downs' gate-drain capacitance and drives the
* released cascode node below VSS.
xcin in vss cap_cmim w=10u l=10u  $ 154 fF

* complement input on vddc
xinp inb in vddc vddc sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ turns the 12 um pull-down on within 1 ns at 1.08 V, ss_cold
xinn inb in vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ half the PMOS, enough for the turn-off
xcb inb vss cap_cmim w=4u l=4u  $ 25 fF, slows inb as the input capacitor slows the input

* pull-downs
xn1 m1 in vss vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ 3:1 over the load PMOS with 1.08 V gate drive at ss, -20 C, 3.6 V
xn2 m2 inb vss vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ as xn1

* cascodes
* Gates on VDD, so they add little resistance to the pull-downs. A pull-down that turns on lifts
* only its cascode node, which sits near VDD less a threshold, and no longer the held-high latch
* node above VDD.
xc1 a vdd m1 vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ as wide as the pull-down, so the pair still wins at VDDC 0.95 V
xc2 b vdd m2 vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ as xc1

* keepers
* A pull-down that turns off leaves its side low but undriven until the other side falls and
* turns its load on. Each keeper holds the cascode node, and the latch node through the cascode,
* at VSS in that gap.
xk1 m1 b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ narrow, so the latch still flips at VDDC 0.95 V
xk2 m2 a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as xk1

* cross-coupled loads
xp1 a b vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long enough for pull-down and cascode to win against it and the keeper at VDDC 0.95 V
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
