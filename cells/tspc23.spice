* TSPC 2/3 dual-modulus prescaler fed from the tank nodes
.subckt tspc23 clkp clkn mc out vdd vss

* INPUT STAGE, P SIDE
* The tank's common mode never reaches the inverter: the coupling cap passes the swing and the
* rppd feedback resistor parks the gate at the inverter's own trip point. The next stages are
* DC coupled, share its 1:2 ratio and so sit at their trip points too.
XCP clkp gp cap_cmim w=6.3u l=6.3u                                                     ; 60 fF, 5x the gate
XRP ap gp vss rppd w=0.5u l=24u                                                        ; 12 kohm, corner 220 MHz
XM1 ap gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u    ; gain stage
XM2 ap gp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
XM3 bp ap vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; fanout 1/3 for gain
XM4 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM5 cp bp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XM6 cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM7 ck cp vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.02p pd=5.52u ps=8.04u    ; clock driver
XM8 ck cp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.04p pd=9.52u ps=14u

* INPUT STAGE, N SIDE
* A copy of the p side, so that both tank nodes see the same load.
XCN clkn gn cap_cmim w=6.3u l=6.3u
XRN an gn vss rppd w=0.5u l=24u
XM9 an gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XM10 an gn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
XM11 bn an vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM12 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM13 cn bn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XM14 cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM15 ckd cn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.02p pd=5.52u ps=8.04u
XM16 ckd cn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.04p pd=9.52u ps=14u

* MODULUS CONTROL
* mc is registered once more here, at the fall of Q2, which comes two input cycles after the rise
* of Q1 that made mc and at least two before flop 1 next samples mcb; the counter's own mc path
* (0.9 to 2.4 input cycles) then lands in one known prescaler cycle at every corner. The clock
* taps o2 with 2 um of gate: every tap on o1, b1 or a1 slowed the counter clock or flop 1.
XM17 r1 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; high trip: o2 stops at 0.35..0.5 V
XM18 r1 o2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u      ; after a divide-by-3 cycle
XM47 r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM48 r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM49 r3 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; delay, about 120 ps at slow
XM50 r3 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; from o2 to rck
XM51 rck r3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; register clock, ~5 fF
XM52 rck r3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* TSPC register at the rise of rck; its inverting last stage is mcb itself. With mc low, stage 3
* conducts through its clocked stack until br falls: stage 2's wide n stack and stage 3's narrow
* one let br fall before mcb dips far. With 1.2 um in both, mcb dipped to 0.67 V of 1.14 V at each
* rck rise (slow, 4.5 GHz), inside the Q2-high window where flop 1 reads it; these hold 0.91 V,
* and mcb's last edge still leads flop 1's clock edge by 64 ps.
XM53 ur rck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM54 ar mc ur vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM55 ar mc vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM56 br rck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM57 br ar er vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; wide: br falls fast
XM58 er rck vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM59 mcb br vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; 3.5 um of gate in flop 1
XM60 mcb rck fr vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u    ; narrow: small dip of mcb
XM61 fr br vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* While rck is low, stage 3 leaves mcb with no path to either rail, and at the operating point the
* tank-level decks then found no solution. A weak pull-up switched by rck gives mcb a level there
* (high: mc low, divide by 2); while rck is high stage 3 drives mcb and the pull-up is off.
XM62 pu rck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; switch, 0.2 fF on rck
XM63 mcb vss pu vdd sg13_lv_pmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u      ; 0.4..1.2 uA, lifts a low mcb < 60 mV a cycle

* FLOP 1, Q1 <= NOR(Q1, Q2 & MC)
* The flop inverts, so o1 = /Q1 takes a1 = Q1 + Q2*mc at the rising edge and no gate sits in
* its loop. The mc branch (XM21, XM22) has no clock device: it conducts only while Q2 is high,
* where a1 must be high anyway, and keeping it out of a three-high stack is what lets the
* divide-by-3 loop reach 4.3 GHz at the slow corner. o1 and o2 drive the devices next to the
* rail, not a1: o1 floats low while the clock is low, and a1's rise coupled through a drain
* on a1 lifted it by 0.4 V and cost the divide-by-2 loop its margin.
XM19 a1 ck u1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u         ; precharge a1
XM20 u1 o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM21 u2 mcb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM22 a1 o2 u2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM23 a1 o1 d1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM24 d1 o2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM25 d1 mcb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM26 b1 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u      ; precharge b1
XM27 b1 a1 e1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; fast b1 fall limits the glitch
XM28 e1 ck vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM29 o1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM30 o1 ck f1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM31 f1 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Q1 TO FLOP 2
* Equal widths put the trip point low, so the dip of o1 at each clock edge does not reach flop 2.
XM32 q1 o1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM33 q1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FLOP 2, Q2 <= Q1
XM34 u3 ck vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM35 a2 q1 u3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM36 a2 q1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM37 b2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM38 b2 a2 e2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM39 e2 ck vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM40 o2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM41 o2 ck f2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM42 f2 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* OUTPUT BUFFER
* out = /Q1: it falls once a prescaler cycle, and the counter clocks on its inverse.
XM43 q1x o1 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM44 q1x o1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XM45 out q1x vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u    ; counter clock inverter, ~15 fF
XM46 out q1x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* WIRE ESTIMATES
CW1 gp vss 1f       ; wire estimate
CW2 gn vss 1f       ; wire estimate
CW3 ck vss 4f       ; wire estimate, clock to both flops
CW4 ckd vss 4f      ; wire estimate, matches ck
CW5 o1 vss 1.5f     ; wire estimate
CW6 o2 vss 1.5f     ; wire estimate
CW7 q1 vss 1f       ; wire estimate
CW8 mcb vss 1f      ; wire estimate
CW9 out vss 2f      ; wire estimate
.ends tspc23
