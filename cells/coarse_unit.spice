* COARSE BANK UNIT: CMIM PAIR, DIFFERENTIAL NMOS SWITCH
* b high opens the switch and removes the unit, so a higher code gives a higher frequency.
.subckt coarse_unit tankp tankn b vdd vss

* GATE DRIVE, INVERTED b
xmdn g b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdp g b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cg g vss 0.5f                                                     $ wire estimate

* CAPACITORS
xcp tankp ap cap_cmim w=4.0u l=4.0u                                $ 24 fF a side
xcn tankn an cap_cmim w=4.0u l=4.0u

* SWITCH
* Ron about 90 ohm keeps the unit's Q near 40 at 4 GHz; wider adds off-state junction capacitance.
xms ap g an vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* PLATE BIAS
* The plates are biased from b itself: 0 V when on (full gate drive), vdd when off (junctions
* reverse biased, so the least off-state capacitance). 100 kohm keeps their loss off the tank.
xrp ap b vss rhigh w=0.5u l=34u
xrn an b vss rhigh w=0.5u l=34u
cap ap vss 0.8f                                                   $ wire estimate
can an vss 0.8f                                                   $ wire estimate
.ends coarse_unit
