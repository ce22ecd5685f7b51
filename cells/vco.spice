* OSCILLATOR: COIL, CORE, COARSE BANK, FINE BANK, PROPORTIONAL VARACTOR
.subckt vco vh c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 dith itail en tankp tankn vdd vss

* FINE GROUPS
* Each group holds two of the previous one, so bit i is 2^i unit cells with no m= anywhere.
.subckt fine_g1 tankp tankn b vdd vss
xu tankp tankn b vdd vss fine_unit
.ends fine_g1
.subckt fine_g2 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g1
xb tankp tankn b vdd vss fine_g1
.ends fine_g2
.subckt fine_g4 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g2
xb tankp tankn b vdd vss fine_g2
.ends fine_g4
.subckt fine_g8 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g4
xb tankp tankn b vdd vss fine_g4
.ends fine_g8
.subckt fine_g16 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g8
xb tankp tankn b vdd vss fine_g8
.ends fine_g16
.subckt fine_g32 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g16
xb tankp tankn b vdd vss fine_g16
.ends fine_g32
.subckt fine_g64 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g32
xb tankp tankn b vdd vss fine_g32
.ends fine_g64
.subckt fine_g128 tankp tankn b vdd vss
xa tankp tankn b vdd vss fine_g64
xb tankp tankn b vdd vss fine_g64
.ends fine_g128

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
xc0_0 tankp tankn c0 vdd vss coarse_unit
xc1_0 tankp tankn c1 vdd vss coarse_unit
xc1_1 tankp tankn c1 vdd vss coarse_unit
xc2_0 tankp tankn c2 vdd vss coarse_unit
xc2_1 tankp tankn c2 vdd vss coarse_unit
xc2_2 tankp tankn c2 vdd vss coarse_unit
xc2_3 tankp tankn c2 vdd vss coarse_unit
xc3_0 tankp tankn c3 vdd vss coarse_unit
xc3_1 tankp tankn c3 vdd vss coarse_unit
xc3_2 tankp tankn c3 vdd vss coarse_unit
xc3_3 tankp tankn c3 vdd vss coarse_unit
xc3_4 tankp tankn c3 vdd vss coarse_unit
xc3_5 tankp tankn c3 vdd vss coarse_unit
xc3_6 tankp tankn c3 vdd vss coarse_unit
xc3_7 tankp tankn c3 vdd vss coarse_unit
xc4_0 tankp tankn c4 vdd vss coarse_unit
xc4_1 tankp tankn c4 vdd vss coarse_unit
xc4_2 tankp tankn c4 vdd vss coarse_unit
xc4_3 tankp tankn c4 vdd vss coarse_unit
xc4_4 tankp tankn c4 vdd vss coarse_unit
xc4_5 tankp tankn c4 vdd vss coarse_unit
xc4_6 tankp tankn c4 vdd vss coarse_unit
xc4_7 tankp tankn c4 vdd vss coarse_unit
xc4_8 tankp tankn c4 vdd vss coarse_unit
xc4_9 tankp tankn c4 vdd vss coarse_unit
xc4_10 tankp tankn c4 vdd vss coarse_unit
xc4_11 tankp tankn c4 vdd vss coarse_unit
xc4_12 tankp tankn c4 vdd vss coarse_unit
xc4_13 tankp tankn c4 vdd vss coarse_unit
xc4_14 tankp tankn c4 vdd vss coarse_unit
xc4_15 tankp tankn c4 vdd vss coarse_unit

* FINE BANK AND DITHER UNIT
xf0 tankp tankn f0 vdd vss fine_g1
xf1 tankp tankn f1 vdd vss fine_g2
xf2 tankp tankn f2 vdd vss fine_g4
xf3 tankp tankn f3 vdd vss fine_g8
xf4 tankp tankn f4 vdd vss fine_g16
xf5 tankp tankn f5 vdd vss fine_g32
xf6 tankp tankn f6 vdd vss fine_g64
xf7 tankp tankn f7 vdd vss fine_g128
xdith tankp tankn dith vdd vss fine_unit

* WIRE ESTIMATES
cwp tankp vss 20f                                                 $ wire estimate
cwn tankn vss 20f                                                 $ wire estimate
.ends vco
