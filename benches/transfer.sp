Wakto proportional path: hold pole, remnant and reset after a 100 ps step of each sign (rows hold_pole, remnant)
* The cases of -300 to +300 ps, with the step at zero error, are the transfer_curve bench, run by
* hand: this deck keeps the lead and the two cases that the rows read, in cycles 8 and 12.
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
* 200 ps after the lagging edge; +100 ps in cycle 8 and -100 ps in cycle 12, so vh has settled back
* Zero-error pulses in cycles 2 to 4 give the pump the same history before every case: the first pulse
* after enable leaves a different step (2.5 mV more at the slow corner, 2.6 mV less at tt).
vup upsrc 0 pwl(0 0 16.935n 0 16.965n {vdd} 17.135n {vdd} 17.165n 0 24.935n 0 24.965n {vdd} 25.135n {vdd} 25.165n 0 32.935n 0 32.965n {vdd} 33.135n {vdd} 33.165n 0 64.935n 0 64.965n {vdd} 65.235n {vdd} 65.265n 0 97.035n 0 97.065n {vdd} 97.235n {vdd} 97.265n 0)
rup upsrc upin 50
xup1 upb upin vdd 0 sg13g2_inv_2
xup2 up upb vdd 0 sg13g2_inv_2
vdn dnsrc 0 pwl(0 0 16.935n 0 16.965n {vdd} 17.135n {vdd} 17.165n 0 24.935n 0 24.965n {vdd} 25.135n {vdd} 25.165n 0 32.935n 0 32.965n {vdd} 33.135n {vdd} 33.165n 0 65.035n 0 65.065n {vdd} 65.235n {vdd} 65.265n 0 96.935n 0 96.965n {vdd} 97.235n {vdd} 97.265n 0)
rdn dnsrc dnin 50
xdn1 dnb dnin vdd 0 sg13g2_inv_2
xdn2 dn dnb vdd 0 sg13g2_inv_2

* DEVICE UNDER TEST
x1 up upb dn dnb ref enp vcm vh ibcp vdd 0 propath
xvar vh 0 cap_cmim w=5.1e-6 l=5.1e-6  $ 40 fF standing for the varactor

* a 20 ps largest step: against 5 ps it moved the steps and poles by under 1 % (tt, 125 C) at under half the CPU time
.tran 5p 122n 0 20p

* HOLD NODE 0.5 NS BEFORE THE EDGE AND 0.5 NS BEFORE THE NEXT; ERROR AS THE WIDTH DIFFERENCE
* Both reads fall at the same point of the cycle. vh is read as it stands, as the varactor sees it:
* vcm carries a kick of about a millivolt from each reset's start, which at slow and -40 C comes
* 0.3 ns before the read and scales with what the half held, so vh - vcm there read 7.6 % and -4.4 %
* for the remnant where vh itself reads 1.7 % and 2.2 % (doc/notes/propath-remnant.md).
.meas tran wu_p100 trig v(up) val='vdd/2' rise=1 td=63.95n targ v(up) val='vdd/2' fall=1 td=63.95n
.meas tran wd_p100 trig v(dn) val='vdd/2' rise=1 td=63.95n targ v(dn) val='vdd/2' fall=1 td=63.95n
.meas tran b_p100 find v(vh) at=64.45n
.meas tran a_p100 find v(vh) at=72.45n
.meas tran n_p100 find v(vh) at=80.45n
.meas tran r_p100 find v(vh) at=88.45n
.meas tran wu_m100 trig v(up) val='vdd/2' rise=1 td=95.95n targ v(up) val='vdd/2' fall=1 td=95.95n
.meas tran wd_m100 trig v(dn) val='vdd/2' rise=1 td=95.95n targ v(dn) val='vdd/2' fall=1 td=95.95n
.meas tran b_m100 find v(vh) at=96.45n
.meas tran a_m100 find v(vh) at=104.45n
.meas tran n_m100 find v(vh) at=112.45n
.meas tran r_m100 find v(vh) at=120.45n

* EACH HALF'S CAPACITOR AT THE END OF ITS TRANSFER AFTER 64.5 NS AND AT THE END OF THE RESET THAT FOLLOWS
* the half that takes the +100 ps step of cycle 8 transfers first; the other transfers in cycle 9
.meas tran csa_t find par('v(x1.xha.cst)-v(x1.xha.csb)') when v(x1.phita)='vdd/2' fall=1 td=64.50n
.meas tran csa_r find par('v(x1.xha.cst)-v(x1.xha.csb)') when v(x1.phira)='vdd/2' fall=1 td=72.95n
.meas tran csb_t find par('v(x1.xhb.cst)-v(x1.xhb.csb)') when v(x1.phitb)='vdd/2' fall=1 td=64.50n
.meas tran csb_r find par('v(x1.xhb.cst)-v(x1.xhb.csb)') when v(x1.phirb)='vdd/2' fall=1 td=72.95n

* FIGURES
.meas tran error_p100_ps param='(wu_p100-wd_p100)*1e12'
.meas tran dvh_p100_mv param='(a_p100-b_p100)*1e3'
.meas tran error_m100_ps param='(wu_m100-wd_m100)*1e12'
.meas tran dvh_m100_mv param='(a_m100-b_m100)*1e3'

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
