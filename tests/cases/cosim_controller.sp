controller in d_cosim between kit cells
* controller_cosim built with CTRL=0 LOOP=3 COARSE=11 FINE=165 FRAC=128 WRITE_CTRL=0x75 WRITE_LOOP=0xc0
* (tests/test_cosim.py): enable, manual, warm and 4-cycle lock windows written at the first edge,
* a 4-cycle acquisition with KI = 0 at the second, so the fine code holds its preset in TRACK.
* $ROOT stands for the project root and is replaced before the run, as signoff does.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.options method=trap

* SUPPLY
vvdd vdd 0 {vdd}

* REFERENCE CLOCK
* The source falls at 4 ns, so the inverter's output rises at 4 ns + 8 ns*k.
vref ref_src 0 pulse({vdd} 0 4n 100p 100p 3.9n 8n)
rref ref_src ref_in 50
cref ref_in 0 5f                       $ pad and wire estimate
xrefinv ref ref_in vdd 0 sg13g2_inv_1
cclk ref 0 3f                          $ wire estimate

* FEEDBACK
* On frequency, rising 2 ns after the reference.
vfb fb_src 0 pulse(0 {vdd} 6n 100p 100p 3.9n 8n)
rfb fb_src fb_in 50
cfb fb_in 0 3f                         $ wire estimate
xfbbuf fb fb_in vdd 0 sg13g2_buf_1
cfbw fb 0 3f                           $ wire estimate

* EARLY SIGN
* Alternates every cycle, edges 1.5 ns after the rising clock.
vearly early_src 0 pulse(0 {vdd} 5.5n 100p 100p 7.9n 16n)
rearly early_src early_in 50
cearly early_in 0 3f                   $ wire estimate
xearlybuf early early_in vdd 0 sg13g2_buf_1
cearlyw early 0 3f                     $ wire estimate

* RESET
vrst rst_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 3f                        $ wire estimate

* CONTROLLER
actl_in [fb early rst_n ref] [ctl_fb ctl_early ctl_rst ctl_clk] controller_adc
.model controller_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actl [ctl_fb ctl_early ctl_rst ctl_clk] [ctl_d_calfail ctl_d_lol ctl_d_locked ctl_d_vco_en ctl_d_pp_en ctl_d_ndiv31 ctl_d_coarse4 ctl_d_coarse3 ctl_d_coarse2 ctl_d_coarse1 ctl_d_coarse0 ctl_d_dith ctl_d_fine7 ctl_d_fine6 ctl_d_fine5 ctl_d_fine4 ctl_d_fine3 ctl_d_fine2 ctl_d_fine1 ctl_d_fine0] controller_cosim
.model controller_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_controller.vvp"] delay=10p
actl_out [ctl_d_calfail ctl_d_lol ctl_d_locked ctl_d_vco_en ctl_d_pp_en ctl_d_ndiv31 ctl_d_coarse4 ctl_d_coarse3 ctl_d_coarse2 ctl_d_coarse1 ctl_d_coarse0 ctl_d_dith ctl_d_fine7 ctl_d_fine6 ctl_d_fine5 ctl_d_fine4 ctl_d_fine3 ctl_d_fine2 ctl_d_fine1 ctl_d_fine0] [ctl_a_calfail ctl_a_lol ctl_a_locked ctl_a_vco_en ctl_a_pp_en ctl_a_ndiv31 ctl_a_coarse4 ctl_a_coarse3 ctl_a_coarse2 ctl_a_coarse1 ctl_a_coarse0 ctl_a_dith ctl_a_fine7 ctl_a_fine6 ctl_a_fine5 ctl_a_fine4 ctl_a_fine3 ctl_a_fine2 ctl_a_fine1 ctl_a_fine0] controller_dac
.model controller_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xctl_calfail calfail ctl_a_calfail vdd 0 sg13g2_buf_1
xctl_lol lol ctl_a_lol vdd 0 sg13g2_buf_1
xctl_locked locked ctl_a_locked vdd 0 sg13g2_buf_1
xctl_vco_en vco_en ctl_a_vco_en vdd 0 sg13g2_buf_1
xctl_pp_en pp_en ctl_a_pp_en vdd 0 sg13g2_buf_1
xctl_ndiv31 ndiv31 ctl_a_ndiv31 vdd 0 sg13g2_buf_1
xctl_coarse4 c4 ctl_a_coarse4 vdd 0 sg13g2_buf_1
xctl_coarse3 c3 ctl_a_coarse3 vdd 0 sg13g2_buf_1
xctl_coarse2 c2 ctl_a_coarse2 vdd 0 sg13g2_buf_1
xctl_coarse1 c1 ctl_a_coarse1 vdd 0 sg13g2_buf_1
xctl_coarse0 c0 ctl_a_coarse0 vdd 0 sg13g2_buf_1
xctl_dith dith ctl_a_dith vdd 0 sg13g2_buf_1
xctl_fine7 f7 ctl_a_fine7 vdd 0 sg13g2_buf_1
xctl_fine6 f6 ctl_a_fine6 vdd 0 sg13g2_buf_1
xctl_fine5 f5 ctl_a_fine5 vdd 0 sg13g2_buf_1
xctl_fine4 f4 ctl_a_fine4 vdd 0 sg13g2_buf_1
xctl_fine3 f3 ctl_a_fine3 vdd 0 sg13g2_buf_1
xctl_fine2 f2 ctl_a_fine2 vdd 0 sg13g2_buf_1
xctl_fine1 f1 ctl_a_fine1 vdd 0 sg13g2_buf_1
xctl_fine0 f0 ctl_a_fine0 vdd 0 sg13g2_buf_1

* WIRE ESTIMATES
cwf0 f0 0 10f
cwf1 f1 0 10f
cwf2 f2 0 10f
cwf3 f3 0 10f
cwf4 f4 0 10f
cwf5 f5 0 10f
cwf6 f6 0 10f
cwf7 f7 0 10f
cwc0 c0 0 10f
cwc1 c1 0 10f
cwc2 c2 0 10f
cwc3 c3 0 10f
cwc4 c4 0 10f
cwdith dith 0 10f
cwcalfail calfail 0 10f
cwlol lol 0 10f
cwlocked locked 0 10f
cwvco_en vco_en 0 10f
cwpp_en pp_en 0 10f
cwndiv31 ndiv31 0 10f

.control
set num_threads=1
save v(vdd) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(c0) v(c1) v(c2) v(c3) v(c4) v(dith) v(calfail) v(lol) v(locked) v(vco_en) v(pp_en) v(ndiv31)
tran 100p 1.2u 0 100p

* MEASUREMENTS
* Levels are read mid-cycle, 4 ns after a rising clock edge.
let half = v(vdd)/2
let fine = (v(f7) gt half)*128 + (v(f6) gt half)*64 + (v(f5) gt half)*32 + (v(f4) gt half)*16 + (v(f3) gt half)*8 + (v(f2) gt half)*4 + (v(f1) gt half)*2 + (v(f0) gt half)
let coarse = (v(c4) gt half)*16 + (v(c3) gt half)*8 + (v(c2) gt half)*4 + (v(c1) gt half)*2 + (v(c0) gt half)
let dith_bit = v(dith) gt half
let vco_bit = v(vco_en) gt half
let pp_bit = v(pp_en) gt half
let locked_bit = v(locked) gt half
let lol_bit = v(lol) gt half
let calfail_bit = v(calfail) gt half
let ndiv31_bit = v(ndiv31) gt half
meas tran vco_reset find vco_bit at=3n
meas tran vco_run find vco_bit at=8n
meas tran pp_first find pp_bit at=8n
meas tran pp_second find pp_bit at=16n
meas tran fine_first find fine at=8n
meas tran fine_second find fine at=16n
meas tran fine_end find fine at=1196n
meas tran fine_min min fine from=16n to=1196n
meas tran fine_max max fine from=16n to=1196n
meas tran coarse_first find coarse at=8n
meas tran coarse_end find coarse at=1196n
meas tran locked_early find locked_bit at=40n
meas tran locked_end find locked_bit at=1196n
meas tran lol_max max lol_bit from=8n to=1196n
meas tran calfail_max max calfail_bit from=8n to=1196n
meas tran ndiv31_max max ndiv31_bit from=8n to=1196n
meas tran dith_avg avg dith_bit from=204n to=1196n
.endc
.end
