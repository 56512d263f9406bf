* 1.2 V to VDD level shifter with buffered true and complement outputs

.subckt level_shifter in out outb vddc vdd vss

* complement input on vddc
* sized to switch the 12 um pull-down within 1 ns at 1.08 V, ss_cold
xinp inb in vddc vddc sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinn inb in vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pull-downs
* 3:1 over the load PMOS with 1.08 V gate drive at ss, -20 C, 3.6 V
xn1 a in vss vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xn2 b inb vss vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* cross-coupled loads
* narrow so the pull-downs win, still charge the 30 fF nodes in about 1 ns
xp1 a b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 b a vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* out buffer
* first stage light on b, fan-out of about 8 into the output stage
xb1p c b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb1n c b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 3 pF switch gate in about 1 ns at ss_cold
xb2p out c vdd vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xb2n out c vss vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* outb buffer
xb3p d a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb3n d a vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4p outb d vdd vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xb4n outb d vss vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.ends level_shifter
