# PFD: up/dn skew from the reset NAND

At zero skew the first cut raised up 1.6 ps after dn (tt), half of the +-3 ps that the static
phase error budget gives to the detector paths. Both flops and output drivers are equal, so the
difference came from the reset NAND: qup drove the device at the output end of the series stack,
whose gate-drain capacitance swings with r0, and qdn drove the device at the ground end, whose
drain is the quiet middle node. qup therefore carried more Miller load and rose later.

Fix: the NAND is built from two half-width stacks in parallel with their inputs swapped, so each
flop output sees one top and one bottom device. The skew at zero phase error is now below 0.01 ps
at tt, slow and fast (benches/pfd.sp, `updn_skew_ps`).
