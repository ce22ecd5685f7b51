integral path in d_cosim between kit cells
* integral_cosim built with KI=32 ACQ_CYCLES=32 PRESET=1050010 (tests/test_cosim.py)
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

* EARLY SIGN
* Edges sit 1.5 ns after the rising clock, like the flop's clock-to-q.
* Early for cycles 0..599, late for 600..1199, alternating from 1200 on.
vlevel early_lvl 0 pwl(0 {vdd} 4805.5n {vdd} 4805.6n 0)
vtoggle early_src early_lvl pulse(0 {vdd} 9605.5n 100p 100p 7.9n 16n)
rearly early_src early_in 50
cearly early_in 0 3f                   $ wire estimate
xearlybuf early early_in vdd 0 sg13g2_buf_1
cearlyw early 0 3f                     $ wire estimate

* RESET
vrst rst_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 3f                        $ wire estimate

* LOGIC
* Thresholds at mid supply; 1 ps delays keep the bridges from shifting edges by 1 ns.
aadc [early rst_n ref] [d_early d_rst_n d_clk] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=10p

* The vectors are listed most significant bit first: in[2:0] = {early, rst_n, clk}.
aintegral [d_early d_rst_n d_clk] [d_dith d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] integral
.model integral d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_integral.vvp"] delay=10p

adac [d_dith d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] [dith_l f7_l f6_l f5_l f4_l f3_l f2_l f1_l f0_l] dac_rail
.model dac_rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* OUTPUT BUFFERS
* Each loaded by a wire estimate in place of the fine bank's own driver.
xbdith dith dith_l vdd 0 sg13g2_buf_1
xbf7 f7 f7_l vdd 0 sg13g2_buf_1
xbf6 f6 f6_l vdd 0 sg13g2_buf_1
xbf5 f5 f5_l vdd 0 sg13g2_buf_1
xbf4 f4 f4_l vdd 0 sg13g2_buf_1
xbf3 f3 f3_l vdd 0 sg13g2_buf_1
xbf2 f2 f2_l vdd 0 sg13g2_buf_1
xbf1 f1 f1_l vdd 0 sg13g2_buf_1
xbf0 f0 f0_l vdd 0 sg13g2_buf_1
cdith dith 0 10f                       $ wire estimate
cf7 f7 0 10f                           $ wire estimate
cf6 f6 0 10f                           $ wire estimate
cf5 f5 0 10f                           $ wire estimate
cf4 f4 0 10f                           $ wire estimate
cf3 f3 0 10f                           $ wire estimate
cf2 f2 0 10f                           $ wire estimate
cf1 f1 0 10f                           $ wire estimate
cf0 f0 0 10f                           $ wire estimate

.control
set num_threads=1
save v(vdd) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(dith)
tran 100p 16.01u 0 100p

* MEASUREMENTS
* Codes are read mid-cycle; the window holds 768 cycles of alternating sign.
let half = v(vdd)/2
let code = (v(f7) gt half)*128 + (v(f6) gt half)*64 + (v(f5) gt half)*32 + (v(f4) gt half)*16 + (v(f3) gt half)*8 + (v(f2) gt half)*4 + (v(f1) gt half)*2 + (v(f0) gt half)
let dith_bit = v(dith) gt half
let level = code + dith_bit
meas tran fine_reset find code at=48.03n
meas tran fine_early find code at=4800.03n
meas tran fine_late find code at=9600.03n
meas tran dith_avg avg dith_bit from=9864n to=16008n
meas tran level_avg avg level from=9864n to=16008n
.endc
.end
