* constant-gm bias with four PMOS current outputs, 5 uA each and 7 uA for A1

.subckt bias ib1 ib2 ib3 ib4 vdd vss

* NMOS pair and resistor
* 1:4 pair with 4 um lengths for matching, 5 uA per branch at tt
xn1 n1 ngate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 n2 ngate sense vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 28 kohm sets 5.0 uA at tt
xr sense vss vss rppd w=1u l=109u

* NMOS cascodes
xn1c ngate ncasc n1 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2c pcasc ncasc n2 vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 100 kohm drops 0.5 V, which keeps the pair in saturation below its cascode
xrn ncasc ngate vss rppd w=0.5u l=194u

* PMOS mirror and cascodes
* W/L 2 gives about 1.1 V source-gate at 5 uA, small gates for a fast start
xp1 p1 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1c ncasc pcasc p1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 p2 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2c pgate pcasc p2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 100 kohm, 0.5 V of drain room for the mirror
xrp pgate pcasc vss rppd w=0.5u l=194u

* start-up
* The two diodes conduct only while pcasc sits more than two thresholds above ncasc,
* which happens in the zero-current state. Once the core runs, the drops across the
* 100 kohm resistors close that window to 0.5 V or less, so the branch is cut off.
* wide so the start is quick at ss_cold, its leakage stays below 1 fA at ff_hot
xsp mid mid pcasc vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsn mid mid ncasc vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* outputs
* same size as the core mirror for a 1:1 copy, cascoded for about 20 Gohm
* ib1 is 7:5 of the core, 7 uA, so A1 keeps a 16 MHz crossover with its drawn wiring when fast
* MOS meet slow passives (gm falls as 1/R and the load rises with C)
xo1 o1 pgate vdd vdd sg13_hv_pmos w=5.6u l=2u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
xo1c ib1 pcasc o1 vdd sg13_hv_pmos w=5.6u l=1u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
xo2 o2 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo2c ib2 pcasc o2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo3 o3 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo3c ib3 pcasc o3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo4 o4 pgate vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo4c ib4 pcasc o4 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bias
