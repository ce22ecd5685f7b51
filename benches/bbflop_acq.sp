Wakto bbflop: sign at phase errors of nanoseconds, as in acquisition
* ref and fb come from pulse sources with 60 ps edges behind kit inverters (sg13g2_inv_2), as
* from the refbuf and the divider, and each drives both the pfd and the bbflop as in the loop.
* q goes to a kit sg13g2_dfrbp_1 clocked on the falling edge of ref, as in the controller.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/pfd.spice
.include ../cells/bbflop.spice

* SKEW SEQUENCE
* skew = fb rising minus ref rising, one value a reference cycle, in ps; the steps keep fb's
* period between 4 and 12 ns
.param tref=8n t0=2n tedge=60p
.param s0=-3800 s1=-3000 s2=-2000 s3=2000 s4=3000 s5=3800

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* SOURCES
* the sources are inverted; the kit inverters make the rising edges of ref and fb
Vrefs refs 0 pwl(0 {vdd}
+ {t0} {vdd} {t0+tedge} 0 {t0+tref/2} 0 {t0+tref/2+tedge} {vdd}
+ {t0+tref} {vdd} {t0+tref+tedge} 0 {t0+1.5*tref} 0 {t0+1.5*tref+tedge} {vdd}
+ {t0+2*tref} {vdd} {t0+2*tref+tedge} 0 {t0+2.5*tref} 0 {t0+2.5*tref+tedge} {vdd}
+ {t0+3*tref} {vdd} {t0+3*tref+tedge} 0 {t0+3.5*tref} 0 {t0+3.5*tref+tedge} {vdd}
+ {t0+4*tref} {vdd} {t0+4*tref+tedge} 0 {t0+4.5*tref} 0 {t0+4.5*tref+tedge} {vdd}
+ {t0+5*tref} {vdd} {t0+5*tref+tedge} 0 {t0+5.5*tref} 0 {t0+5.5*tref+tedge} {vdd})
Vfbs fbs 0 pwl(0 {vdd}
+ {t0+s0*1p} {vdd} {t0+s0*1p+tedge} 0 {t0+tref/2+s0*1p} 0 {t0+tref/2+s0*1p+tedge} {vdd}
+ {t0+tref+s1*1p} {vdd} {t0+tref+s1*1p+tedge} 0 {t0+1.5*tref+s1*1p} 0 {t0+1.5*tref+s1*1p+tedge} {vdd}
+ {t0+2*tref+s2*1p} {vdd} {t0+2*tref+s2*1p+tedge} 0 {t0+2.5*tref+s2*1p} 0 {t0+2.5*tref+s2*1p+tedge} {vdd}
+ {t0+3*tref+s3*1p} {vdd} {t0+3*tref+s3*1p+tedge} 0 {t0+3.5*tref+s3*1p} 0 {t0+3.5*tref+s3*1p+tedge} {vdd}
+ {t0+4*tref+s4*1p} {vdd} {t0+4*tref+s4*1p+tedge} 0 {t0+4.5*tref+s4*1p} 0 {t0+4.5*tref+s4*1p+tedge} {vdd}
+ {t0+5*tref+s5*1p} {vdd} {t0+5*tref+s5*1p+tedge} 0 {t0+5.5*tref+s5*1p} 0 {t0+5.5*tref+s5*1p+tedge} {vdd})
Xrefdrv ref refs vdd vss sg13g2_inv_2
Xfbdrv fb fbs vdd vss sg13g2_inv_2
* wire estimate
Cref ref vss 5f
Cfb fb vss 5f

* DETECTORS
Xpfd ref fb up upb dn dnb vdd vss pfd
Xbb fb ref q qb vdd vss bbflop

* PUMP SWITCH GATES
* about 4 fF of source-switch gate and 10 fF of wire on each pfd output
XLup vss up vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLdn vss dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLupb vdd upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLdnb vdd dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cup up vss 10f
Cdn dn vss 10f
Cupb upb vss 10f
Cdnb dnb vss 10f

* CONTROLLER CAPTURE
* the capture clock is a copy of ref's falling edge from the same source, off the ref net
Xcap1 capn refs vdd vss sg13g2_inv_1
Xcap2 capck capn vdd vss sg13g2_inv_1
Xcap early early_n capck q vdd vdd vss sg13g2_dfrbp_1
Xqbload qbl qb vdd vss sg13g2_inv_1
* wire estimate
Cq q vss 5f
Cqb qb vss 5f

.options method=trap
.control
tran 0.5p 50n 0 3p
let half = 0.5*@vdd[dc]

* q half a cycle after each decision: 1 for fb leading (negative skew)
* -3800 ps puts fb's falling edge inside the latch window, where the reading is 0
meas tran q0 find v(q) at=5.5e-9
meas tran q1 find v(q) at=13.5e-9
meas tran q2 find v(q) at=21.5e-9
meas tran q3 find v(q) at=29.5e-9
meas tran q4 find v(q) at=37.5e-9
meas tran q5 find v(q) at=45.5e-9
let wrong = (q1 lt half) + (q2 lt half) + (q3 gt half) + (q4 gt half) + (q5 gt half)
echo "acquisition_wrong_signs = $&wrong"
.endc
.end
