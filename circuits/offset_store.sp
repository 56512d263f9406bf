* A1's offset store on R, with the unity-gain switch and its charge dummies

.subckt offset_store y r sy syb vdd vss

* offset store
xcaz r vss cap_cmim w=25.6u l=25.6u  $ 1 pF keeps S_Y injection and leakage within budget

* unity-gain switch from Y to R
xsy y r sy syb vdd vss transmission_gate wn=1u wp=2.5u

* half-size dummies on R, driven in antiphase
* Each takes back its own device's half of the channel charge, so the cancellation holds at every
* supply. The NMOS and PMOS charges alone scale differently with VDD.
xdummy_n r syb r vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdummy_p r sy r vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
.ends offset_store
