Wakto proportional path: the hold-node step and pole at a reference duty against the same path at 50 %
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/refbuf.spice
.include ../cells/propath.spice
.include ../cells/bias.spice
* a 10 Gohm shunt on every node lets the operating point converge at the slow corner and -40 C
.options method=trap rshunt=1e10
* reference high time of the first copy as a share of its period; the second copy runs at 50 %
.param duty=0.5

* SUPPLY
vdd vdd 0 {vdd}

* ENABLES THROUGH KIT BUFFERS
ven ensrc 0 {vdd}
xenbias enbias ensrc vdd 0 sg13g2_buf_1
venp enpsrc 0 pulse(0 {vdd} 12n 100p 100p 1 2)
xenp enp enpsrc vdd 0 sg13g2_buf_1

* BIAS, ONE FOR EACH COPY
xbias1 enbias ibcp1 ibvco1 vcm1 vdd 0 bias
xvco1 ibvco1 ibvco1 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=0.95p ps=10.68u pd=5.38u  $ oscillator tail diode
xbias2 enbias ibcp2 ibvco2 vcm2 vdd 0 bias
xvco2 ibvco2 ibvco2 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=0.95p ps=10.68u pd=5.38u  $ oscillator tail diode

* REFERENCES: 125 MHz, 100 ps edges, 50 ohm sources into the pads, rising edges together
vref1 refsrc1 0 pulse(0 {vdd} 0.95n 100p 100p {duty*8n-100p} 8n)
rref1 refsrc1 ref_in1 50
cpad1 ref_in1 0 5f
xrefbuf1 ref_in1 ref1 vdd 0 refbuf
vref2 refsrc2 0 pulse(0 {vdd} 0.95n 100p 100p 3.9n 8n)
rref2 refsrc2 ref_in2 50
cpad2 ref_in2 0 5f
xrefbuf2 ref_in2 ref2 vdd 0 refbuf

* REF LOADS: DETECTOR, FLOP AND CONTROLLER INPUTS
xl11 rl11 ref1 vdd 0 sg13g2_inv_2
xl12 rl12 ref1 vdd 0 sg13g2_inv_2
xl13 rl13 ref1 vdd 0 sg13g2_inv_2
xl14 rl14 ref1 vdd 0 sg13g2_inv_2
cwref1 ref1 0 30f  $ wire estimate
xl21 rl21 ref2 vdd 0 sg13g2_inv_2
xl22 rl22 ref2 vdd 0 sg13g2_inv_2
xl23 rl23 ref2 vdd 0 sg13g2_inv_2
xl24 rl24 ref2 vdd 0 sg13g2_inv_2
cwref2 ref2 0 30f  $ wire estimate

* DETECTOR OUTPUTS THROUGH KIT CELLS, THE SAME PULSES INTO BOTH COPIES
* zero-error pulses in cycles 2 to 4 and 6, +100 ps in cycle 8 and -100 ps in cycle 12, each pulse
* ending 200 ps after the lagging edge as a tri-state detector's does
vup upsrc 0 pwl(0 0 16.935n 0 16.965n {vdd} 17.135n {vdd} 17.165n 0 24.935n 0 24.965n {vdd} 25.135n {vdd} 25.165n 0 32.935n 0 32.965n {vdd} 33.135n {vdd} 33.165n 0 48.935n 0 48.965n {vdd} 49.135n {vdd} 49.165n 0 64.935n 0 64.965n {vdd} 65.235n {vdd} 65.265n 0 97.035n 0 97.065n {vdd} 97.235n {vdd} 97.265n 0)
rup upsrc upin 50
xup1 upb upin vdd 0 sg13g2_inv_2
xup2 up upb vdd 0 sg13g2_inv_2
vdn dnsrc 0 pwl(0 0 16.935n 0 16.965n {vdd} 17.135n {vdd} 17.165n 0 24.935n 0 24.965n {vdd} 25.135n {vdd} 25.165n 0 32.935n 0 32.965n {vdd} 33.135n {vdd} 33.165n 0 48.935n 0 48.965n {vdd} 49.135n {vdd} 49.165n 0 65.035n 0 65.065n {vdd} 65.235n {vdd} 65.265n 0 96.935n 0 96.965n {vdd} 97.235n {vdd} 97.265n 0)
rdn dnsrc dnin 50
xdn1 dnb dnin vdd 0 sg13g2_inv_2
xdn2 dn dnb vdd 0 sg13g2_inv_2

* DEVICES UNDER TEST
x1 up upb dn dnb ref1 enp vcm1 vh1 ibcp1 vdd 0 propath
xvar1 vh1 0 cap_cmim w=5.1e-6 l=5.1e-6  $ 40 fF standing for the varactor
x2 up upb dn dnb ref2 enp vcm2 vh2 ibcp2 vdd 0 propath
xvar2 vh2 0 cap_cmim w=5.1e-6 l=5.1e-6  $ 40 fF standing for the varactor

* a 20 ps largest step, as in the transfer bench
.tran 5p 114n 0 20p

* HOLD NODES 0.5 NS BEFORE THE EDGE, BEFORE THE NEXT AND ONE CYCLE LATER, AS THEY STAND (AS IN THE
* TRANSFER BENCH: vcm's kick at each reset's start would be read with them)
.meas tran b1_p find v(vh1) at=64.45n
.meas tran a1_p find v(vh1) at=72.45n
.meas tran n1_p find v(vh1) at=80.45n
.meas tran b2_p find v(vh2) at=64.45n
.meas tran a2_p find v(vh2) at=72.45n
.meas tran n2_p find v(vh2) at=80.45n
.meas tran b1_m find v(vh1) at=96.45n
.meas tran a1_m find v(vh1) at=104.45n
.meas tran n1_m find v(vh1) at=112.45n
.meas tran b2_m find v(vh2) at=96.45n
.meas tran a2_m find v(vh2) at=104.45n
.meas tran n2_m find v(vh2) at=112.45n

* FIGURES: HOW FAR THE COPY AT THE DUTY LIES FROM THE COPY AT 50 %, BOTH SIGNS
.meas tran step_duty_pct param='100*abs((a1_p-b1_p)/(a2_p-b2_p)-1)'
.meas tran step_duty_pct param='100*abs((a1_m-b1_m)/(a2_m-b2_m)-1)'
.meas tran pole_duty_pct param='100*abs(((n1_p-b1_p)/(a1_p-b1_p))/((n2_p-b2_p)/(a2_p-b2_p))-1)'
.meas tran pole_duty_pct param='100*abs(((n1_m-b1_m)/(a1_m-b1_m))/((n2_m-b2_m)/(a2_m-b2_m))-1)'
.meas tran dvh_p_mv param='(a2_p-b2_p)*1e3'
.meas tran dvh_m_mv param='(a2_m-b2_m)*1e3'
.end
