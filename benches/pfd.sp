Wakto pfd: up and dn widths against skew, reset width and up/dn skew
* ref and fb come from pulse sources with 60 ps edges behind kit inverters (sg13g2_inv_2) and
* drive the pfd and the bbflop, as in the loop. Each pfd output carries a pump switch gate of
* about 4 fF and 10 fF of wire.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/pfd.spice
.include ../cells/bbflop.spice
.param vdd=1.2

* SKEW
* skew = fb rising minus ref rising, set for the second of two cycles
.param tref=8n t0=1n tedge=60p skewps=0

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* SOURCES
Vrefs refs 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Vfbs fbs 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0 {t0+tref/2} 0 {t0+tref/2+tedge} {vdd}
+ {t0+tref+skewps*1p} {vdd} {t0+tref+skewps*1p+tedge} 0 {t0+1.5*tref+skewps*1p} 0 {t0+1.5*tref+skewps*1p+tedge} {vdd})
Xrefdrv ref refs vdd vss sg13g2_inv_2
Xfbdrv fb fbs vdd vss sg13g2_inv_2
* wire estimate
Cref ref vss 5f
Cfb fb vss 5f

* DETECTORS
Xpfd ref fb up upb dn dnb vdd vss pfd
Xbb fb ref q qb vdd vss bbflop
Xqload ql q vdd vss sg13g2_inv_1
Xqbload qbl qb vdd vss sg13g2_inv_1
Cq q vss 5f
Cqb qb vss 5f

* PUMP SWITCH GATES
XLup vss up vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLdn vss dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLupb vdd upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLdnb vdd dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cup up vss 10f
Cdn dn vss 10f
Cupb upb vss 10f
Cdnb dnb vss 10f

.options method=trap
.control
let half = 0.5*@vdd[dc]
set skews = ( -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100 )
echo "skew_ps up_ps dn_ps"
foreach s $skews
  alterparam skewps = $s
  reset
  tran 1p 14n 0 5p
  meas tran wup trig v(up) val=$&half rise=1 td=8.5e-9 targ v(up) val=$&half fall=1 td=8.5e-9
  meas tran wdn trig v(dn) val=$&half rise=1 td=8.5e-9 targ v(dn) val=$&half fall=1 td=8.5e-9
  let wupps = wup*1e12
  let wdnps = wdn*1e12
  echo "$s $&wupps $&wdnps"
  if $s = 0
    meas tran tur when v(up)=$&half rise=1 td=8.5e-9
    meas tran tdr when v(dn)=$&half rise=1 td=8.5e-9
    meas tran tubf when v(upb)=$&half fall=1 td=8.5e-9
    meas tran tdbf when v(dnb)=$&half fall=1 td=8.5e-9
    meas tran tref when v(ref)=$&half rise=1 td=8.5e-9
    meas tran trst trig v(xpfd.rst) val=$&half rise=1 td=8.5e-9 targ v(xpfd.rst) val=$&half fall=1 td=8.5e-9
    let reset = wupps
    let rstpulse = trst*1e12
    let updn = (tur - tdr)*1e12
    let widths = wupps - wdnps
    let cross_up = (tubf - tur)*1e12
    let cross_dn = (tdbf - tdr)*1e12
    let clkup = (tur - tref)*1e12
    echo "reset_ps = $&reset"
    echo "updn_skew_ps = $&updn"
    echo "updn_width_ps = $&widths"
    echo "rst_pulse_ps = $&rstpulse"
    echo "upb_skew_ps = $&cross_up"
    echo "dnb_skew_ps = $&cross_dn"
    echo "ref_to_up_ps = $&clkup"
  end
end
.endc
.end
