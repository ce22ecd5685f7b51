#!/bin/sh
# Runs benches/pfd.sp by hand at one sign-off corner: scripts/pfd_bench.sh tt|slow|fast [RUNDIR]
set -e
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
run=${2:-/tmp/wakto_pfd/$corner}
mkdir -p "$run"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2

# CORNER SETTINGS (as in signoff/wakto.limits.toml)
case $corner in
  tt)   mos=mos_tt res=res_typ cap=cap_typ vdd=1.2  temp=27 ;;
  slow) mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.14 temp=125 ;;
  fast) mos=mos_ff res=res_bcs cap=cap_bcs vdd=1.26 temp=-40 ;;
  *) echo "corner is tt, slow or fast" >&2; exit 2 ;;
esac

# DECK AND INIT FILE
sed -e "s#^\.include \.\./cells#.include $root/cells#" \
    -e "s/mos_tt/$mos/; s/res_typ/$res/; s/cap_typ/$cap/" \
    -e "s/^\.param vdd=1.2/.param vdd=$vdd/" \
    -e "s/^\.options method=trap/.options method=trap temp=$temp/" \
    "$root/benches/pfd.sp" > "$run/pfd.sp"
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"

cd "$run" && ngspice -b pfd.sp > pfd.log 2>&1
grep -v "Reference value" pfd.log | grep -E "^skew_ps|^-?[0-9]+ [0-9]|_ps = "
