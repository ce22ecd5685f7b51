* COARSE BANK UNIT: CMIM PAIR, DIFFERENTIAL NMOS SWITCH
* b high opens the switch and removes the unit, so a higher code gives a higher frequency.
.subckt coarse_unit tankp tankn b vdd vss
xswitch ap an b vdd vss coarse_switch units=1
xcaps tankp tankn ap an coarse_caps
.ends coarse_unit

* CAPACITORS OF ONE UNIT
* cap_cmim declares no m, so every unit keeps its own pair.
.subckt coarse_caps tankp tankn ap an
xcp tankp ap cap_cmim w=2.83u l=2.83u                              $ 12 fF a side, band step ~11 MHz
xcn tankn an cap_cmim w=2.83u l=2.83u
.ends coarse_caps

* SWITCH, GATE DRIVE AND PLATE BIAS OF units UNITS
* A bank bit of 2^k units shares its plates: every device here is the unit's own kit device at
* m = units (the kit's MOS and rhigh subcircuits take m), and the wire estimates scale with it.
.subckt coarse_switch ap an b vdd vss units=1

* GATE DRIVE, INVERTED b
xmdn g b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m={units}
xmdp g b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={units}
cg g vss 0.5f m={units}                                           $ wire estimate

* SWITCH
* Ron about 180 ohm with half the capacitance keeps the unit's Q near 40 at 4 GHz; wider adds
* off-state junction capacitance.
xms ap g an vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u m={units}

* PLATE BIAS
* The plates are biased from b itself: 0 V when on (full gate drive), vdd when off (junctions
* reverse biased, so the least off-state capacitance). 100 kohm keeps their loss off the tank.
xrp ap b vss rhigh w=0.5u l=34u m={units}
xrn an b vss rhigh w=0.5u l=34u m={units}
cap ap vss 0.8f m={units}                                         $ wire estimate
can an vss 0.8f m={units}                                         $ wire estimate
.ends coarse_switch
