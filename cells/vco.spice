* OSCILLATOR: COIL, CORE, COARSE BANK, FINE BANK, PROPORTIONAL VARACTOR
.subckt vco vh c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 dith itail en tankp tankn vdd vss

* COARSE CAPACITOR GROUPS
* Each group holds two of the previous one, so bit k keeps its 2^k cmim pairs as their own
* instances; the switches of bit k are one coarse_switch of 2^k units.
.subckt coarse_caps2 tankp tankn ap an
xa tankp tankn ap an coarse_caps
xb tankp tankn ap an coarse_caps
.ends coarse_caps2
.subckt coarse_caps4 tankp tankn ap an
xa tankp tankn ap an coarse_caps2
xb tankp tankn ap an coarse_caps2
.ends coarse_caps4
.subckt coarse_caps8 tankp tankn ap an
xa tankp tankn ap an coarse_caps4
xb tankp tankn ap an coarse_caps4
.ends coarse_caps8
.subckt coarse_caps16 tankp tankn ap an
xa tankp tankn ap an coarse_caps8
xb tankp tankn ap an coarse_caps8
.ends coarse_caps16

* COIL
* Pi model of a 2.0 nH differential coil, Q = 10 at 4 GHz from its series resistance, with
* port capacitance to the substrate and the substrate's loss. The kit has no inductor model.
lcoil tankp coilm 2n
rcoil coilm tankn 5.0
cportp tankp subp 30f
rsubp subp vss 300
cportn tankn subn 30f
rsubn subn vss 300

* FIXED CAPACITANCE
* Holds band 16 at fine code 128 near 3.92 GHz at tt. The coarse bank spans only what the
* corners need (3.66..4.22 GHz at tt), so that the divider need not count above 1.05 x fmax.
xcfix tankp tankn cap_cmim w=10.2u l=10.2u                        $ about 155 fF

* CORE
xcore tankp tankn itail en vdd vss vco_core

* VARACTOR
* The gates are AC coupled and biased at 0.875 vdd, about vh + Vth, so the swing crosses the C-V
* step near its middle. Tied to the tank directly they sat at the tank's CM (0.62..0.75 V over the
* corners) and Kvp moved from 69 to 117 MHz/V; coupled, it stays within 102..112 MHz/V.
xpvar vh varp varn vss pvar
xccp tankp varp cap_cmim w=14u l=14u                               $ 294 fF, 2.5x the varactor
xccn tankn varn cap_cmim w=14u l=14u
xrbp varp vb vss rhigh w=0.5u l=7u                                 $ about 20 kohm
xrbn varn vb vss rhigh w=0.5u l=7u
xrb1 vdd vb vss rhigh w=0.5u l=6.8u                                $ 1:7 divider, 7 uA
xrb2 vb vss vss rhigh w=0.5u l=47u
xcb vb vss cap_cmim w=8u l=8u
cvp varp vss 2f                                                   $ wire estimate
cvn varn vss 2f                                                   $ wire estimate

* COARSE BANK
xc0 tankp tankn c0 vdd vss coarse_unit
xc1s ap1 an1 c1 vdd vss coarse_switch units=2
xc1c tankp tankn ap1 an1 coarse_caps2
xc2s ap2 an2 c2 vdd vss coarse_switch units=4
xc2c tankp tankn ap2 an2 coarse_caps4
xc3s ap3 an3 c3 vdd vss coarse_switch units=8
xc3c tankp tankn ap3 an3 coarse_caps8
xc4s ap4 an4 c4 vdd vss coarse_switch units=16
xc4c tankp tankn ap4 an4 coarse_caps16

* FINE BANK AND DITHER UNIT
* Bit k is 2^k unit cells, the unit's own kit devices at m = 2^k.
xf0 tankp tankn f0 vdd vss fine_unit units=1
xf1 tankp tankn f1 vdd vss fine_unit units=2
xf2 tankp tankn f2 vdd vss fine_unit units=4
xf3 tankp tankn f3 vdd vss fine_unit units=8
xf4 tankp tankn f4 vdd vss fine_unit units=16
xf5 tankp tankn f5 vdd vss fine_unit units=32
xf6 tankp tankn f6 vdd vss fine_unit units=64
xf7 tankp tankn f7 vdd vss fine_unit units=128
xdith tankp tankn dith vdd vss fine_unit units=1

* WIRE ESTIMATES
cwp tankp vss 20f                                                 $ wire estimate
cwn tankn vss 20f                                                 $ wire estimate
.ends vco
