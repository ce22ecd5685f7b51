Feedback divider ratio and duty, N = 32 and N = 31 from one 4 GHz tank
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/tspc23.spice
.include ../cells/counter.spice
.include ../cells/divider.spice
.options method=trap rshunt=1e9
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
* One source for each divider, so that each one's current can be read.
V32 vdd32 0 {vdd}
V31 vdd31 0 {vdd}
VTIE vddt 0 {vdd}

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

.tran 4p 56n

* MEASUREMENTS
* Start-up (bias of the input stage, counter ring) is over by 14 ns; four fb periods follow.
* Every edge time starts from a value that fails the rows (periods of 1 ns, negative high
* time), so a divider that stops toggling reads as an error and never divides by zero.
* The fb edge delay is traced back stage by stage (counter clock, prescaler output, prescaler
* clock, the three differential input stages) to the tank zero crossing that started it. Each
* search window is longer than its stage's delay and shorter than the next edge of that node.
.control
run
meas tran vsup avg v(vdd32) from=1n to=2n
let vsrc = v(tp) - v(tn)
meas tran ts1 when vsrc=0 rise=10
meas tran ts2 when vsrc=0 rise=110
let tin = (ts2 - ts1)/100
let vmid = vsup/2
let vin = v(clkp) - v(clkn)
let ckc32 = v(xd32.xcnt.ck)
let ckc31 = v(xd31.xcnt.ck)
let ckp32 = v(xd32.xpre.ck)
let ckp31 = v(xd31.xpre.ck)
let pout32 = v(xd32.pout)
let pout31 = v(xd31.pout)
let cdf32 = v(xd32.xpre.cp) - v(xd32.xpre.cn)
let cdf31 = v(xd31.xpre.cp) - v(xd31.xpre.cn)
let bdf32 = v(xd32.xpre.bp) - v(xd32.xpre.bn)
let bdf31 = v(xd31.xpre.bp) - v(xd31.xpre.bn)
let adf32 = v(xd32.xpre.ap) - v(xd32.xpre.an)
let adf31 = v(xd31.xpre.ap) - v(xd31.xpre.an)
foreach n 32 31
  let t1 = 1n
  let t2 = 2n
  let t3 = 3n
  let t4 = 4n
  let t5 = 5n
  let f1 = 0
  let f2 = 0
  let f3 = 0
  let f4 = 0
  meas tran t1 when v(fb$n)=$&vmid rise=1 td=14n
  meas tran t2 when v(fb$n)=$&vmid rise=2 td=14n
  meas tran t3 when v(fb$n)=$&vmid rise=3 td=14n
  meas tran t4 when v(fb$n)=$&vmid rise=4 td=14n
  meas tran t5 when v(fb$n)=$&vmid rise=5 td=14n
  meas tran f1 when v(fb$n)=$&vmid fall=1 td=$&t1
  meas tran f2 when v(fb$n)=$&vmid fall=1 td=$&t2
  meas tran f3 when v(fb$n)=$&vmid fall=1 td=$&t3
  meas tran f4 when v(fb$n)=$&vmid fall=1 td=$&t4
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
  let duty = 100*hi/per
  let dlo = vecmin(duty)
  let dhi = vecmax(duty)
  let fb_duty_pct = dhi
  if (50 - dlo) > (dhi - 50)
    let fb_duty_pct = dlo
  end
  print fb_duty_pct
  let fb_period_ns = mean(per)*1e9
  print fb_period_ns
  let tc = 0
  let tq = 0
  let tp = 0
  let tcd = 0
  let tbd = 0
  let tad = 0
  let tx = 0
  let tw = t3 - 0.45n
  meas tran tc when ckc$n=$&vmid rise=1 td=$&tw
  let tw = tc - tin/2
  meas tran tq when pout$n=$&vmid fall=1 td=$&tw
  let tw = tq - tin
  meas tran tp when ckp$n=$&vmid rise=1 td=$&tw
  let tw = tp - tin/2
  meas tran tcd when cdf$n=0 fall=1 td=$&tw
  let tw = tcd - tin/2
  meas tran tbd when bdf$n=0 rise=1 td=$&tw
  let tw = tbd - tin/2
  meas tran tad when adf$n=0 fall=1 td=$&tw
  let tw = tad - tin/2
  meas tran tx when vin=0 rise=1 td=$&tw
  let fb_delay_ns = (t3 - tx)*1e9
  print fb_delay_ns
  meas tran idd avg i(v$n) from=14n to=56n
  let power_mw = -idd*vsup*1e3
  print power_mw
end
.endc
.end
