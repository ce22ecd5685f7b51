#!/bin/sh
# DC currents of the proportional path's pump against its output voltage at one sign-off corner:
# scripts/propath_pump.sh tt|slow|fast [RUNDIR]
# The cell is copied with its pump output brought out as a port, which a voltage source then sweeps
# with ref held low (phiP on, dump switch off).
set -e
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
run=${2:-/tmp/wakto_propath/pump-$corner}
mkdir -p "$run"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
lib=$PDK_ROOT/$PDK/libs.tech/ngspice/models

# CORNER SETTINGS (as in signoff/wakto.limits.toml)
case $corner in
  tt)   mos=mos_tt res=res_typ cap=cap_typ vdd=1.2  temp=27 ;;
  slow) mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.14 temp=125 ;;
  fast) mos=mos_ff res=res_bcs cap=cap_bcs vdd=1.26 temp=-40 ;;
  *) echo "corner is tt, slow or fast" >&2; exit 2 ;;
esac

# CELL WITH ITS PUMP OUTPUT AS A PORT
sed 's/^\.subckt propath up upb dn dnb ref en vcm vh ibias vdd vss$/& pout/' "$root/cells/propath.spice" > "$run/propath_pout.spice"
grep -q 'vdd vss pout$' "$run/propath_pout.spice" || { echo "propath port line not found" >&2; exit 1; }
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"

# ONE SWEEP WITH UP ON, ONE WITH DN ON
for side in up dn; do
  if [ $side = up ]; then up=$vdd upb=0 dn=0 dnb=$vdd; else up=0 upb=$vdd dn=$vdd dnb=0; fi
  cat > "$run/pump_$side.sp" <<DECK
Wakto pump current against output voltage, $side on
.lib $lib/cornerMOSlv.lib $mos
.lib $lib/cornerRES.lib $res
.lib $lib/cornerCAP.lib $cap
.include $PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $run/propath_pout.spice
.include $root/cells/bias.spice
.options temp=$temp
vdd vdd 0 $vdd
ven en 0 $vdd
xbias en ibcp ibvco vcm vdd 0 bias
xvco ibvco ibvco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=0.95p ps=10.68u pd=5.38u
vref ref 0 0
vup up 0 $up
vupb upb 0 $upb
vdn dn 0 $dn
vdnb dnb 0 $dnb
vpo po 0 0.6
x1 up upb dn dnb ref en vcm vh ibcp vdd 0 po propath
.control
dc vpo 0.3 0.95 0.01
wrdata pump_$side.dat v(vcm) i(vpo)
quit
.endc
.end
DECK
  (cd "$run" && ngspice -b "pump_$side.sp" > "pump_$side.log" 2>&1)
done

# CURRENTS AT VCM AND VCM +- 0.2 V
python3 - "$run" <<'PY'
import sys
import numpy as np
run = sys.argv[1]
up = np.loadtxt(f"{run}/pump_up.dat")
dn = np.loadtxt(f"{run}/pump_dn.dat")
if up.shape != dn.shape or up.shape[0] < 50:
    sys.exit("pump sweep incomplete")
vcm = up[0, 1]
print(f"vcm = {vcm:.4f}")
for off in (-0.2, 0.0, 0.2):
    iu = np.interp(vcm + off, up[:, 0], up[:, 3]) * 1e6
    idn = -np.interp(vcm + off, dn[:, 0], dn[:, 3]) * 1e6
    print(f"vs = vcm {off:+.1f} V: up = {iu:.1f} uA, dn = {idn:.1f} uA, up - dn = {200 * (iu - idn) / (iu + idn):+.1f} %")
PY
