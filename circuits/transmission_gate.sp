* transmission gate, sg13_hv NMOS and PMOS in parallel

.subckt transmission_gate a b en enb vdd vss wn=2u wp=4u
* L at the 3.3 V rating lengths because en and enb swing over the whole supply
* junction areas for one finger with contacted source and drain (0.34 um)
xn a en b vss sg13_hv_nmos w={wn} l=0.6u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a enb b vdd sg13_hv_pmos w={wp} l=0.5u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends transmission_gate
