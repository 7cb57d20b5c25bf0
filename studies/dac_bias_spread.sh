#!/usr/bin/env bash
# DAC bias branch spread study: one unit diode against ten
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/studies/dac_bias_spread}
mkdir -p "$work"
grep -v '^\*' "$PDK_ROOT/sky130A/libs.tech/combined/spinit" > "$work/.spiceinit"
echo "set num_threads=1" >> "$work/.spiceinit"

# Keep the first D diodes of the ten in the deck and draw 40 samples of each case
for diodes in 1 10; do
  for seed in $(seq 1 40); do
    deck="$work/d${diodes}_s${seed}.sp"
    sed -e "s/{seed}/$seed/" -e "s/{diodes}/$diodes/" -e "s|{models}|$PDK_ROOT/sky130A/libs.tech/combined|" "$here/dac_bias_spread.sp.in" \
      | awk -v d="$diodes" '/\$ diode/ { n = $NF; if (n > d) next; sub(/ \$ diode.*/, "") } { print }' > "$deck"
  done
  ls "$work"/d${diodes}_s*.sp | xargs -P "$(nproc)" -I{} sh -c 'cd "$(dirname {})" && ngspice -b "$(basename {})" 2>&1 | grep "^gain_pct" > "{}.out"'
  cat "$work"/d${diodes}_s*.sp.out | awk -v d="$diodes" '{ s += $3; q += $3 * $3; n++ } END { m = s / n; printf "%2d unit diodes: gain error at code 15, mean %.3f %%, sigma %.3f %% over %d samples\n", d, m, sqrt((q - n * m * m) / (n - 1)), n }'
done
