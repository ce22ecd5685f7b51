* FINE BANK UNIT: NMOS CAPACITOR PAIR WITH ITS CHANNEL SWITCHED BY b
* Source and drain sit on b. b low puts the gates (on the tank, near 0.6 V) in inversion; b high
* depletes the channel and removes most of the gate capacitance, so a higher code gives a higher
* frequency. The two channels share b, so the tank current into b cancels at the fundamental.
* A bank bit of 2^k units is this cell with units = 2^k: the kit's MOS subcircuit takes it as its
* own m, exactly 2^k devices in parallel with mismatch divided by the square root.
.subckt fine_unit tankp tankn b vdd vss units=1
xmp b tankp b vss sg13_lv_nmos w=0.4u l=0.28u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m={units}
xmn b tankn b vss sg13_lv_nmos w=0.4u l=0.28u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m={units}
.ends fine_unit
