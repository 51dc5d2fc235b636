#!/usr/bin/env bash
# run one block bench at one corner in its own folder: tools/runblock.sh NAME CORNER [SEED]
set -euo pipefail
name=$1 corner=$2 seed=${3:-}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/build/block/$name-$corner${seed:+-s$seed}
mkdir -p "$dir"
python3 -m hamstim.corners "$corner" ${seed:+--seed $seed} > "$dir/corner.spice"
printf 'set num_threads=1\nset ng_nomodcheck\n' > "$dir/.spiceinit"
for lib in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $lib" >> "$dir/.spiceinit"; done
sed "s#@ROOT@#$root#g" "$root/benches/blocks/$name.sp" > "$dir/deck.sp"
# a block bench of the whole circuit may start from the pulse bench's nodesets at this corner
if grep -q '^\.include nodeset\.spice' "$dir/deck.sp"; then
  python3 "$root/tools/blocknodeset.py" "$dir/corner.spice" "$root/benches/pulse.nodeset" "$dir/deck.sp" > "$dir/nodeset.spice"
fi
cd "$dir" && SPICE_USERINIT_DIR=$dir PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
