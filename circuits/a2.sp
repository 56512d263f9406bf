* output stage A2 with level-shift caps, refresh, Y clamp and replica bias

.subckt a2 y out r vcom rf rfb vbn vdd vss vddo vsso

* output devices
xnout out gn vsso vss sg13_hv_nmos w=200u l=0.6u ng=20 as=41p ad=38p ps=228.2u pd=207.6u  $ 48 uA in moderate inversion, 2.6 mA peak sink within the clamped swing at tt
xpout out gp vddo vddo sg13_hv_pmos w=600u l=0.5u ng=60 as=117p ad=114p ps=643.4u pd=622.8u  $ 48 uA at 0.8 uA per 10 um, 2.3 mA peak source within the clamped swing at tt

* level-shift caps, top plate on the held gate node
* Units, since the kit's MIM cell stops at 30 um a side. Each gate node is kicked by its own
* device's drain overlap when OUT moves, so the NMOS node gets more capacitance than its gate
* needs: with 1.6 pF its share was 2.5 times the PMOS node's, and the standing current rose from
* 51 uA to 65 uA between OUT at 1.5 V and at 2.5 V.
xcn0 gn y cap_cmim w=26u l=16.25u  $ 5.3 pF in all, about 17 times the NMOS gate
xcn1 gn y cap_cmim w=26u l=26u
xcn2 gn y cap_cmim w=26u l=16.25u
xcn3 gn y cap_cmim w=26u l=26u
xcn4 gn y cap_cmim w=26u l=26u
xcn5 gn y cap_cmim w=26u l=26u
xcp0 gp y cap_cmim w=27u l=26u  $ 4.2 pF in all, about 4.5 times the PMOS gate
xcp1 gp y cap_cmim w=27u l=26u
xcp2 gp y cap_cmim w=27u l=26u
xcp3 gp y cap_cmim w=27u l=26u

* refresh switches
xrn gn rf vbn vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NMOS on the NMOS gate node so its junctions stay reverse-biased
xrp gp rfb vbp vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ PMOS on the PMOS gate node for the same reason
* half-size dummies on the gate nodes, driven in antiphase, take back the switches' charge
xrn_dummy gn rfb gn vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp_dummy gp rf gp vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica stack at 1:5 with its midpoint servoed to vcom
* Replica mismatch is what S1 carries during the reset. Each replica is drawn as two halves, one
* at each end of its output device's row, so that a linear gradient cancels.
xnrep mid vbn vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u  $ 10 um fingers as in the output NMOS
xprep mid vbp vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12 as=28.8p ad=22.8p ps=165.76u pd=124.56u  $ 10 um fingers as in the output PMOS
xnref vbn vbn vss vss sg13_hv_nmos w=27.5u l=0.6u ng=2 as=9.35p ad=5.225p ps=56.36u pd=28.26u  $ sets VBN at 5 uA so that the output runs at 48 uA with its drain at vcom
xpref vbp vbp vdd vdd sg13_hv_pmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ diode for VBP, fed by the servo, 1 uA
xsink vbp servo vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ servo output current into the VBP diode

* servo loop compensation
* The loop capacitor sits behind a series rppd, which puts a zero below the crossover. The
* resistor is on the servo side, so the capacitor's plate parasitics sit on its quiet end.
xrz0 servo z1 vss rppd w=0.5u l=25u  $ six 25 um fingers, 78 kohm in all: the zero sits near 1.1 MHz
xrz1 z1 z2 vss rppd w=0.5u l=25u
xrz2 z2 z3 vss rppd w=0.5u l=25u
xrz3 z3 z4 vss rppd w=0.5u l=25u
xrz4 z4 z5 vss rppd w=0.5u l=25u
xrz5 z5 sz vss rppd w=0.5u l=25u
xcs0 sz vss cap_cmim w=25u l=25u  $ 1.9 pF in two units, as much as the start-up leaves room for
xcs1 sz vss cap_cmim w=25u l=25u

* servo amplifier
* PMOS inputs with an NMOS mirror, so the mirror diode and the servo output sit at
* nearly the same voltage and the systematic offset stays small. The source resistors cut the
* transconductance to about a quarter of the bare pair's, which keeps the crossover near 12 MHz
* with the replicas at 1:5, while the tail can still slew the loop capacitor.
xtail stail pbias vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.9 uA tail, half the bias diode
xsa sa vcom sta stail sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ input on vcom
xrsa0 stail a1 vss rppd w=0.5u l=25u  $ 16 fingers of 25 um, 208 kohm of source resistance
xrsa1 a1 a2 vss rppd w=0.5u l=25u
xrsa2 a2 a3 vss rppd w=0.5u l=25u
xrsa3 a3 a4 vss rppd w=0.5u l=25u
xrsa4 a4 a5 vss rppd w=0.5u l=25u
xrsa5 a5 a6 vss rppd w=0.5u l=25u
xrsa6 a6 a7 vss rppd w=0.5u l=25u
xrsa7 a7 a8 vss rppd w=0.5u l=25u
xrsa8 a8 a9 vss rppd w=0.5u l=25u
xrsa9 a9 a10 vss rppd w=0.5u l=25u
xrsa10 a10 a11 vss rppd w=0.5u l=25u
xrsa11 a11 a12 vss rppd w=0.5u l=25u
xrsa12 a12 a13 vss rppd w=0.5u l=25u
xrsa13 a13 a14 vss rppd w=0.5u l=25u
xrsa14 a14 a15 vss rppd w=0.5u l=25u
xrsa15 a15 sta vss rppd w=0.5u l=25u
xsb servo mid stb stail sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ input on the replica midpoint
xrsb0 stail b1 vss rppd w=0.5u l=25u  $ the same on the midpoint side
xrsb1 b1 b2 vss rppd w=0.5u l=25u
xrsb2 b2 b3 vss rppd w=0.5u l=25u
xrsb3 b3 b4 vss rppd w=0.5u l=25u
xrsb4 b4 b5 vss rppd w=0.5u l=25u
xrsb5 b5 b6 vss rppd w=0.5u l=25u
xrsb6 b6 b7 vss rppd w=0.5u l=25u
xrsb7 b7 b8 vss rppd w=0.5u l=25u
xrsb8 b8 b9 vss rppd w=0.5u l=25u
xrsb9 b9 b10 vss rppd w=0.5u l=25u
xrsb10 b10 b11 vss rppd w=0.5u l=25u
xrsb11 b11 b12 vss rppd w=0.5u l=25u
xrsb12 b12 b13 vss rppd w=0.5u l=25u
xrsb13 b13 b14 vss rppd w=0.5u l=25u
xrsb14 b14 b15 vss rppd w=0.5u l=25u
xrsb15 b15 stb vss rppd w=0.5u l=25u
xla sa sa vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load, long because the source resistors refer its mismatch to the input three times over
xlb servo sa vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load

* start-up of the servo
* After power-up the tail alone would take microseconds to charge the loop capacitor. This
* PMOS conducts only while the midpoint is a threshold below vcom, which never happens once
* the servo has settled, and charges the servo node from vcom until the replicas conduct.
xboost servo mid vcom vcom sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ some microamperes at start-up

* Y clamp
* Each clamp device matches the output device of its own type at the quiescent density,
* so its turn-on follows the quiescent gate drive over process.
xch vss gh y y sg13_hv_pmos w=140u l=0.5u ng=10 as=30.8p ad=26.6p ps=172.4u pd=143.8u  $ own well, 12 uA at the quiescent density of the output PMOS
xcl vdd gl y vss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one finger, so that Y clamps about 10 mV lower for more PMOS drive

* high clamp gate about 0.1 V below R
* The two devices share a source, so the body effect cancels and only the density ratio sets the shift.
xga vdd r ghs vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 3 uA, 3 uA per um
xgb gh gh ghs vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 1 uA, 0.05 uA per um
xgs gh pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1 uA into the diode
xgk ghs vbn vss vss sg13_hv_nmos w=21u l=0.6u ng=1 as=7.14p ad=7.14p ps=42.68u pd=42.68u  $ 4 uA sink
xgc gh vss cap_cmim w=15u l=15u  $ 0.34 pF holds GH against the clamp's gate coupling

* low clamp gate one PMOS drop above R
* GL starts from 0 V at power-up and only its source current lifts it. While it climbs it
* couples onto R through xfl, so it must reach its level before the first S_Y opens, which
* takes 1 uA at ss_cold where the bias comes up last.
xfl vss r gl gl sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u  $ 1 uA at low density, about 0.5 V above R
xfs gl pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1 uA into the follower, 3 V/us on the 0.34 pF
xlc gl vss cap_cmim w=15u l=15u  $ 0.34 pF holds GL against the clamp's gate coupling

* PMOS bias for the servo and clamp branches
xpb pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ PMOS bias diode
xnb pbias vbn vss vss sg13_hv_nmos w=5.2u l=0.6u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u  $ 1 uA from VBN
.ends a2
