# Bang-bang flop: a bare mutex changes its answer after the decision

A NAND mutex followed by a plain SR latch reports which of d and ck rose first, which is the
right sign near lock. Worked through a cycle with fb lagging ref by 3 ns, it fails: ck wins at
its rising edge (q = 0), fb rises while ck is still high and waits, and when ck falls the mutex
grants fb, so q turns to 1 right at ref's falling edge, where the controller captures it. The
same happens when fb rose more than half a cycle early and falls while ck is high. Such errors
occur during acquisition, with phase errors of nanoseconds.

Fix: the latch takes the mutex grant only during a window of about 0.6 ns (tt) after each ck
rising edge, from three inverters of long channel, and holds it until the next rising edge.
The window opens with ck's second inverter and closes long before ck or d can fall in normal
duty (40 to 60 %). The only remaining wrong reading is near 180 degrees of phase, where fb falls
within the window; that point is the loop's unstable balance and moves by the window's width.
