Feedback divider ratio and duty, N = 32 and N = 31 from one 4 GHz tank
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/tspc23.spice
.include ../cells/counter.spice
.include ../cells/divider.spice
.options method=trap
.param fin=4g vcm=0.6 amp=0.35

* TANK STAND-IN
* A differential near-sine on the tank's common mode, through 100 ohm and the pad and wire
* capacitance of the tank nodes.
VTP tp 0 sin({vcm} {amp} {fin} 0 0 0)
VTN tn 0 sin({vcm} {amp} {fin} 0 0 180)
RTP tp clkp 100
RTN tn clkn 100
CTP clkp 0 3f
CTN clkn 0 3f

* SUPPLIES
* One source for each divider, so that each one's current can be read. The supplies ramp up in
* 0.5 ns from an all-zero operating point: the dynamic flops and self-biased stages leave no
* well-posed operating point at full supply, and the counter must come up from power-up anyway.
V32 vdd32 0 pwl(0 0 0.5n {vdd})
V31 vdd31 0 pwl(0 0 0.5n {vdd})
VTIE vddt 0 pwl(0 0 0.5n {vdd})

* DIVIDERS
XLO sel32 vddt 0 sg13g2_tielo
XHI sel31 vddt 0 sg13g2_tiehi
XD32 clkp clkn sel32 fb32 vdd32 0 divider
XD31 clkp clkn sel31 fb31 vdd31 0 divider

* LOOP LOAD ON FB
* Phase detector and bang-bang flop inputs, and the wire between them.
XL32A pd32 fb32 vddt 0 sg13g2_inv_2
XL32B bb32 fb32 vddt 0 sg13g2_inv_2
CL32 fb32 0 10f
XL31A pd31 fb31 vddt 0 sg13g2_inv_2
XL31B bb31 fb31 vddt 0 sg13g2_inv_2
CL31 fb31 0 10f

* 50 steps a cycle of the input at most
.tran 4p 60n 0 {0.02/fin}
* fb's phase at power-up is arbitrary (unreset flops), so the first fb rise after 14 ns can come
* up to one fb period late: five rising edges after 14 ns need 14 + 5 x 8.9 ns = 58.4 ns at
* N = 32, 3.6 GHz. The supply current is still read from 14 ns to 56 ns.

* MEASUREMENTS
* Edges are found by vector arithmetic on the waveforms, not by .meas: a divider that stops
* toggling gives edge times of 1 s or 0 s, which fail the rows, and no measure can fail.
* Start-up (bias of the input stage, counter ring) is over by 14 ns; four fb periods follow,
* from the first fb rise after 14 ns.
* The fb edge delay is traced back stage by stage (counter clock, prescaler output, prescaler
* clock, the three differential input stages) to the tank zero crossing that started it. Each
* window is longer than its stage's delay and shorter than the period of that node.
.control
run
meas tran vsup avg v(vdd32) from=1n to=2n
let vsrc = v(tp) - v(tn)
meas tran ts1 when vsrc=0 rise=10
meas tran ts2 when vsrc=0 rise=110
let tin = (ts2 - ts1)/100
let vmid = vsup/2
let nt = length(time)
let tt = time
let ta = tt[0,nt-2]
let tb = tt[1,nt-1]
let vin = v(clkp) - v(clkn)
let fbs32 = v(fb32)
let fbs31 = v(fb31)
let ckc32 = v(xd32.xcnt.ck)
let ckc31 = v(xd31.xcnt.ck)
let pout32 = v(xd32.pout)
let pout31 = v(xd31.pout)
let ckp32 = v(xd32.xpre.ck)
let ckp31 = v(xd31.xpre.ck)
let cdf32 = v(xd32.xpre.cp) - v(xd32.xpre.cn)
let cdf31 = v(xd31.xpre.cp) - v(xd31.xpre.cn)
let bdf32 = v(xd32.xpre.bp) - v(xd32.xpre.bn)
let bdf31 = v(xd31.xpre.bp) - v(xd31.xpre.bn)
let adf32 = v(xd32.xpre.ap) - v(xd32.xpre.an)
let adf31 = v(xd31.xpre.ap) - v(xd31.xpre.an)
foreach n 32 31

* fb edges
  let s = fbs$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta + (vmid - xa)/(xb - xa + (xb eq xa))*(tb - ta)
  let up = (xa lt vmid) and (xb ge vmid)
  let dn = (xa ge vmid) and (xb lt vmid)
  let m = up and (te gt 14n)
  let t1 = vecmin(te*m + (1 - m))
  let m = up and (te gt (t1 + 1p))
  let t2 = vecmin(te*m + (1 - m))
  let m = up and (te gt (t2 + 1p))
  let t3 = vecmin(te*m + (1 - m))
  let m = up and (te gt (t3 + 1p))
  let t4 = vecmin(te*m + (1 - m))
  let m = up and (te gt (t4 + 1p))
  let t5 = vecmin(te*m + (1 - m))
  let m = dn and (te gt (t1 + 1p))
  let f1 = vecmin(te*m + (1 - m))
  let m = dn and (te gt (t2 + 1p))
  let f2 = vecmin(te*m + (1 - m))
  let m = dn and (te gt (t3 + 1p))
  let f3 = vecmin(te*m + (1 - m))
  let m = dn and (te gt (t4 + 1p))
  let f4 = vecmin(te*m + (1 - m))

* ratio and duty
  let per = vector(4)
  let per[0] = t2 - t1
  let per[1] = t3 - t2
  let per[2] = t4 - t3
  let per[3] = t5 - t4
  let hi = vector(4)
  let hi[0] = f1 - t1
  let hi[1] = f2 - t2
  let hi[2] = f3 - t3
  let hi[3] = f4 - t4
  let cycles = per/tin
  let ratio_error = vecmax(abs(floor(cycles + 0.5) - $n))
  print ratio_error
  let duty = 100*hi/(per + (per eq 0))
  let dlo = vecmin(duty)
  let dhi = vecmax(duty)
  let fb_duty_pct = dhi
  if (50 - dlo) > (dhi - 50)
    let fb_duty_pct = dlo
  end
  print fb_duty_pct
  let fb_period_ns = mean(per)*1e9
  print fb_period_ns

* fb edge delay from the tank crossing
  let s = ckc$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta + (vmid - xa)/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa lt vmid) and (xb ge vmid) and (te lt t3) and (te gt t3 - 0.45n)
  let tc = vecmax(te*m)
  let s = pout$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta + (vmid - xa)/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa ge vmid) and (xb lt vmid) and (te lt tc) and (te gt tc - tin/2)
  let tq = vecmax(te*m)
  let s = ckp$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta + (vmid - xa)/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa lt vmid) and (xb ge vmid) and (te lt tq) and (te gt tq - tin)
  let tp = vecmax(te*m)
  let s = cdf$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta - xa/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa ge 0) and (xb lt 0) and (te lt tp) and (te gt tp - tin/2)
  let tcd = vecmax(te*m)
  let s = bdf$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta - xa/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa lt 0) and (xb ge 0) and (te lt tcd) and (te gt tcd - tin/2)
  let tbd = vecmax(te*m)
  let s = adf$n
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta - xa/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa ge 0) and (xb lt 0) and (te lt tbd) and (te gt tbd - tin/2)
  let tad = vecmax(te*m)
  let s = vin
  let xa = s[0,nt-2]
  let xb = s[1,nt-1]
  let te = ta - xa/(xb - xa + (xb eq xa))*(tb - ta)
  let m = (xa lt 0) and (xb ge 0) and (te lt tad) and (te gt tad - tin/2)
  let tx = vecmax(te*m)
  let fb_delay_ns = (t3 - tx)*1e9
  print fb_delay_ns

* supply
  meas tran idd avg i(v$n) from=14n to=56n
  let power_mw = -idd*vsup*1e3
  print power_mw
end
.endc
.end
