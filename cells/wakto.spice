* Wakto top level: every analog block, with the controller's nets as ports.

.subckt wakto ref_in ndiv31 pp_en vco_en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 dith
+ ref early fb vh clk_out vdd vss

* REFERENCE AND BIAS
xrefbuf ref_in ref vdd vss refbuf
xbias vco_en ibias_cp ibias_vco vcm vdd vss bias

* DETECTORS AND PROPORTIONAL PATH
xpfd ref fb up upb dn dnb vdd vss pfd
xbb fb ref early earlyb vdd vss bbflop
xprop up upb dn dnb ref pp_en vcm vh ibias_cp vdd vss propath

* OSCILLATOR, DIVIDER AND OUTPUT
xvco vh c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 dith ibias_vco vco_en tankp tankn vdd vss vco
xdiv tankp tankn ndiv31 fb vdd vss divider
xout tankp tankn clk_out vdd vss outbuf

* WIRE ESTIMATES
cw_ref ref vss 20f
cw_fb fb vss 10f
cw_up up vss 5f
cw_dn dn vss 5f
cw_early early vss 5f
.ends wakto
