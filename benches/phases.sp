Wakto proportional path: non-overlap phases, planted charge and hold-node ripple
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/refbuf.spice
.include ../cells/propath.spice
.include ../cells/bias.spice
* a 10 Gohm shunt on every node lets the operating point converge at the slow corner and -40 C
.options method=trap rshunt=1e10

* SUPPLIES
* separate sources only to read each block's power
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddp vddp 0 {vdd}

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
xrefbuf ref_in ref vddr 0 refbuf

* REF LOADS: DETECTOR, FLOP AND CONTROLLER INPUTS
xl1 rl1 ref vdd 0 sg13g2_inv_2
xl2 rl2 ref vdd 0 sg13g2_inv_2
xl3 rl3 ref vdd 0 sg13g2_inv_2
xl4 rl4 ref vdd 0 sg13g2_inv_2
cwref ref 0 30f  $ wire estimate

* DETECTOR OUTPUTS THROUGH KIT CELLS
* up carries one planted 100 ps pulse at the reference edge of cycle 7; dn stays idle
vup upsrc 0 pulse(0 {vdd} 56.95n 50p 50p 50p 1u)
rup upsrc upin 50
xup1 upb upin vdd 0 sg13g2_inv_2
xup2 up upb vdd 0 sg13g2_inv_2
vdn dnsrc 0 0
rdn dnsrc dnin 50
xdn1 dnb dnin vdd 0 sg13g2_inv_2
xdn2 dn dnb vdd 0 sg13g2_inv_2

* DEVICE UNDER TEST
x1 up upb dn dnb ref enp vcm vh ibcp vddp 0 propath
xvar vh 0 cap_cmim w=5.1e-6 l=5.1e-6  $ 40 fF standing for the varactor

.tran 5p 72n

* PHASES IN CYCLE 5 (REFERENCE EDGE NEAR 41 NS)
.meas tran td_s trig v(ref) val='vdd/2' rise=1 td=40.5n targ v(x1.refd) val='vdd/2' rise=1 td=40.5n
.meas tran td2_s trig v(ref) val='vdd/2' rise=1 td=40.5n targ v(x1.refd2) val='vdd/2' rise=1 td=40.5n
.meas tran pstart_s trig v(ref) val='vdd/2' rise=1 td=48.5n targ v(x1.phip) val='vdd/2' rise=1 td=44.5n
.meas tran phip_s trig v(x1.phip) val='vdd/2' rise=1 td=36.5n targ v(x1.phip) val='vdd/2' fall=1 td=36.5n
.meas tran phit_s trig v(x1.phit) val='vdd/2' rise=1 td=40.5n targ v(x1.phit) val='vdd/2' fall=1 td=40.5n
.meas tran phir_s trig v(x1.phir) val='vdd/2' rise=1 td=40.5n targ v(x1.phir) val='vdd/2' fall=1 td=40.5n
.meas tran g_pt trig v(x1.phip) val='vdd/2' fall=1 td=40.5n targ v(x1.phit) val='vdd/2' rise=1 td=40.5n
.meas tran g_tr trig v(x1.phit) val='vdd/2' fall=1 td=40.5n targ v(x1.phir) val='vdd/2' rise=1 td=40.5n
.meas tran g_rp trig v(x1.phir) val='vdd/2' fall=1 td=44.5n targ v(x1.phip) val='vdd/2' rise=1 td=44.5n
.meas tran g_pe trig v(x1.phipe) val='vdd/2' fall=1 td=40.5n targ v(x1.phip) val='vdd/2' fall=1 td=40.5n
.meas tran g_tl trig v(x1.phit) val='vdd/2' fall=1 td=40.5n targ v(x1.phitl) val='vdd/2' fall=1 td=40.5n
.meas tran g_pb trig v(x1.phip) val='vdd/2' fall=1 td=40.5n targ v(x1.phitl) val='vdd/2' rise=1 td=40.5n
.meas tran g_lr trig v(x1.phitl) val='vdd/2' fall=1 td=40.5n targ v(x1.phir) val='vdd/2' rise=1 td=40.5n

* POWER AND REFERENCE EDGE OVER CYCLE 5
.meas tran i_refbuf avg i(vddr) from=40.95n to=48.95n
.meas tran i_propath avg i(vddp) from=40.95n to=48.95n
.meas tran ref_tr trig v(ref) val='0.2*vdd' rise=1 td=40.5n targ v(ref) val='0.8*vdd' rise=1 td=40.5n

* HOLD-NODE RIPPLE OVER CYCLE 5, NO PUMP PULSE
.meas tran vh_max max v(vh) from=40.95n to=48.95n
.meas tran vh_min min v(vh) from=40.95n to=48.95n

* PLANTED PULSE IN CYCLE 7: HOLD NODE (FROM VCM) BEFORE AND AFTER THE TRANSFER, AND ONE CYCLE LATER
.meas tran upw_s trig v(up) val='vdd/2' rise=1 td=56n targ v(up) val='vdd/2' fall=1 td=56n
.meas tran vh_before find par('v(vh)-v(vcm)') at=58.45n
.meas tran vh_after find par('v(vh)-v(vcm)') at=62.95n
.meas tran vh_next find par('v(vh)-v(vcm)') at=70.95n

* FIGURES
.meas tran td_ns param='td_s*1e9'
.meas tran td2_ns param='td2_s*1e9'
.meas tran phip_start_ns param='pstart_s*1e9'
.meas tran phip_ns param='phip_s*1e9'
.meas tran phit_ns param='phit_s*1e9'
.meas tran phir_ns param='phir_s*1e9'
.meas tran gap_ns param='g_pt*1e9'
.meas tran gap_ns param='g_tr*1e9'
.meas tran gap_ns param='g_rp*1e9'
.meas tran gap_ns param='g_pe*1e9'
.meas tran gap_ns param='g_tl*1e9'
.meas tran gap_ns param='g_pb*1e9'
.meas tran gap_ns param='g_lr*1e9'
.meas tran feedthrough_mv param='(vh_max-vh_min)*1e3'
.meas tran refbuf_uw param='-i_refbuf*vdd*1e6'
.meas tran propath_uw param='-i_propath*vdd*1e6'
.meas tran ref_rise_ps param='ref_tr*1e12'
.meas tran upwidth_ps param='upw_s*1e12'
.meas tran dvh_mv param='(vh_after-vh_before)*1e3'
.meas tran hold_pole param='(vh_next-vh_before)/(vh_after-vh_before)'
.meas tran vh_offset_mv param='vh_before*1e3'
.end
