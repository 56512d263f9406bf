* video amplifier: A1 with its slew boost, A2, and the offset store with the unity-gain switch

.subckt amplifier x out vcom sy syb rf rfb ib1 ib2 ib3 ib4 vdd vss vddo vsso
xa1 x r y boostn boostp ib1 ib2 vdd vss a1
xboost x r boostn boostp ib3 vdd vss boost
xa2 y out r vcom rf rfb ib4 vdd vss vddo vsso a2
xstore y r sy syb vdd vss offset_store
.ends amplifier
