Wakto proportional path: hold-node step against phase error, seven cases from -300 to +300 ps, hold pole and remnant (run by hand)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/refbuf.spice
.include ../cells/propath.spice
.include ../cells/bias.spice
* a 10 Gohm shunt on every node lets the operating point converge at the slow corner and -40 C
.options method=trap rshunt=1e10

* SUPPLY
vdd vdd 0 {vdd}

* ENABLES THROUGH KIT BUFFERS
* propath's en rises at 12 ns, so vh starts from vcm instead of the operating point's arbitrary value
ven ensrc 0 {vdd}
xenbias enbias ensrc vdd 0 sg13g2_buf_1
venp enpsrc 0 pulse(0 {vdd} 12n 100p 100p 1 2)
xenp enp enpsrc vdd 0 sg13g2_buf_1

* BIAS
xbias enbias ibcp ibvco vcm vdd 0 bias
xvco ibvco ibvco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=0.95p ps=10.68u pd=5.38u  $ oscillator tail diode

* REFERENCE: 125 MHz, 100 ps edges, 50 ohm source into the pad
vref refsrc 0 pulse(0 {vdd} 0.95n 100p 100p 3.9n 8n)
rref refsrc ref_in 50
cpad ref_in 0 5f
xrefbuf ref_in ref vdd 0 refbuf

* REF LOADS: DETECTOR, FLOP AND CONTROLLER INPUTS
xl1 rl1 ref vdd 0 sg13g2_inv_2
xl2 rl2 ref vdd 0 sg13g2_inv_2
xl3 rl3 ref vdd 0 sg13g2_inv_2
xl4 rl4 ref vdd 0 sg13g2_inv_2
cwref ref 0 30f  $ wire estimate

* DETECTOR OUTPUTS THROUGH KIT CELLS
* as a tri-state detector drives them: the leading input's pulse starts first, both end together
* 200 ps after the lagging edge; one error every fourth cycle from cycle 8, so vh has settled back
* Zero-error pulses in cycles 2 to 4 give the pump the same history before every case: the first pulse
* after enable leaves a different step (2.5 mV more at the slow corner, 2.6 mV less at tt).
vup upsrc 0 pwl(0 0 16.935n 0 16.965n {vdd} 17.135n {vdd} 17.165n 0 24.935n 0 24.965n {vdd} 25.135n {vdd} 25.165n 0 32.935n 0 32.965n {vdd} 33.135n {vdd} 33.165n 0 64.935n 0 64.965n {vdd} 65.135n {vdd} 65.165n 0 96.935n 0 96.965n {vdd} 97.185n {vdd} 97.215n 0 128.985n 0 129.015n {vdd} 129.185n {vdd} 129.215n 0 160.935n 0 160.965n {vdd} 161.235n {vdd} 161.265n 0 193.035n 0 193.065n {vdd} 193.235n {vdd} 193.265n 0 224.935n 0 224.965n {vdd} 225.435n {vdd} 225.465n 0 257.235n 0 257.265n {vdd} 257.435n {vdd} 257.465n 0)
rup upsrc upin 50
xup1 upb upin vdd 0 sg13g2_inv_2
xup2 up upb vdd 0 sg13g2_inv_2
vdn dnsrc 0 pwl(0 0 16.935n 0 16.965n {vdd} 17.135n {vdd} 17.165n 0 24.935n 0 24.965n {vdd} 25.135n {vdd} 25.165n 0 32.935n 0 32.965n {vdd} 33.135n {vdd} 33.165n 0 64.935n 0 64.965n {vdd} 65.135n {vdd} 65.165n 0 96.985n 0 97.015n {vdd} 97.185n {vdd} 97.215n 0 128.935n 0 128.965n {vdd} 129.185n {vdd} 129.215n 0 161.035n 0 161.065n {vdd} 161.235n {vdd} 161.265n 0 192.935n 0 192.965n {vdd} 193.235n {vdd} 193.265n 0 225.235n 0 225.265n {vdd} 225.435n {vdd} 225.465n 0 256.935n 0 256.965n {vdd} 257.435n {vdd} 257.465n 0)
rdn dnsrc dnin 50
xdn1 dnb dnin vdd 0 sg13g2_inv_2
xdn2 dn dnb vdd 0 sg13g2_inv_2

* DEVICE UNDER TEST
x1 up upb dn dnb ref enp vcm vh ibcp vdd 0 propath
xvar vh 0 cap_cmim w=5.1e-6 l=5.1e-6  $ 40 fF standing for the varactor

* a 20 ps largest step: against 5 ps it moved the steps and poles by under 1 % (tt, 125 C) at under half the CPU time
.tran 5p 266n 0 20p

* HOLD NODE 0.5 NS BEFORE THE EDGE AND 0.5 NS BEFORE THE NEXT; ERROR AS THE WIDTH DIFFERENCE
* Both reads fall at the same point of the cycle. vh is read as it stands, as the varactor sees it:
* vcm carries a kick of about a millivolt from each reset's start, which at slow and -40 C comes
* 0.3 ns before the read and scales with what the half held, so vh - vcm there read 7.6 % and -4.4 %
* for the remnant where vh itself reads 1.7 % and 2.2 % (doc/notes/propath-remnant.md).
.meas tran wu_z0 trig v(up) val='vdd/2' rise=1 td=63.95n targ v(up) val='vdd/2' fall=1 td=63.95n
.meas tran wd_z0 trig v(dn) val='vdd/2' rise=1 td=63.95n targ v(dn) val='vdd/2' fall=1 td=63.95n
.meas tran b_z0 find v(vh) at=64.45n
.meas tran a_z0 find v(vh) at=72.45n
.meas tran wu_p50 trig v(up) val='vdd/2' rise=1 td=95.95n targ v(up) val='vdd/2' fall=1 td=95.95n
.meas tran wd_p50 trig v(dn) val='vdd/2' rise=1 td=95.95n targ v(dn) val='vdd/2' fall=1 td=95.95n
.meas tran b_p50 find v(vh) at=96.45n
.meas tran a_p50 find v(vh) at=104.45n
.meas tran wu_m50 trig v(up) val='vdd/2' rise=1 td=127.95n targ v(up) val='vdd/2' fall=1 td=127.95n
.meas tran wd_m50 trig v(dn) val='vdd/2' rise=1 td=127.95n targ v(dn) val='vdd/2' fall=1 td=127.95n
.meas tran b_m50 find v(vh) at=128.45n
.meas tran a_m50 find v(vh) at=136.45n
.meas tran wu_p100 trig v(up) val='vdd/2' rise=1 td=159.95n targ v(up) val='vdd/2' fall=1 td=159.95n
.meas tran wd_p100 trig v(dn) val='vdd/2' rise=1 td=159.95n targ v(dn) val='vdd/2' fall=1 td=159.95n
.meas tran b_p100 find v(vh) at=160.45n
.meas tran a_p100 find v(vh) at=168.45n
.meas tran n_p100 find v(vh) at=176.45n
.meas tran r_p100 find v(vh) at=184.45n
.meas tran wu_m100 trig v(up) val='vdd/2' rise=1 td=191.95n targ v(up) val='vdd/2' fall=1 td=191.95n
.meas tran wd_m100 trig v(dn) val='vdd/2' rise=1 td=191.95n targ v(dn) val='vdd/2' fall=1 td=191.95n
.meas tran b_m100 find v(vh) at=192.45n
.meas tran a_m100 find v(vh) at=200.45n
.meas tran n_m100 find v(vh) at=208.45n
.meas tran r_m100 find v(vh) at=216.45n
.meas tran wu_p300 trig v(up) val='vdd/2' rise=1 td=223.95n targ v(up) val='vdd/2' fall=1 td=223.95n
.meas tran wd_p300 trig v(dn) val='vdd/2' rise=1 td=223.95n targ v(dn) val='vdd/2' fall=1 td=223.95n
.meas tran b_p300 find v(vh) at=224.45n
.meas tran a_p300 find v(vh) at=232.45n
.meas tran wu_m300 trig v(up) val='vdd/2' rise=1 td=255.95n targ v(up) val='vdd/2' fall=1 td=255.95n
.meas tran wd_m300 trig v(dn) val='vdd/2' rise=1 td=255.95n targ v(dn) val='vdd/2' fall=1 td=255.95n
.meas tran b_m300 find v(vh) at=256.45n
.meas tran a_m300 find v(vh) at=264.45n

* EACH HALF'S CAPACITOR AT THE END OF ITS TRANSFER AFTER 160.5 NS AND AT THE END OF THE RESET THAT FOLLOWS
* the half that takes the +100 ps step of cycle 20 transfers first; the other transfers in cycle 21
.meas tran csa_t find par('v(x1.xha.cst)-v(x1.xha.csb)') when v(x1.phita)='vdd/2' fall=1 td=160.5n
.meas tran csa_r find par('v(x1.xha.cst)-v(x1.xha.csb)') when v(x1.phira)='vdd/2' fall=1 td=168.95n
.meas tran csb_t find par('v(x1.xhb.cst)-v(x1.xhb.csb)') when v(x1.phitb)='vdd/2' fall=1 td=160.5n
.meas tran csb_r find par('v(x1.xhb.cst)-v(x1.xhb.csb)') when v(x1.phirb)='vdd/2' fall=1 td=168.95n

* FIGURES
.meas tran error_z0_ps param='(wu_z0-wd_z0)*1e12'
.meas tran dvh_z0_mv param='(a_z0-b_z0)*1e3'
.meas tran offset_mv param='(a_z0-b_z0)*1e3'
.meas tran error_p50_ps param='(wu_p50-wd_p50)*1e12'
.meas tran dvh_p50_mv param='(a_p50-b_p50)*1e3'
.meas tran error_m50_ps param='(wu_m50-wd_m50)*1e12'
.meas tran dvh_m50_mv param='(a_m50-b_m50)*1e3'
.meas tran error_p100_ps param='(wu_p100-wd_p100)*1e12'
.meas tran dvh_p100_mv param='(a_p100-b_p100)*1e3'
.meas tran error_m100_ps param='(wu_m100-wd_m100)*1e12'
.meas tran dvh_m100_mv param='(a_m100-b_m100)*1e3'
.meas tran error_p300_ps param='(wu_p300-wd_p300)*1e12'
.meas tran dvh_p300_mv param='(a_p300-b_p300)*1e3'
.meas tran error_m300_ps param='(wu_m300-wd_m300)*1e12'
.meas tran dvh_m300_mv param='(a_m300-b_m300)*1e3'

* HOLD POLE: THE PART OF A STEP LEFT ONE CYCLE LATER, NEITHER PUMP SIDE PULSING
.meas tran hold_pole param='(n_p100-b_p100)/(a_p100-b_p100)'
.meas tran hold_pole param='(n_m100-b_m100)/(a_m100-b_m100)'

* WHAT A RESET KEEPS OF WHAT ITS CAPACITOR HELD: THE HALVES' DIFFERENCE AFTER THEIR RESETS AGAINST
* THEIR DIFFERENCE AFTER THEIR TRANSFERS (each also keeps the reset switch's own charge, the same in both)
.meas tran reset_kept_pct param='100*(csa_r-csb_r)/(csa_t-csb_t)'

* REMNANT: WHAT THE SAME HALF STILL HOLDS OF ITS SAMPLE TWO CYCLES LATER, AS A SHARE OF THE STEP
* (1 - a) r in vh[n+2] = a^2 s + (1 - a) r s, where a is the hold pole read from the same step
.meas tran remnant_pct param='100*((r_p100-b_p100)/(a_p100-b_p100) - ((n_p100-b_p100)/(a_p100-b_p100))**2)'
.meas tran remnant_pct param='100*((r_m100-b_m100)/(a_m100-b_m100) - ((n_m100-b_m100)/(a_m100-b_m100))**2)'
.end
