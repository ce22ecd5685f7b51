# Divider: input stage latched or lost its bias at the slow corner

The first input stage had a weak cross-coupled inverter pair between the p and n squaring
stages, meant to hold the two clock phases in antiphase. At the slow corner with 0.25 V of tank
swing the first stage gives only about 0.6 V peak to peak at 4.3 GHz (a self-biased inverter sits
at Vgs = vdd/2, close to threshold there), and the pair was stronger than the stage driving it.
It latched: one side sat near 0.35 V and the other near 0.78 V with a small ripple, and the
prescaler clock swung between 0.96 V and 1.17 V, so the prescaler stopped.

A second attempt gave the later stages a 2.5:1 or 3:1 pmos ratio for faster rising edges. The
stages after the coupling capacitor are DC coupled, so each one only sits at its trip point if it
shares the first stage's ratio; with a different ratio the chain drifted to one rail and the
clock stopped again.

Fix: no cross-coupled pair, and every stage keeps the 1:2 ratio of the self-biased stage. Gain
comes from fanout instead. The first stage (3 um / 6 um) drives a stage a third its size
(1 um / 2 um), which then tapers up through 2 um / 4 um to the 4 um / 8 um clock driver. The clock
now swings rail to rail with a 49 to 52 % duty at every corner from 0.25 V to 0.6 V of swing.
The n side is an exact copy, so both tank nodes see the same load.
