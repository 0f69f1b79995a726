#!/usr/bin/env bash
# The noise bench's .noise grid: its three integrated terms on other grids
# usage: tools/noise_grid.sh RUN_DIR "dec N FSTART FSTOP"...
# RUN_DIR is a run folder of the noise bench as signoff wrote it (run.sp,
# cells.spice; `signoff sim signoff/quantizer.toml noise --corner C
# --samples 0` leaves one under build/signoff/quantizer.sim.noise/spec).
# For each grid, a copy of its deck with every .noise analysis on that grid
# runs the sizing part alone (Sparse, with signoff's start-up lines, one
# thread) and prints a line: the grid, then the track term vn_trk_mv, the
# preamplifier term vn_pre_mv (both referred to the input pins) and the
# latch difference's integrated own noise onoise_lat_mv (the latch term
# before its division by the transient gain, which no grid touches). The
# budget document, section Noise bench at half its cost, gives the
# comparison it made. Exit 1 when a run fails or prints no figure.
set -uo pipefail
[ $# -ge 2 ] || { echo "usage: tools/noise_grid.sh RUN_DIR \"dec N FSTART FSTOP\"..." >&2; exit 2; }
run=$1; shift
for f in run.sp cells.spice; do
  [ -r "$run/$f" ] || { echo "noise_grid: no $run/$f" >&2; exit 1; }
done
grep -q '^noise ' "$run/run.sp" || { echo "noise_grid: no .noise analysis in $run/run.sp" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$run/cells.spice" "$work/"
printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" > "$work/.spiceinit"
status=0
for grid in "$@"; do
  [[ $grid =~ ^dec\ [0-9]+\ [0-9.e+]+\ [0-9.e+]+$ ]] || { echo "noise_grid: not a grid: '$grid'" >&2; exit 2; }
  # every .noise on the grid; the deck stops where its sizing part ends
  awk -v grid="$grid" '
    /^noise / { sub(/dec [0-9]+ [0-9.e+]+ [0-9.e+]+$/, grid) }
    /^option klu$/ && sized {
      print "let vn_trk_mv = 1000*sqrt({$p_trk}.var_trk)"
      print "let vn_pre_mv = 1000*sqrt({$p_pre}.var_pre)"
      print "let onoise_lat_mv = 1000*sqrt({$p_lat}.i_lat)"
      print "echo \"grid_terms $&vn_trk_mv $&vn_pre_mv $&onoise_lat_mv\""
      print "quit"; print ".endc"; print ".end"
      exit
    }
    /^setplot const$/ { sized = 1 }
    { print }' "$run/run.sp" > "$work/grid.sp"
  (cd "$work" && SPICE_USERINIT_DIR="$work" ngspice -b grid.sp > grid.log 2>&1)
  # three numbers, or the grid gave no terms (a refused or failed analysis
  # leaves its vectors empty, and echo prints nothing for them)
  n='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
  terms=$(sed -nE "s/^grid_terms ($n $n $n)\s*\$/\1/p" "$work/grid.log")
  if [ -z "$terms" ]; then
    echo "noise_grid: $grid: no terms (log: $(tail -n 3 "$work/grid.log" | tr '\n' '|'))" >&2
    status=1
    continue
  fi
  echo "$grid: vn_trk_mv vn_pre_mv onoise_lat_mv = $terms"
done
exit "$status"
