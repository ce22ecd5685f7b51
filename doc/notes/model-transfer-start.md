# Model transfer: the start left the integral path off its code

The first transfer runs started tracking with the divider running from an arbitrary phase. The
acquisition phase (KI x64 for 256 cycles) integrated the pull-in, so the fine code ended about 0.7
of a step from where it belonged, and after 3000 cycles at KI = 3 the loop still sat at -29 ps with a
slow wander: mean -21 ps, 5.2 ps rms with no modulation (model, rough typical parameters).

Cause: the bang-bang integral path cannot tell a phase pull-in from a frequency error, and at KI = 3
it removes 0.7 of a fine step in about 1900 cycles.

Fix: the transfer starts as the step does, the divider held until tracking begins and its first
edge planted on the reference edge. With no modulation the error is then 0.51 ps rms about a mean of
-0.05 ps, the sigma-delta's floor.
