* BANG-BANG DECISION FLOP
* A NAND mutex decides which of d and ck rose first. Both inputs reach it through equal inverter
* pairs with equal loads, so its threshold sits at zero skew, without a delay to match, when both
* nets carry the same edge (in the IP ref comes from the refbuf, fb from the counter). A window
* of about 0.6 ns (tt) after each ck rising edge lets the decision into an SR latch, which then
* holds q until the next rising edge. The window keeps a later level change of d or ck out of q.

* TWO-STAGE INPUT BUFFER
* first inverter is the pfd's input inverter; second splits to the mutex and a side branch
.subckt bbflop_input in main side vdd vss
XN1 inb in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP1 inb in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN2 main inb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP2 main inb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN3 side inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 side inb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* wire estimate
C1 inb vss 1f
C2 main vss 1f
.ends bbflop_input

* MUTEX HALF
* nand of the request and the other half, then a filter that stays low while the pair is
* metastable: its pmos source is the other half's node, so it conducts only once they part
.subckt bbflop_mutex req own other grant vdd vss
XN1 own other n1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN2 n1 req vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP1 own other vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP2 own req vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP3 grant own other vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN3 grant own vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* wire estimate
C1 own vss 1f
.ends bbflop_mutex

* WINDOWED LATCH INPUT
* nand of ck, delayed inverted ck and one grant
.subckt bbflop_gate win winb grant out vdd vss
XN1 out grant n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN2 n1 win n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN3 n2 winb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP1 out grant vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP2 out win vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP3 out winb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
.ends bbflop_gate

.subckt bbflop d ck q qb vdd vss

* INPUTS
Xind d dm dside vdd vss bbflop_input
Xinck ck cm win vdd vss bbflop_input
* dummy for the window delay's first gate, to keep the two input branches equal
XN1 vss dside vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP1 vdd dside vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN2 vss dside vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XP2 vdd dside vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* MUTEX
Xmd dm ad ac gd vdd vss bbflop_mutex
Xmc cm ac ad gc vdd vss bbflop_mutex

* WINDOW
* three long-channel inverters set the window: about 0.6 ns at tt
XN3 w1 win vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 w1 win vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN4 w2 w1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP4 w2 w1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN5 winb w2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP5 winb w2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
C1 w1 vss 5f
C2 w2 vss 5f

* SR LATCH
Xsd win winb gd setb vdd vss bbflop_gate
Xsc win winb gc rstb vdd vss bbflop_gate
XN6 qi qib n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN7 n1 setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP6 qi qib vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP7 qi setb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN8 qib qi n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN9 n2 rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP8 qib qi vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP9 qib rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* OUTPUTS
XN10 q qib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP10 q qib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN11 qb qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP11 qb qi vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* wire estimate
C3 setb vss 1f
C4 rstb vss 1f
C5 qi vss 1f
C6 qib vss 1f
.ends bbflop
