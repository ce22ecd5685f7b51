#!/bin/sh
# Balance offset of the bbflop against the pfd with device mismatch, tt:
# scripts/bbflop_mismatch.sh [FIRST_SEED] [SAMPLES] [RUNDIR]
# Each seed is one draw of the kit's mos_tt_mismatch models. The seed is set again before every
# re-parse of the balance search, so all of a sample's runs share one draw.
set -e
first=${1:-11}
samples=${2:-10}
root=$(cd "$(dirname "$0")/.." && pwd)
run=${3:-/tmp/wakto_pfd/mismatch}
mkdir -p "$run"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"

seed=$first
last=$((first + samples - 1))
while [ "$seed" -le "$last" ]; do
  sed -e "s#^\.include \.\./cells#.include $root/cells#" \
      -e "s/mos_tt$/mos_tt_mismatch/" \
      -e "s/^\.options method=trap/.param vdd=1.2\n.options method=trap/" \
      -e "s/^let half = 0.5\*@vdd\[dc\]\$/setseed $seed\nalterparam s0 = 20\nreset\nlet half = 0.5*@vdd[dc]/" \
      -e "s/^  reset\$/  setseed $seed\n  reset/" \
      "$root/benches/bbflop.sp" > "$run/bbflop_$seed.sp"
  (cd "$run" && ngspice -b "bbflop_$seed.sp" > "bbflop_$seed.log" 2>&1)
  printf 'seed %s ' "$seed"
  grep -v "Reference value" "$run/bbflop_$seed.log" | grep -E "^(resolved|clkq_ns|pfd_zero_ps|offset_ps) = " | tr '\n' ' '
  echo
  seed=$((seed + 1))
done
