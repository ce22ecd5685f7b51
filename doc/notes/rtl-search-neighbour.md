# Band search: a target beyond the last band ended on a neighbour

With the feedback clock slower than any band (100 MHz against 125 MHz), the first cut of the
search went to TRACK at coarse 30 and fine 254 instead of FAIL. The binary search had reached
coarse 31, but its count came out 819 and the lower neighbour's 820: every band ran at the same
frequency, and the count is the true edge number rounded up or down. The neighbour looked one
count nearer and replaced the band, the calibration-failure rule (coarse 31 and fine 255) no
longer matched, and the fine code ran into its rail in TRACK.

Fix: a neighbour replaces the kept code only when its count lies nearer 1024 by more than one
count. The controller testbench runs the too-slow, too-fast and stopped feedback cases, and each
ends in FAIL at the last band.
