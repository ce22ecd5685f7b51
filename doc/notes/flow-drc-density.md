# Flow: the platform's DRC deck failed the routed controller on density

The first routed controller passed the detailed router with no violation, and ORFS's `make drc`
then reported 13 markers: AFil.g/g1, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and
TM2.c/d, each one polygon the size of the die. The platform's deck (sg13g2_minimal.lydrc) holds the
kit's global density and fill rules, which an unfilled block breaks by construction: density is the
chip's, after it places the block and fills it.

Fix: flow/run.sh runs the kit's own decks on the final GDS, ihp-sg13g2.drc (the main rules, 590)
and rule_decks/sg13g2_maximal.drc (the extra rules, 272), which hold no density rule. Both found
no marker on the same GDS. The flow does not use `make drc`.
