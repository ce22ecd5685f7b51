.subckt bias en ibias_cp ibias_vco vcm vdd vss
* CONSTANT-GM CORE
* gm set by rs with a 1:4 pair; this current rises about x1.9 from -40 to 125 C, so no output takes it alone
xm1 vgn vgn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 vgp vgn ns2 vss sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs ns2 vss vss rppd w=0.5e-6 l=12e-6 b=0  $ about 6.3 kohm
xm3 vgp vgp vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm4 vgn vgp vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcf vdd vgp cap_cmim w=10e-6 l=10e-6  $ 150 fF, loop compensation and supply rejection

* THRESHOLD-REFERENCED BRANCH
* m9 runs near threshold from a core copy, m10 holds its Vgs across rx: Vth/R falls with temperature
xm8 y vgp vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm9 y x vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.94p ad=3.8p ps=32.12u pd=21.52u  $ wide, Vgs close to Vth
xm10 z y x vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx x vss vss rppd w=0.5e-6 l=40e-6 b=0  $ about 21 kohm
xm11 z z vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcy y vss cap_cmim w=7e-6 l=7e-6  $ 75 fF, dominant pole of the local loop

* START-UP
* st stays high while the core carries no current and pulls vgp down; it trickles about 0.5 uA
xms1 st enb vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 st vgn vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 vgp st vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT MIRRORS
* each output sums a rising core share and a falling threshold share; the pump reference's is flat
* within a few per cent
xm5 ibias_cp vgp vdd vdd sg13_lv_pmos w=1.71u l=1u as=0.581p ad=0.581p ps=4.1u pd=4.1u  $ core share, about 5 uA
xm7 ibias_cp z vdd vdd sg13_lv_pmos w=6.24u l=1u as=2.122p ad=2.122p ps=13.16u pd=13.16u  $ threshold share, about 15 uA
* the oscillator's tail reference sums the same two shares with more of the rising one, so it rises
* about x1.2 from -40 to 125 C against x1.8 for the core share alone: the hot slow corner keeps 0.8 V
* of swing (117 uA) and the cold fast corner is not over-driven
xm6 ibias_vco vgp vdd vdd sg13_lv_pmos w=1.71u l=1u m=10 as=0.581p ad=0.581p ps=4.1u pd=4.1u  $ core share, about 50 uA
xm12 ibias_vco z vdd vdd sg13_lv_pmos w=6.24u l=1u m=4 as=2.122p ad=2.122p ps=13.16u pd=13.16u  $ threshold share, about 65 uA

* ENABLE
xmen0 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2 vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen5 z en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen3 vgn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VCM DIVIDER
* about 15 kohm each side, so the Thevenin source is 7.5 kohm into 4 pF of decap
xmvp vtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ matches the NMOS switch resistance
xrv1 vtop vcm vss rppd w=1e-6 l=58e-6 b=0
xrv2 vcm vbot vss rppd w=1e-6 l=58e-6 b=0
xmvn vbot en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcv1 vcm vss cap_cmim w=36.46e-6 l=36.46e-6  $ 2 pF
xcv2 vdd vcm cap_cmim w=36.46e-6 l=36.46e-6  $ 2 pF, so vcm follows vdd/2 at speed too

* WIRE
cw1 vgp vss 5f  $ wire estimate
cw2 vgn vss 3f  $ wire estimate
cw3 vcm vss 10f  $ wire estimate
.ends bias
