* video amplifier: A1 with its slew boost, A2, the offset store and the unity-gain switch

.subckt amplifier x out vcom sy syb rf rfb ib1 ib2 ib3 ib4 vdd vss vddo vsso
xa1 x r y boostn boostp ib1 ib2 vdd vss a1
xboost x r boostn boostp ib3 vdd vss boost
xa2 y out r vcom rf rfb ib4 vdd vss vddo vsso a2

* offset store on the inverting input
xcaz r vss cap_cmim w=25.6u l=25.6u  $ 1 pF keeps S_Y injection and leakage within budget

* unity-gain switch from Y to R
xsy y r sy syb vdd vss transmission_gate wn=1u wp=2.5u  $ PMOS 2.5 times the NMOS so that their charge on R nearly cancels
.ends amplifier
