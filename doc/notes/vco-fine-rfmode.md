# Oscillator: fine units in rfmode took three minutes a deck

With rfmode=1 on the fine units, the vco level had 23186 circuit equations and one tank deck of
30 cycles ran for 173 s at tt. In the kit's model card rfmode=1 selects the non-quasi-static PSP
model with five collocation points and a gate-resistance network, so each of the 512 fine-bank
devices adds a dozen internal nodes. The bank would have taken hours a corner.

Fix: the fine units use the standard model (rfmode=0), which leaves 2706 equations and about
15 s a deck of 16 cycles. Their channel only switches between the two ends of the C-V curve at
DC, and a unit of 0.4 um by 0.28 um has no distributed channel effect at 4 GHz worth modelling.
The proportional varactor, two devices, keeps rfmode=1. Device evaluation still takes 90 % of a
deck (the fine bank alone 80 %), so the tank bench runs 16 cycles a deck (see the datasheet).
