* LC OSCILLATOR CORE: COMPLEMENTARY CROSS-COUPLED PAIR, MIRRORED NMOS TAIL
.subckt vco_core tankp tankn itail en vdd vss

* ENABLE
xmen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn itail en tg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtp itail enb tg vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff tg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL MIRROR
* The bias cell's 116 uA (tt) into the diode, 32 units in the tail. The swing squeezes the tail
* into triode, so far less than 32 times flows; the ratio is set for 0.8 V of swing at slow.
xmd itail itail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmt tail tg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=32 as=1.36p ad=0.76p ps=9.36u pd=4.76u
cti itail vss 2f                                                  $ wire estimate
ctail tail vss 10f                                                $ wire estimate

* CROSS-COUPLED PAIRS
xmn1 tankp tankn tail vss sg13_lv_nmos w=64u l=0.26u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xmn2 tankn tankp tail vss sg13_lv_nmos w=64u l=0.26u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xmp1 tankp tankn vdd vdd sg13_lv_pmos w=96u l=0.26u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
xmp2 tankn tankp vdd vdd sg13_lv_pmos w=96u l=0.26u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
.ends vco_core
