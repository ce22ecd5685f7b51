* Feedback divider, N = 31 or 32, from the tank nodes
.subckt divider clkp clkn ndiv31 fb vdd vss
XPRE clkp clkn mc pout vdd vss tspc23
XCNT pout ndiv31 mc fb vdd vss counter
CW1 pout vss 3f     ; wire estimate, prescaler to counter
CW2 mc vss 3f       ; wire estimate, counter to prescaler
.ends divider
