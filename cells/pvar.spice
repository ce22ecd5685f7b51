* PROPORTIONAL VARACTOR: INVERSION-MODE NMOS PAIR
* Gates on the tank side, source and drain on vh, body on vss. Raising vh depletes the channel for
* more of each cycle, so a higher vh gives a higher frequency. The vco level couples the gates to
* the tank through cmim and biases them near vh + Vth, where the gain depends least on the corner.
.subckt pvar vh tankp tankn vss
xmp vh tankp vh vss sg13_lv_nmos w=13u l=0.5u ng=13 rfmode=1 as=2.62p ad=2.62p ps=19.24u pd=19.24u
xmn vh tankn vh vss sg13_lv_nmos w=13u l=0.5u ng=13 rfmode=1 as=2.62p ad=2.62p ps=19.24u pd=19.24u
cvh vh vss 2f                                                     $ wire estimate
.ends pvar
