* slew boost As1, an offset amplifier on the larger and smaller of its two inputs

.subckt boost inp inn boostn boostp ib vdd vss

* bias
xd ib ib vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 5 uA in, long so that the threshold and tail currents match
xdp pb ib vss vss sg13_hv_nmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA into the PMOS diode
xpd pb pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS bias diode, 1 uA

* inputs shifted down one NMOS drop before the minimum selector
xfp inpd inp vdd vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA in weak inversion, source near 0.7 V like the maximum selector
xfn innd inn vdd vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ same as xfp
xkp inpd ib vss vss sg13_hv_nmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA sink
xkn innd ib vss vss sg13_hv_nmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA sink

* maximum selector, the larger input carries the whole 1 uA
xmp vdd inp max vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ matches xfp in size and current
xmn vdd inn max vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ same as xmp
xmk max ib vss vss sg13_hv_nmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA sink
xsh vss max maxs maxs sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ lifts the maximum one PMOS drop, own well
xshs maxs pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA

* minimum selector, PMOS in own wells on the shifted inputs
xnp vss inpd min min sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ matches xsh in size and current
xnn vss innd min min sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ same as xnp
xns min pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA

* offset amplifier
* The minimum side is 8 times wider and the output trips when the maximum side passes
* the threshold current, which puts the built-in offset near 100 mV at 27 C.
xoa boostp maxs otail vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ maximum side
xob vdd min otail vss sg13_hv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ minimum side, 8 times xoa
xot otail ib vss vss sg13_hv_nmos w=12.8u l=4u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u  $ 4 uA tail
xth boostp pb vdd vdd sg13_hv_pmos w=7.5u l=4u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u  $ 1.9 uA threshold, the diode takes only the current above it

* output mirrors
xop boostp boostp vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ diode for the folding boost devices in A1
xon boostn boostp vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ copy into the tail boost diode
xnd boostn boostn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ diode for the tail boost device in A1
xbl boostn ib vss vss sg13_hv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 40 nA bleed so that boostn sits at vss at rest rather than floating
.ends boost
