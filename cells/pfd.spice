* TRI-STATE PHASE-FREQUENCY DETECTOR

* RESETTABLE EDGE FLOP, D TIED HIGH
* A static master-slave flop: the master is set while clk is low and cleared by rstb, the slave
* follows it while clk is high and is cleared by rst. A reset that arrives while clk is high
* clears the master too, so q cannot set again before the next rising edge.
.subckt pfd_flop clk q vdd vss rst rstb

* input inverter, same size in bbflop so that both cells load ref and fb alike
XN1 ckb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP1 ckb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN2 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP2 ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* MASTER
* pull-up stands in for the D=1 transfer gate
XP3 ma ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* nand of ma and rstb
XN4 mbar ma n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN5 n1 rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4 mbar ma vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP5 mbar rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* weak keeper inverter, closed while clk is high
XN6 mf mbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP6 mf mbar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN7 ma ck mf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP7 ma ckb mf vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SLAVE
* transfer gate, open while clk is high
XN8 sa ck mbar vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP8 sa ckb mbar vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* nor of sa and rst
XN9 q sa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN10 q rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP9 n2 sa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP10 q rst n2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* weak keeper inverter, closed while clk is low
XN11 qn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP11 qn q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN12 sa ckb qn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP12 sa ck qn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire estimate
C1 ck vss 1f
C2 ckb vss 1f
C3 sa vss 0.5f
C4 q vss 1f
.ends pfd_flop

* OUTPUT PAIR
* out through two inverters, outb through an always-on transfer gate and one inverter, so the
* complementary switch gates of the pump cross within a few picoseconds
.subckt pfd_drive q out outb vdd vss
XN1 qa q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP1 qa q vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XN2 out qa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP2 out qa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN3 qt vdd q vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP3 qt vss q vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XN4 outb qt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4 outb qt vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wire estimate
C1 qa vss 0.5f
C2 qt vss 0.5f
.ends pfd_drive

.subckt pfd ref fb up upb dn dnb vdd vss

* FLOPS
Xref ref qup vdd vss rst rstb pfd_flop
Xfb fb qdn vdd vss rst rstb pfd_flop

* RESET
* nand of both flop outputs, two half stacks with the inputs swapped so qup and qdn see equal loads
XN1 r0 qup n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN2 n1 qdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN8 r0 qdn n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN9 n2 qup vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1 r0 qup vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP2 r0 qdn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* one delay stage holds the reset at or above 150 ps at the fast corner
XN3 r1 r0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 r1 r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* last stages drive both flops
XN6 rstb r1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP6 rstb r1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN7 rst rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP7 rst rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* wire estimate
C1 r0 vss 1f
C2 rst vss 2f
C3 rstb vss 2f

* OUTPUTS
Xup qup up upb vdd vss pfd_drive
Xdn qdn dn dnb vdd vss pfd_drive
.ends pfd
