#!/usr/bin/env bash
# Kit numbers of doc/kit-numbers.md: usage scripts/kit_numbers.sh [OUTFILE]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-/dev/stdout}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
run() { # deck proc corner vdd temp
  sed -e "s|\${PDK_ROOT}|$PDK_ROOT|g" -e "s|\${ROOT}|$root|g" -e "s|\${PROC}|$2|g" -e "s|\${CORNER}|$3|g" \
      -e "s|\${VDD}|$4|g" -e "s|\${TEMP}|$5|g" "$root/benches/kit/$1" > "$work/deck.sp"
  ngspice -b "$work/deck.sp" > "$work/log" 2>&1 || { cat "$work/log" >&2; exit 1; }
  grep -E '^(iread|ioff) ' "$work/log" > "$work/res" || { echo "no result in $1 at $3" >&2; exit 1; }
  if grep -Eq '=( |$)' "$work/res"; then echo "a measure found no value in $1 at $3" >&2; exit 1; fi
  cat "$work/res"
}
{
  run iread.sp tt tt 1.80 27
  run iread.sp tt tt 1.62 27
  run iread.sp ss ss_hot 1.62 125
  run iread.sp ss ss_cold 1.62 -40
  run iread.sp ff ff_hot 1.62 125
  run iread.sp sf sf_cold 1.62 -40
  run iread.sp fs fs_cold 1.62 -40
  run ioff.sp ff ff_hot 1.98 125
} > "$out"
