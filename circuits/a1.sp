* input stage A1, folded cascode with NMOS inputs and boosted tail and folding sources

.subckt a1 inp inn out boostn boostp ibtail ibcas vdd vss

* bias
xdt ibtail ibtail vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail mirror diode, 7 uA from the bias
xdf pfold ibtail vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 3.5 uA into the folding diode
xdc pcas ibtail vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 3.5 uA into the cascode diode
xpf pfold pfold vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ folding mirror diode
xpc pcas pcas vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ PMOS cascode bias, about one saturation voltage below the folding node
xnc ibcas ibcas vss vss sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NMOS cascode bias from its own 5 uA

* input pair
xin1 fold1 inp tail vss sg13_hv_nmos w=64u l=0.6u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ 21 uA each at 0.33 uA per um, near weak inversion
xin2 fold2 inn tail vss sg13_hv_nmos w=64u l=0.6u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ same as xin1
xtail tail ibtail vss vss sg13_hv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ 42 uA tail

* folding sources
xf1 fold1 pfold vdd vdd sg13_hv_pmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  $ 30.8 uA, 9.8 uA left for the cascode branch
xf2 fold2 pfold vdd vdd sg13_hv_pmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  $ same as xf1

* cascodes
xc1 mirror pcas fold1 vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 9.8 uA
xc2 out pcas fold2 vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ same as xc1
xc3 mirror ibcas bot1 vss sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 9.8 uA
xc4 out ibcas bot2 vss sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as xc3
xm1 bot1 mirror vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ wide-swing mirror, gates on the cascode drain
xm2 bot2 mirror vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as xm1

* boost devices, driven by As1
xbt tail boostn vss vss sg13_hv_nmos w=30u l=0.6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u  $ extra tail current, 30 times the As1 output above its threshold
xbf1 fold1 boostp vdd vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u  $ extra folding current, equal to the extra tail
xbf2 fold2 boostp vdd vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u  $ same as xbf1
.ends a1
