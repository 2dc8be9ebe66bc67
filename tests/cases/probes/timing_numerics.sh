#!/usr/bin/env bash
# the anchor's fastest CLK row of sg13g2_dfrbp_2 as built, and again with chgtol=1e-18 and a 1 ps
# step limit; prints every measure of both runs. run from the project's root after make.
set -euo pipefail
source=build/runs/typ_1p20V_25C/sg13g2_dfrbp_2/anchor/CLK.0.row0
work=$(mktemp -d)
for run in built tight; do
  mkdir -p "$work/$run"
  cp "$source/deck.sp" "$source/.spiceinit" "$source/sg13g2_dfrbp_2.sp" "$work/$run/"
done
sed -i 's/^\.options trtol=0.1$/.options trtol=0.1 chgtol=1e-18/; s/^\.tran 1e-10 /.tran 1e-12 /' "$work/tight/deck.sp"
grep -q "chgtol=1e-18" "$work/tight/deck.sp" && grep -q "^\.tran 1e-12 " "$work/tight/deck.sp"
for run in built tight; do
  (cd "$work/$run" && PDK=ihp-sg13g2 ngspice -b deck.sp -o run.log >/dev/null)
done
# ngspice prints each measure twice in its log
join <(grep -E '^p[0-9]+s0[dt][0-9] ' "$work/built/run.log" | awk '{print $1, $3}' | sort -u) \
     <(grep -E '^p[0-9]+s0[dt][0-9] ' "$work/tight/run.log" | awk '{print $1, $3}' | sort -u) |
  awk '{printf "%s %.4g %.4g %+.3f ps\n", $1, $2 * 1e12, $3 * 1e12, ($2 - $3) * 1e12}'
rm -rf "$work"
