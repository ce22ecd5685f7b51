# propath: the bottom plate must open last at the end of phiT

## What failed
The first cut opened the bottom-plate switch of Cs before the top-plate switch at the end of phiT, as
it does at the end of phiP. The hold node vh stepped by about 3 mV each cycle at the bottom switch's
edge, and by another 1.6 mV at the top switch's edge (tt, no pump pulse).

## Cause
Bottom-plate sampling protects the charge on Cs, not the voltage of a passive node hanging on its top
plate. When the bottom plate floats while Cs is still joined to Ch, the bottom switch's injection
moves the floating plate, and the series pair Cs and Ch carries that step onto vh almost in full
(q / 0.23 pF for Cs = 0.40 pF, Ch = 0.20 pF and about 20 fF on the bottom plate).

## Fix
At the end of phiT the hold-node switch (phit) opens first and the bottom-plate switch (phitl) one
delay later, so vh is already isolated when the bottom plate lets go. At the end of phiP the order stays
bottom first (phipe before phip), where it keeps the pump-side switch's injection off Cs. The phases
bench prints the phit-to-phitl gap as one of its gap_ns lines.
