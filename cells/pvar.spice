* PROPORTIONAL VARACTOR: INVERSION-MODE NMOS PAIR
* Gates on the tank, source and drain on vh, body on vss. Raising vh pushes the channel toward
* depletion for more of the cycle, so a higher vh gives a higher frequency.
.subckt pvar vh tankp tankn vss
xmp vh tankp vh vss sg13_lv_nmos w=16u l=0.5u ng=16 rfmode=1 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xmn vh tankn vh vss sg13_lv_nmos w=16u l=0.5u ng=16 rfmode=1 as=3.34p ad=3.04p ps=24.68u pd=22.08u
cvh vh vss 2f                                                     $ wire estimate
.ends pvar
