Wakto bbflop: resolution and clock-to-q, with the pfd beside it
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
* skew = fb rising minus ref rising, one value a reference cycle; each decision flips q
.param tref=8n t0=2n tedge=60p
* in ps
.param s0=20 s1=-20 s2=5 s3=-5 s4=1 s5=-1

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
let half = 0.5*@vdd[dc]
let tref = 8e-9
let t0 = 2e-9

* SWEEP
tran 0.5p 50n 0 3p
let c4 = t0 + 4*tref
let c5 = t0 + 5*tref

* sign at +1 ps (fb lags, q = 0) and at -1 ps (fb leads, q = 1), read from the capture flop
* half a cycle after its falling-edge capture
meas tran e4 find v(early) at=41e-9
meas tran e5 find v(early) at=49e-9
let ok4 = e4 lt half
let ok5 = e5 gt half
echo "resolved = $&ok4"
echo "resolved = $&ok5"

meas tran tq4 when v(q)=$&half fall=1 td=33e-9
meas tran tq5 when v(q)=$&half rise=1 td=41e-9
meas tran tc4 when v(ref)=$&half rise=1 td=33e-9
meas tran tc5 when v(ref)=$&half rise=1 td=41e-9
let clkq4 = (tq4 - tc4)*1e9
let clkq5 = (tq5 - tc5)*1e9
echo "clkq_ns = $&clkq4"
echo "clkq_ns = $&clkq5"

* PFD ZERO
* up minus dn width at +5 ps and -5 ps of skew, interpolated to zero
meas tran uw2 trig v(up) val=$&half rise=1 td=17e-9 targ v(up) val=$&half fall=1 td=17e-9
meas tran dw2 trig v(dn) val=$&half rise=1 td=17e-9 targ v(dn) val=$&half fall=1 td=17e-9
meas tran uw3 trig v(up) val=$&half rise=1 td=25e-9 targ v(up) val=$&half fall=1 td=25e-9
meas tran dw3 trig v(dn) val=$&half rise=1 td=25e-9 targ v(dn) val=$&half fall=1 td=25e-9
let dif2 = uw2 - dw2
let dif3 = uw3 - dw3
let pfdzero = 5e-12 - dif2*(-10e-12)/(dif3 - dif2)

* skews below are taken at the ports: the driver inverters' own delay difference is removed
meas tran tr2 when v(ref)=$&half rise=1 td=17e-9
meas tran tf2 when v(fb)=$&half rise=1 td=17e-9
let portdelta = (tf2 - tr2 - 5e-12)*1e12
set portdelta = "$&portdelta"
let pfdzerops = pfdzero*1e12 + portdelta
set pfdzero = "$&pfdzerops"

* The balance point's bisection (threshold_ps, pfd_zero_ps, offset_ps) is the bbflop_balance bench,
* run by hand: no row reads it.
.endc
.end
