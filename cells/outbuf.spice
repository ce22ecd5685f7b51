* OUTPUT BUFFER: AC-COUPLED SELF-BIASED INVERTER CHAIN
* tankp drives the chain; tankn sees a replica of its first stage so the tank stays balanced.
.subckt outbuf tankp tankn clk_out vdd vss

* INPUT STAGE
* rppd feedback biases the first inverter at its own trip point, so the duty is near 50 %.
xcip tankp xp cap_cmim w=8u l=8u                                   $ 96 fF coupling
xri xp yp vss rppd w=0.5u l=40u                                   $ about 20 kohm
xm1n yp xp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm1p yp xp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
cxp xp vss 1f                                                     $ wire estimate
cyp yp vss 1f                                                     $ wire estimate

* REPLICA ON tankn
* The second stage's input is mimicked by gate capacitors, which draw no supply current.
xcin tankn xn cap_cmim w=8u l=8u
xrin xn yn vss rppd w=0.5u l=40u
xm1nr yn xn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm1pr yn xn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2nr vss yn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2pr vdd yn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
cxn xn vss 1f                                                     $ wire estimate
cyn yn vss 1f                                                     $ wire estimate

* CHAIN
xm2n zp yp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2p zp yp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xm3n clk_out zp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xm3p clk_out zp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
czp zp vss 2f                                                     $ wire estimate
.ends outbuf
