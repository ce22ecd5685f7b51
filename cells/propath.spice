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
cwa a vss 25f  $ wire estimate
cwb b vss 25f  $ wire estimate
.ends propath_cdrv

* LIGHT COMPLEMENTARY GATE DRIVER
* for the pump, reset, bottom-plate and dump switches, whose edges land while the hold node is cut off
* from them: qb one stage from in, q two, so qb leads q by one inverter (40 to 100 ps), which moves
* no charge that reaches vh
.subckt propath_cdrvl in q qb vdd vss
xa a in vdd vss sg13g2_inv_2
xq q a vdd vss sg13g2_inv_4
xqb qb in vdd vss sg13g2_inv_4
cwa a vss 25f  $ wire estimate
.ends propath_cdrvl

* FRAME FLOP
* q rises on clk's rising edge and is cleared by rstb low; D is tied high, so its first stage is one
* precharge PMOS. True single-phase: x precharges while clk is low, y evaluates on the rising edge, q
* follows y. The reset pulls x low (so y cannot discharge again while clk stays high), y high and q
* low, whichever level clk has. q holds through clk low on a weak keeper from qn.
.subckt propath_frame clk rstb q qn vdd vss
xrst rst rstb vdd vss sg13g2_inv_1
xmpx x clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnxr x rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ beats xmpx while clk is low
xmpy y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmny1 y x ny vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny2 ny clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpyr y rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpq q y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnq1 q clk nq vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq2 nq y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnqr q rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn qn q vdd vss sg13g2_inv_2  $ drives the toggle clock, the RC emptier and f
xmkn q qn vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.26u pd=1.26u  $ keeper, weak against every pull above
xmkp q qn vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.26u pd=1.26u
.ends propath_frame

* TOGGLE
* true single-phase flop clocked on clk's rising edge with its inverted output fed back, so q changes
* at each rising edge (nine transistors in three stages); q holds through clk low on a weak keeper
.subckt propath_toggle clk q qb vdd vss
xmpd1 d1 qi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd2 x clk d1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd x qi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpy y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmny1 y x ny vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmny2 ny clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpq qi y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnq1 qi clk nq vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq2 nq y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq q qi vdd vss sg13g2_inv_1
xqb qb q vdd vss sg13g2_inv_1
xmkn qi q vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.26u pd=1.26u  $ keeper
xmkp qi q vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.26u pd=1.26u
.ends propath_toggle

* SAMPLING HALF
* one sampling capacitor with its pump-side, transfer, bottom-plate and reset switches
.subckt propath_half pout vh vcm phip phipb phit phitb phib phibb phir phirb vdd vss
* Cs is 0.40 pF as the transfer sees it: cmim, the switch junctions, dummy channels and 30 fF of
* wire on the top plate, which share with Ch as Cs does; bottom plate (MINUS) on vcm
xcs cst csb cap_cmim w=14.78e-6 l=14.78e-6

* PHIP: TOP PLATE TO PUMP
* the pump-side PMOS keeps its well on vdd, since pout swings with the pump's compliance
xmnp cst phip pout vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp cst phipb pout vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PHIT: TOP PLATE TO HOLD NODE
* wide, since a mid-rail switch is weak (8u NMOS is 1.4 kohm at tt, 3.9 kohm at slow); complementary,
* with half-size dummies on both sides to cancel injection and feedthrough. The PMOS that switch Cs
* sit in n-wells tied to vcm, so they have no body effect at mid-rail.
xmnt vh phit cst vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpt vh phitb cst vcm sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmndc cst phitb cst vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdc cst phit cst vcm sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmndh vh phitb vh vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdh vh phit vh vcm sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* BOTTOM PLATE TO VCM
* closed but from refd to refd3 of the half's own cycle: the bottom plate opens before the top plate
* leaves the pump, and is on vcm again for the transfer and the whole reset; the hold-node switch
* therefore always opens first at the end of phiT
xmnb csb phib vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpb csb phibb vcm vcm sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* PHIR: PLATE TO PLATE
* shorts Cs while its bottom plate sits on vcm, so the reset moves no net charge into vcm; it has
* about 7.4 ns, against the transfer's 1.2 to 2 ns, to empty three times the capacitance
xmnr cst phir csb vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmpr cst phirb csb vcm sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* WIRE
cw1 cst vss 30f  $ wire estimate
cw2 csb vss 30f  $ wire estimate
.ends propath_half

.subckt propath up upb dn dnb ref en vcm vh ibias vdd vss
* PUMP BIAS
* 20 uA from the bias cell lands on the diode; each pump branch is ten copies (m=10) of the unit
* source, switch and enable devices, and every mirror leg carries one copy, so the drops match exactly
xmn0 ibias ibias sn0 vss sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn0s sn0 vdd sn0e vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0e sn0e vdd vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xcbn ibias vss cap_cmim w=25.8e-6 l=25.8e-6  $ 1 pF, holds the mirror gate against source kicks

* UP-DOWN MATCHING REPLICA
* a 1/10 pump with both sources on; the amplifier moves vbp until its midpoint vr sits at vcm, so the up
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
xmpen spe enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u m=10 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpsw sp upb spe vdd sg13_lv_pmos w=1u l=0.13u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcs pout vbp sp vdd sg13_lv_pmos w=3u l=0.5u m=10 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 200 uA
xmncs pout ibias sn vss sg13_lv_nmos w=0.75u l=0.5u m=10 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ 200 uA
xmnsw sn dn sne vss sg13_lv_nmos w=0.5u l=0.13u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnen sne en vss vss sg13_lv_nmos w=0.75u l=0.13u m=10 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* SOURCE-NODE CHARGE MATCH
* after a pulse each source node drifts back through its current source, and that charge reaches pout;
* sp holds more (four times the gate area, 0.77 V of swing against 0.48 V on sn), so this cap on sn
* evens the two tails and the detector's reset pulse on both sides leaves no step on vh
xcsn sn vss cap_cmim w=5.17e-6 l=5.17e-6  $ 40 fF

* DETECTOR LOAD MATCH
* up and dnb see the same gate load as upb and dn
xmpul vdd up vdd vdd sg13_lv_pmos w=1u l=0.13u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndl vss dnb vss vss sg13_lv_nmos w=0.5u l=0.13u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD CAPACITOR
* Ch budget 0.20 pF: cmim, both halves' transfer switches and dummies, 17 fF of wire and the
* varactor's 40 fF
xch vh vss cap_cmim w=6.5e-6 l=6.5e-6

* HOLD AT VCM WHILE DISABLED
xmnh vh enb vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmph vh en vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DUMP SWITCH
* holds pout at vcm while neither capacitor samples, so no stray pump charge is kept
xmnd pout dump vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd pout dumpb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SAMPLING HALVES
* Cs_a and Cs_b take turns a reference cycle each
xha pout vh vcm phipa phipab phita phitab phibo phibob phira phirab vdd vss propath_half
xhb pout vh vcm phipb phipbb phitb phitbb phibo phibob phirb phirbb vdd vss propath_half

* FRAME
* f rises at ref's rising edge and falls a mostly-RC time W later; the reference's falling edge moves
* nothing. An NMOS empties the RC while f is low, so each frame starts from the same level.
xff ref frst fx fn vdd vss propath_frame
xfi f fn vdd vss sg13g2_inv_2
xfbuf fdrv fn vdd vss sg13g2_inv_2  $ f again, kept apart from f so the RC does not load it
xrf fdrv frc vss rppd w=0.5e-6 l=25.5e-6 b=0  $ about 13.7 kohm; at 25 um phiT came 0.01 ns short of 1.2 ns where slow gates meet fast passives
xcf frc vss cap_cmim w=11.5e-6 l=11.5e-6  $ about 0.2 pF
xmfe frc fn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf frc frst vdd vss propath_schmitt

* PULSE WINDOW AND ITS GAPS
* refd ends the pulse window: rppd*cmim into a Schmitt trigger from f's rise; a PMOS refills the RC as
* soon as f falls, so refd is low again within a gate delay of W. refd2 and refd3 are one gap each later.
xtdrv tdin f vdd vss sg13g2_inv_1
xrtd tdin tdrc vss rppd w=0.5e-6 l=3e-6 b=0  $ about 1.6 kohm
xctd tdrc vss cap_cmim w=6.5e-6 l=6.5e-6  $ about 65 fF
xmtdr tdrc f vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ refills the RC within 0.15 ns at slow, so refd and refd2 fall soon after W
xstd tdrc refd vdd vss propath_schmitt
xd2 refd refd2 vdd vss propath_delay cw=5e-6
xd3 refd2 refd3 vdd vss propath_delay cw=3.5e-6

* TOGGLE
* flips at the fall of f, after the transfer has ended, and ud follows one gap later; a half is
* selected only while u and ud agree, so the two selections never overlap. Its clock has an
* inverter of its own from the frame flop's output, beside fn: the true single-phase flop's clock
* load changes with its state, and on fn that moved the frame's RC, and so W, by about a picosecond
* every other cycle, a tone at fref/2 on vh of about 0.3 mV at tt
xtck tck fx vdd vss sg13g2_inv_1
xtg tck u ub vdd vss propath_toggle
xdu u ud vdd vss propath_delay cw=6e-6
xdub ub udb vdd vss propath_delay cw=6e-6
xsa sela u ud vdd vss sg13g2_and2_2
xsb selb ub udb vdd vss sg13g2_and2_2

* WINDOWS
* x: pump window, closed from refd2 until rx, a short gap copy of refd, falls 0.2 to 0.45 ns after
* refd does. By then the toggle has deselected the half that just transferred (0.7 ns after W at
* slow and -40 C, where x rises 1.0 ns after W), so that half's pump phase cannot open for an
* instant at W; and x is high again before the next half is selected, a gap after the toggle
* (1.2 ns after W there). bo: bottom plates open, refd until refd3; w3: transfer, refd3 until W.
* bo needs no f, since refd always falls before refd3.
xrdb refdb refd vdd vss sg13g2_inv_2
xdx refd rx vdd vss propath_delay cw=3e-6
xwx x rx refd2 vdd vss sg13g2_nand2_2
xwbo bo refdb refd3 vdd vss sg13g2_nor2_2
xww3 w3 f refd3 vdd vss sg13g2_and2_2

* PHASES, ACTIVE LOW
* each half samples from its selection until refd2, transfers from refd3 until W and resets while
* the other half is selected. The bottom-plate window is one phase for both halves: the half in reset
* has its plates shorted and touches neither pout nor vh, so its bottom plate may float with the other.
* each NAND drives about 80 fF (its wire, the driver's input stage and the pass-gate node behind it),
* so they are the kit's double-strength cells: a single-strength NAND took 0.6 ns at slow
xppa pan sela x vdd vss sg13g2_nand2_2
xppb pbn selb x vdd vss sg13g2_nand2_2
xpta tan sela w3 vdd vss sg13g2_nand2_2
xptb tbn selb w3 vdd vss sg13g2_nand2_2
xpd dmpn pan pbn vdd vss sg13g2_nand2_1

* DRIVERS
* an active-low phase enters a driver with q and qb swapped; the transfer drivers keep the
* cross-coupled pair, since their edges reach vh
xdpa pan phipab phipa vdd vss propath_cdrvl
xdpb pbn phipbb phipb vdd vss propath_cdrvl
xdta tan phitab phita vdd vss propath_cdrv
xdtb tbn phitbb phitb vdd vss propath_cdrv
xdra selb phira phirab vdd vss propath_cdrvl
xdrb sela phirb phirbb vdd vss propath_cdrvl
xdbo bo phibob phibo vdd vss propath_cdrvl
xdd dmpn dumpb dump vdd vss propath_cdrvl

* WIRE
* the loads that the first drawing of the block measured: clock trunks, driver inputs, the
* frame and delay nodes, the pump output and vh
cw1 pout vss 30f  $ wire estimate
cw2 vh vss 17f  $ wire estimate
cw3 phipa vss 60f  $ wire estimate
cw4 phipab vss 60f  $ wire estimate
cw5 phita vss 75f  $ wire estimate
cw6 phitab vss 75f  $ wire estimate
cw7 phibo vss 120f  $ wire estimate: one trunk to both halves' bottom switches
cw8 phibob vss 120f  $ wire estimate
cw9 phira vss 90f  $ wire estimate
cw10 phirab vss 90f  $ wire estimate
cw11 phipb vss 60f  $ wire estimate
cw12 phipbb vss 60f  $ wire estimate
cw13 phitb vss 75f  $ wire estimate
cw14 phitbb vss 75f  $ wire estimate
cw17 phirb vss 90f  $ wire estimate
cw18 phirbb vss 90f  $ wire estimate
cw19 dump vss 60f  $ wire estimate
cw20 dumpb vss 60f  $ wire estimate
cw21 pan vss 30f  $ wire estimate
cw22 tan vss 30f  $ wire estimate
cw23 bo vss 35f  $ wire estimate
cw24 selb vss 45f  $ wire estimate
cw25 pbn vss 30f  $ wire estimate
cw26 tbn vss 30f  $ wire estimate
cw28 sela vss 45f  $ wire estimate
cw29 dmpn vss 30f  $ wire estimate
cw30 f vss 30f  $ wire estimate
cw31 refd vss 20f  $ wire estimate
cw32 refd2 vss 20f  $ wire estimate
cw33 refd3 vss 20f  $ wire estimate
cw34 x vss 25f  $ wire estimate
cw36 rx vss 10f  $ wire estimate
cw35 w3 vss 25f  $ wire estimate
cw37 u vss 15f  $ wire estimate
cw38 ub vss 15f  $ wire estimate
cw39 tdrc vss 12f  $ wire estimate
cw40 frc vss 12f  $ wire estimate
cw41 sp vss 2f  $ wire estimate
cw42 sn vss 2f  $ wire estimate
cw43 vr vss 3f  $ wire estimate
.ends propath
