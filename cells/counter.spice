* Program and swallow counter behind the 2/3 prescaler, N = 2*15 + S
.subckt counter in ndiv31 mc fb vdd vss

* TSPC FLOP, RISING EDGE, Q = D
.subckt cdff d ck q vdd vss
XM1 u ck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2 a d u vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3 a d vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM4 b ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM5 b a e vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u       ; b falls before qb dips far
XM6 e ck vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM7 qb b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 qb ck f vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM9 f b vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* Equal widths: a low trip point keeps the dip of qb at the clock edge off q.
XM10 q qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM11 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
CW1 qb vss 0.5f     ; wire estimate
CW2 q vss 1f        ; wire estimate
.ends cdff

* CLOCK
* ck rises with Q1 of the prescaler; tspc23 registers mc one prescaler cycle later, at the fall of Q2.
XM1 ck in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u      ; ten flops, ~45 fF
XM2 ck in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
XM3 ndiv31b ndiv31 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM4 ndiv31b ndiv31 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PROGRAM COUNTER, MOD-15 JOHNSON RING
* Eight flops j1..j8 with j1 <= NOR(j7, j8) run through 15 states, each one prescaler cycle.
* Power-up: the plain ring has stray cycles of 3, 5 and 15 states. Stage 4 takes the
* majority of j1, j3 and j4 instead of j3 alone, which leaves the 15 legal states unchanged and
* removes every stray cycle. Any power-up state reaches the legal ring within 9 clocks, and the
* count is right from the second feedback period on.
XM5 n1 j7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 n1 j8 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM7 n1 j7 h1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 h1 j8 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XJ1 n1 ck j1 vdd vss cdff
XJ2 j1 ck j2 vdd vss cdff
XJ3 j2 ck j3 vdd vss cdff
* mirror majority, m4b = /MAJ(j1, j3, j4)
XM9 m4b j1 k1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM10 k1 j3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM11 m4b j4 k2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM12 k2 j1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM13 k2 j3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM14 m4b j1 k3 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM15 k3 j3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM16 m4b j4 k4 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM17 k4 j1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM18 k4 j3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM19 m4 m4b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM20 m4 m4b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XJ4 m4 ck j4 vdd vss cdff
XJ5 j4 ck j5 vdd vss cdff
XJ6 j5 ck j6 vdd vss cdff
XJ7 j6 ck j7 vdd vss cdff
XJ8 j7 ck j8 vdd vss cdff

* SWALLOW DECODE
* mc is high in the S states after the all-zero state: 10000000 (S = 1, N = 31) and also
* 11000000 (S = 2, N = 32). It is decoded from the next state, mcd = /(j7 + j8 + sel) with
* sel = j1 for N = 31 and j2 for N = 32, and registered, so mc leaves a flop and not a gate.
XM21 mcd j7 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM22 mcd j8 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM23 mcd ndiv31 k5 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM24 k5 j1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM25 mcd ndiv31b k6 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM26 k6 j2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM27 mcd j7 k7 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; four-high stack
XM28 k7 j8 k8 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM29 k8 ndiv31 k9 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM30 k8 j1 k9 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM31 k9 ndiv31b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM32 k9 j2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC mcd ck mc vdd vss cdff

* FEEDBACK OUTPUT
* A flop parallel to j1 (high for states 1..7, which hold both swallow cycles) gives fb high
* for 16 of 32 or 15 of 31 input cycles. Its own flop keeps the ring's load off the fb edge.
XFB n1 ck fq vdd vss cdff
XM33 fbb fq vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM34 fbb fq vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM35 fb fbb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u    ; ~20 fF load, 30 ps edges
XM36 fb fbb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* WIRE ESTIMATES
CW1 ck vss 8f       ; wire estimate, clock to ten flops
CW2 n1 vss 1f       ; wire estimate
CW3 m4 vss 0.5f     ; wire estimate
CW4 mcd vss 0.5f    ; wire estimate
CW5 mc vss 3f       ; wire estimate, back to the prescaler
CW6 fbb vss 0.5f    ; wire estimate
CW7 fb vss 2f       ; wire estimate, output pin
.ends counter
