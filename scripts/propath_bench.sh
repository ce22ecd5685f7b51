#!/bin/sh
# Runs a proportional-path deck by hand at one sign-off corner: scripts/propath_bench.sh phases|transfer tt|slow|fast [RUNDIR]
set -e
deck=${1:-phases}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
run=${3:-/tmp/wakto_propath/$deck-$corner}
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
# the deck's .tran moves into a control block, which also writes the waveforms for the plots
sed -e "s#^\.include \.\./cells#.include $root/cells#" \
    -e "s/mos_tt/$mos/; s/res_typ/$res/; s/cap_typ/$cap/" \
    -e "s/^\.options method=trap/.param vdd=$vdd\n.options temp=$temp\n&/" \
    -e "s#^\.tran \(.*\)#.control\ntran \1\nwrdata $deck.dat v(ref) v(x1.phip) v(x1.phipe) v(x1.phit) v(x1.phitl) v(x1.phir) v(vh) v(vcm) v(up) v(dn)\nquit\n.endc#" \
    "$root/benches/$deck.sp" > "$run/$deck.sp"
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"

cd "$run" && ngspice -b "$deck.sp" > "$deck.log" 2>&1
grep -E "^[a-z0-9_]+_(ns|mv|ps) +=" "$deck.log" | sed 's/ *= */ = /'
