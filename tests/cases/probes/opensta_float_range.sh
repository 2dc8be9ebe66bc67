#!/usr/bin/env bash
# reads tests/cases/liberty/small.lib with its first cell_rise value replaced by each number just inside and
# just past the ends of the single-precision range, and prints what OpenSTA says of each number. run from
# the project's root.
set -euo pipefail
command -v sta >/dev/null
work=$(mktemp -d)
for value in 340282356779733661637539395458142568447.999 340282356779733661637539395458142568448 \
    3.4028235677973366e+38 3.402823567797337e+38 \
    7.0064923216240854e-46 7.0064923216240846e-46 1e-39 0; do
  sed "s/\"30.5, 41.25, 80\"/\"$value, 41.25, 80\"/" tests/cases/liberty/small.lib > "$work/value.lib"
  grep -q "\"$value, 41.25, 80\"" "$work/value.lib"
  echo "read_liberty $work/value.lib" | sta -no_init -no_splash > "$work/sta.out" 2>&1
  said=$(grep -F "$value is not a float" "$work/sta.out" | sed "s|$work/||" || true)
  echo "$value: ${said:-read without a word on it}"
done
rm -rf "$work"
