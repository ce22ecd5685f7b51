Wakto proportional path: both halves' phases at a reference duty, one phiP across each edge, planted charge and hold-node ripple
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/refbuf.spice
.include ../cells/propath.spice
.include ../cells/bias.spice
* a 10 Gohm shunt on every node lets the operating point converge at the slow corner and -40 C
.options method=trap rshunt=1e10
* reference high time as a share of its period, at mid-supply
.param duty=0.5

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
vref refsrc 0 pulse(0 {vdd} 0.95n 100p 100p {duty*8n-100p} 8n)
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

.control
set noaskquit
* a 20 ps largest step: against 5 ps it moved every phase figure at fast by under 10 ps
tran 5p 74n 0 20p
let half = 0.5*@vdd[dc]

* EACH HALF IN ITS FIRST TRANSFER AFTER 40.5 NS (CYCLES 5 AND 6)
* a: the half's own phases; o: the other half's
let half_index = 0
while half_index < 2
  if half_index = 0
    set h = a
    set o = b
  else
    set h = b
    set o = a
  end
  meas tran tt1 when v(x1.phit$h)=$&half rise=1 td=40.5e-9
  meas tran tt2 when v(x1.phit$h)=$&half fall=1 td=$&tt1
  let from = tt1 - 7.9e-9
  meas tran te when v(ref)=$&half rise=1 td=$&from
  let before = te - 7.9e-9
  meas tran tpr when v(x1.phip$h)=$&half rise=1 td=$&before
  meas tran tbo when v(x1.phibo)=$&half fall=1 td=$&te
  meas tran tbc when v(x1.phibo)=$&half rise=1 td=$&tbo
  meas tran tpf when v(x1.phip$h)=$&half fall=1 td=$&te
  meas tran trr when v(x1.phir$h)=$&half rise=1 td=$&tt2
  meas tran trf when v(x1.phir$h)=$&half fall=1 td=$&trr
  meas tran tpn when v(x1.phip$h)=$&half rise=1 td=$&trf
  meas tran top when v(x1.phip$o)=$&half rise=1 td=$&tpf
  meas tran tot when v(x1.phit$o)=$&half rise=1 td=$&tt2
  meas tran trefd when v(x1.refd)=$&half rise=1 td=$&te
  meas tran tf when v(x1.f)=$&half fall=1 td=$&te
  let phit = (tt2 - tt1)*1e9
  let lead = (te - tpr)*1e9
  let tdns = (trefd - te)*1e9
  let frame = (tf - te)*1e9
  let phir = (trf - trr)*1e9
  let bopen = (tbc - tbo)*1e9
  let gbp = (tpf - tbo)*1e9
  let gpt = (tt1 - tpf)*1e9
  let gtr = (trr - tt2)*1e9
  let grp = (tpn - trf)*1e9
  let gpp = (top - tpf)*1e9
  let gtt = (tot - tt2)*1e9
  let gbt = (tt1 - tbc)*1e9
  echo "phit_ns = $&phit"
  echo "phip_lead_ns = $&lead"
  echo "gap_ns = $&gbp"
  echo "gap_ns = $&gpt"
  echo "gap_ns = $&gtr"
  echo "gap_ns = $&grp"
  echo "gap_ns = $&gpp"
  echo "gap_ns = $&gtt"
  echo "bottom_skew_ns = $&gbt"
  echo "td_ns = $&tdns"
  echo "frame_ns = $&frame"
  echo "phir_ns = $&phir"
  echo "bottom_open_ns = $&bopen"
  let half_index = half_index + 1
end

* ONE PHIP ACROSS EACH REFERENCE EDGE
* from 0.4 ns before each edge of cycles 2 to 8 until just before refd2 ends the pump phase, exactly
* one half samples, and the same one throughout: read 0.4 ns before the edge, at it, just before
* refd ends the pulse window and just before refd2, since the half must still be on the pump when
* its bottom plate opens at refd
let onephip = 1
let k = 3
while k < 10
  meas tran tek when v(ref)=$&half rise=$&k
  meas tran trk when v(x1.refd)=$&half rise=1 td=$&tek
  meas tran trk2 when v(x1.refd2)=$&half rise=1 td=$&tek
  let t1 = tek - 0.4e-9
  let t3 = trk - 50e-12
  let t4 = trk2 - 50e-12
  meas tran pa1 find v(x1.phipa) at=$&t1
  meas tran pb1 find v(x1.phipb) at=$&t1
  meas tran pa2 find v(x1.phipa) at=$&tek
  meas tran pb2 find v(x1.phipb) at=$&tek
  meas tran pa3 find v(x1.phipa) at=$&t3
  meas tran pb3 find v(x1.phipb) at=$&t3
  meas tran pa4 find v(x1.phipa) at=$&t4
  meas tran pb4 find v(x1.phipb) at=$&t4
  let na = (pa1 gt half) + (pa2 gt half) + (pa3 gt half) + (pa4 gt half)
  let nb = (pb1 gt half) + (pb2 gt half) + (pb3 gt half) + (pb4 gt half)
  if ((na + nb) lt 4) or (na*nb gt 0)
    let onephip = 0
  end
  let k = k + 1
end
echo "one_phip = $&onephip"

* POWER AND REFERENCE EDGE OVER CYCLES 5 AND 6
meas tran i_refbuf avg i(vddr) from=40.95e-9 to=56.95e-9
meas tran i_propath avg i(vddp) from=40.95e-9 to=56.95e-9
meas tran ref_tr trig v(ref) val=0.24 rise=1 td=40.5e-9 targ v(ref) val=0.96 rise=1 td=40.5e-9
let refbufuw = -i_refbuf*@vdd[dc]*1e6
let propathuw = -i_propath*@vdd[dc]*1e6
meas tran ref_hi trig v(ref) val=$&half rise=1 td=40.5e-9 targ v(ref) val=$&half fall=1 td=40.5e-9
let refrise = ref_tr*1e12
let refduty = ref_hi/8e-9*100
echo "ref_duty_pct = $&refduty"
echo "refbuf_uw = $&refbufuw"
echo "propath_uw = $&propathuw"
echo "ref_rise_ps = $&refrise"

* HOLD-NODE RIPPLE OVER CYCLES 5 AND 6, NO PUMP PULSE
meas tran vh_max max v(vh) from=40.95e-9 to=56.95e-9
meas tran vh_min min v(vh) from=40.95e-9 to=56.95e-9
let feed = (vh_max - vh_min)*1e3
echo "feedthrough_mv = $&feed"

* PLANTED PULSE IN CYCLE 7: HOLD NODE (FROM VCM) BEFORE AND AFTER THE TRANSFER, AND ONE CYCLE LATER
meas tran upw trig v(up) val=$&half rise=1 td=56e-9 targ v(up) val=$&half fall=1 td=56e-9
meas tran vhb find v(vh) at=58.45e-9
meas tran vcb find v(vcm) at=58.45e-9
meas tran vha find v(vh) at=62.95e-9
meas tran vca find v(vcm) at=62.95e-9
meas tran vhn find v(vh) at=70.95e-9
meas tran vcn find v(vcm) at=70.95e-9
let before = vhb - vcb
let after = vha - vca
let next = vhn - vcn
let upwidth = upw*1e12
let dvh = (after - before)*1e3
let pole = (next - before)/(after - before)
let offset = before*1e3
echo "upwidth_ps = $&upwidth"
echo "dvh_mv = $&dvh"
echo "hold_pole = $&pole"
echo "vh_offset_mv = $&offset"
.endc
.end
