* GAP DELAY
* rppd*cmim into a kit inverter: the gap tracks the RC and moves little with the transistor corner
.subckt propath_delay in out vdd vss cw=4e-6
xdrv n1 in vdd vss sg13g2_inv_1
xr n1 n2 vss rppd w=0.5e-6 l=9e-6 b=0  $ about 4.8 kohm
xc n2 vss cap_cmim w={cw} l={cw}
xout out n2 vdd vss sg13g2_inv_1
.ends propath_delay

* SCHMITT TRIGGER
* inverting; the hysteresis keeps the slow RC edge from chattering the output
.subckt propath_schmitt in out vdd vss
xms1 st1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 out in st1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 st1 out vdd vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4 st2 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms5 out in st2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms6 st2 out vss vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends propath_schmitt

* COMPLEMENTARY GATE DRIVER
* q and qb cross mid-rail together: the odd path goes through an always-on pass gate in place of an
* inverter, and a cross-coupled pair pulls the two crossings into line, so the edges of an NMOS and its
* PMOS partner (and of a switch and its dummies) cancel instead of kicking the hold node
.subckt propath_cdrv in q qb vdd vss
xa a in vdd vss sg13g2_inv_2
xq q a vdd vss sg13g2_inv_4
xpn b vdd in vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpp b vss in vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xqb qb b vdd vss sg13g2_inv_4
xk1 qb q vdd vss sg13g2_inv_1
xk2 q qb vdd vss sg13g2_inv_1
.ends propath_cdrv

.subckt propath up upb dn dnb ref en vcm vh ibias vdd vss
* PUMP BIAS
* 20 uA from the bias cell lands on the diode; each pump branch is eight copies (m=8) of the unit
* source, switch and enable devices, and every mirror leg carries one copy, so the drops match exactly
xmn0 ibias ibias sn0 vss sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn0s sn0 vdd sn0e vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0e sn0e vdd vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xcbn ibias vss cap_cmim w=25.8e-6 l=25.8e-6  $ 1 pF, holds the mirror gate against source kicks

* UP-DOWN MATCHING REPLICA
* a 1/8 pump with both sources on; the amplifier moves vbp until its midpoint vr sits at vcm, so the up
* source equals the down source at vs = vcm whatever the corner (a plain PMOS diode mirror left up
* 8 % low at tt and 14 % low at the slow corner, from channel-length modulation)
xmr1 vr ibias sr1 vss sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmr1s sr1 vdd sr1e vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1e sr1e vdd vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmr2 vr vbp sr2 vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr2s sr2 vss sr2e vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2e sr2e vss vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* MATCHING AMPLIFIER
* five-transistor OTA on about 4 uA; vr on the diode side makes it non-inverting from vr to vbp, and
* the 1 pF on vbp is its dominant pole
xma0 tail ibias vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma1 da vr tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2 vbp vcm tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma3 da da vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma4 vbp da vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbp vdd vbp cap_cmim w=25.8e-6 l=25.8e-6  $ 1 pF

* SOURCE-SWITCHED PUMP
* upb and dn drive the switches directly, one stage from the detector's flops, so a 100 ps pulse
* survives at the slow corner; the switches sit at the sources, so their gate edges never reach pout.
* en low opens the series enables and the pump carries no current at all.
xenb enb en vdd vss sg13g2_inv_1
xmpen spe enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpsw sp upb spe vdd sg13_lv_pmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcs pout vbp sp vdd sg13_lv_pmos w=3u l=0.5u m=8 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 160 uA
xmncs pout ibias sn vss sg13_lv_nmos w=0.75u l=0.5u m=8 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ 160 uA
xmnsw sn dn sne vss sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnen sne en vss vss sg13_lv_nmos w=0.75u l=0.13u m=8 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* SOURCE-NODE CHARGE MATCH
* after a pulse each source node drifts back through its current source, and that charge reaches pout;
* sp holds more (four times the gate area, 0.77 V of swing against 0.48 V on sn), so this cap on sn
* evens the two tails and the detector's reset pulse on both sides leaves no step on vh
xcsn sn vss cap_cmim w=4.62e-6 l=4.62e-6  $ 32 fF

* DETECTOR LOAD MATCH
* up and dnb see the same gate load as upb and dn
xmpul vdd up vdd vdd sg13_lv_pmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndl vss dnb vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DUMP SWITCH
* holds pout at vcm outside phiP, so no stray pump charge is kept
xmnd pout phipb vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd pout phip vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SAMPLING CAPACITOR
* Cs is 0.40 pF as the transfer sees it: 0.33 pF of cmim and about 70 fF of switch junctions, dummy
* channels and wire on the top plate, which share with Ch as Cs does; bottom plate (MINUS) on vcm
xcs cst csb cap_cmim w=14.78e-6 l=14.78e-6

* PHIP: TOP PLATE TO PUMP
xmnp cst phip pout vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp cst phipb pout vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PHIT: TOP PLATE TO HOLD NODE
* wide, since a mid-rail switch is weak (8u NMOS is 1.4 kohm at tt, 3.9 kohm at slow); complementary,
* with half-size dummies on both sides to cancel injection and feedthrough. Every PMOS that switches
* Cs sits in an n-well tied to vcm, so it has no body effect at mid-rail: with its well on vdd it was
* nearly off at ss, 1.14 V, -40 C, and the hold pole there was 0.89 / 0.97
xmnt vh phit cst vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpt vh phitb cst vcm sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmndc cst phitb cst vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdc cst phit cst vcm sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmndh vh phitb vh vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdh vh phit vh vcm sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PHIR: TOP PLATE TO VCM
* twice the transfer pair: at ss, 1.14 V, -40 C Cs must lose its charge within a phiR of 0.87 ns
xmnr cst phir vcm vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmpr cst phirb vcm vcm sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* BOTTOM PLATE TO VCM
* at the end of phiP the bottom plate opens first (phipe), so pump-side injection finds no path onto Cs;
* at the end of phiT it opens last (phitl), after the hold node is already isolated, because a floating
* bottom plate couples its own switch's injection straight through Cs onto vh
xmnbp csb phipe vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpbp csb phipeb vcm vcm sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmnbt csb phitl vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpbt csb phitlb vcm vcm sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmnbr csb phir vcm vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmpbr csb phirb vcm vcm sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* HOLD CAPACITOR
* Ch budget 0.20 pF: 0.114 pF cmim, about 46 fF of switch junctions, dummy channels and wire (small-signal
* at 10 MHz), 40 fF of varactor
xch vh vss cap_cmim w=8.67e-6 l=8.67e-6

* HOLD AT VCM WHILE DISABLED
xmnh vh enb vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmph vh en vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRANSFER AND RESET DELAYS
* refd lags ref by about 0.9 ns and refd2 by about 1.6 ns: rppd*cmim into Schmitt triggers, never an
* inverter chain; refd ends phiP and starts phiT, refd2 ends phiR, so the reset gets its own window
xtdrv tdin ref vdd vss sg13g2_inv_1
xrtd tdin tdrc vss rppd w=0.5e-6 l=8.5e-6 b=0  $ about 4.5 kohm
xctd tdrc vss cap_cmim w=8e-6 l=8e-6  $ about 97 fF
xstd tdrc refd vdd vss propath_schmitt
xtdrv2 tdin2 ref vdd vss sg13g2_inv_1
xrtd2 tdin2 tdrc2 vss rppd w=0.5e-6 l=17e-6 b=0  $ about 9 kohm
xctd2 tdrc2 vss cap_cmim w=8e-6 l=8e-6  $ about 97 fF
xstd2 tdrc2 refd2 vdd vss propath_schmitt

* RAW PHASES
* P while neither refd nor refd2, T while ref and refd, R while refd2 and not ref;
* each is held off as an active-low term
xrefb refb ref vdd vss sg13g2_inv_1
xrtb ntraw ref refd vdd vss sg13g2_nand2_1
xrrb nrraw refb refd2 vdd vss sg13g2_nand2_1

* NON-OVERLAP RING
* phiT and phiR start only when the previous phase's late copy and its second delay have both fallen;
* phiP starts one long delay after phiR, which has no early copy
xep ep refd refd2 dr vdd vss sg13g2_nor3_2
xet et ntraw lp d2p vdd vss sg13g2_nor3_2
xer er nrraw lt d2t vdd vss sg13g2_nor3_2

* EARLY COPIES
* phipe opens the bottom plate before phip; phit opens the hold node before phitl
xdpe ep phipe phipeb vdd vss propath_cdrv
xdte et phit phitb vdd vss propath_cdrv

* DELAYS
* the first delay (20 fF) spaces an early copy from its late copy; the second (55 fF) adds the
* larger gap before the next phase, which has less gate delay on its side
xd1p phipe d1p vdd vss propath_delay cw=3.5e-6
xd2p d1p d2p vdd vss propath_delay cw=6e-6
xd1t phit d1t vdd vss propath_delay cw=3.5e-6
xd2t d1t d2t vdd vss propath_delay cw=6e-6
xdr er dr vdd vss propath_delay cw=6e-6

* LATE COPIES
* a late copy rises with its early copy and falls one delay after it
xlp lp ep d1p vdd vss sg13g2_or2_1
xlt lt et d1t vdd vss sg13g2_or2_2
xdp lp phip phipb vdd vss propath_cdrv
xdt lt phitl phitlb vdd vss propath_cdrv
xdrr er phir phirb vdd vss propath_cdrv

* WIRE
cw1 pout vss 5f  $ wire estimate
cw2 cst vss 5f  $ wire estimate
cw3 csb vss 5f  $ wire estimate
cw4 vh vss 8f  $ wire estimate
cw5 phip vss 4f  $ wire estimate
cw6 phipb vss 4f  $ wire estimate
cw7 phit vss 4f  $ wire estimate
cw8 phitb vss 4f  $ wire estimate
cw9 phir vss 4f  $ wire estimate
cw10 phirb vss 4f  $ wire estimate
cw11 phipe vss 4f  $ wire estimate
cw12 phipeb vss 4f  $ wire estimate
cw13 phitl vss 4f  $ wire estimate
cw14 phitlb vss 4f  $ wire estimate
cw15 tdrc vss 2f  $ wire estimate
cw18 tdrc2 vss 2f  $ wire estimate
cw16 sp vss 2f  $ wire estimate
cw17 sn vss 2f  $ wire estimate
cw19 vr vss 3f  $ wire estimate
.ends propath
