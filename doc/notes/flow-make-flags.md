# Flow: the calling make's flags reached ORFS

## What failed
In the CI run of 3f24e75 the flow bench stopped at once: 'No rule to make target
.../2_1_floorplan.sdc, needed by .../2_floorplan.sdc'. The same bench passed under `signoff sim`.

## Cause
CI calls `make -j3 test`, and make hands its flags and job server (MAKEFLAGS) to every child. The
flow's own `make -f $FLOW_HOME/Makefile` inside the bench took them and ran ORFS's steps in
parallel, which its Makefile does not allow. A hand run of flow/run.sh with MAKEFLAGS="-j3 -s"
reproduced it.

## Fix
flow/run.sh unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before the flow's make.
