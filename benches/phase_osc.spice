* Phase-domain oscillator and divider for the settling run: only the feedback edges are emitted.
* x (volts as oscillator cycles) is the phase lead over N*fref*t, in oscillator cycles; fb follows the phase
* fref*t + x/N, so a faster oscillator moves the feedback edges earlier.

.subckt phase_osc vh f0 f1 f2 f3 f4 f5 f6 f7 dith fb vdd vss
+ fc=4e9 ratio=32 fref=125e6 kf=1e6 code0=128 kvp=100e6 kvp2=0 vcm=0.6 theta=0 vlogic=1.2

* CODE FROM THE CONTROLLER OUTPUTS
bcode code vss v = {(v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6) + 128*v(f7) + v(dith)) / vlogic}

* FREQUENCY OFFSET FROM THE RATIO TIMES THE REFERENCE, INTEGRATED INTO PHASE
bfreq vss x i = {(time > 0 ? 1e-9 : 0) * (fc - ratio*fref + kf*(v(code) - code0) + kvp*(v(vh) - vcm) + kvp2*(v(vh) - vcm)**2)}
cx x vss 1n
rx x vss 1e15

* FEEDBACK EDGES
* tanh gain 100 gives about 30 ps edges at 125 MHz; a kit buffer makes the real edge, as fast as
* the counter's own output stage (about 37 ps from 20 to 80 % at tt).
bfb fbraw vss v = {vlogic * 0.5 * (1 + tanh(100 * sin(2 * pi * (fref * time + v(x) / ratio + theta))))}
xbuf fb fbraw vdd vss sg13g2_buf_4
.ends phase_osc
