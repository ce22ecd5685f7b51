Wakto bias: pump reference, oscillator tail current and vcm after start-up
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bias.spice
.options method=trap

* SUPPLY
vdd vdd 0 {vdd}

* ENABLE: RISES AT 20 NS THROUGH A KIT BUFFER
ven ensrc 0 pulse(0 {vdd} 20n 100p 100p 1 2)
rens ensrc enin 50
xen en enin vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xbias en ibcp ibvco vcm vdd 0 bias

* LOADS: REPLICAS OF THE PUMP MIRROR DIODE AND THE OSCILLATOR TAIL DIODE
* the zero-volt sources only read the currents
vicp ibcp cpd 0
xcpd cpd cpd cps 0 sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xcps cps vdd cpe 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcpe cpe vdd 0 0 sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
vivco ibvco vcod 0
xvco vcod vcod 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=0.95p ps=10.68u pd=5.38u
cwcp cpd 0 20f  $ wire estimate
cwvco vcod 0 20f  $ wire estimate

.tran 1n 1.5u

* FIGURES, 1.4 US AFTER ENABLE
.meas tran iref_ua find par('i(vicp)*1e6') at=1.45u
.meas tran ivco_ua find par('i(vivco)*1e6') at=1.45u
.meas tran vcm_v find v(vcm) at=1.45u
.meas tran vcm_err_mv find par('(v(vcm)-0.5*v(vdd))*1e3') at=1.45u
.meas tran power_uw find par('-i(vdd)*v(vdd)*1e6') at=1.45u
.meas tran ioff_ua find par('i(vicp)*1e6') at=15n
.end
