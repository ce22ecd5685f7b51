* FINE BANK UNIT: NMOS CAPACITOR PAIR WITH ITS CHANNEL SWITCHED BY b
* Source and drain sit on b. b low puts the gates (on the tank, near 0.6 V) in inversion; b high
* depletes the channel and removes most of the gate capacitance, so a higher code gives a higher
* frequency. The two channels share b, so the tank current into b cancels at the fundamental.
.subckt fine_unit tankp tankn b vdd vss
xmp b tankp b vss sg13_lv_nmos w=0.4u l=0.28u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn b tankn b vss sg13_lv_nmos w=0.4u l=0.28u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends fine_unit
