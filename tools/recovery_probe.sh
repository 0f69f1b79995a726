#!/usr/bin/env bash
# What is left of the loop's largest input at the preamplifier's output when
# lat rises: the cycle bench's decks of one signoff run (run.sp and
# cells.spice in RUN_DIR, e.g. build/signoff/quantizer.sim.cycle/spec/cycle/
# ss_hot), run twice in a scratch folder with ngspice: as written (cycles 12
# and 14 at trip -+ 390 mV before the 1 mV decisions of cycles 13 and 15,
# or at -+ AMP mV where AMP is given) and with cycles 12 and 14 at the 1 mV
# of the cycle after them, so that nothing of a large input is left. Each run reads v(pre_a) - v(pre_b) at
# the lat edges of cycles 13 and 15 (62.5 and 72.5 ns). Prints, in mV:
#   after13 after15    the preamplifier's output after 390 (or AMP) mV
#   settled13 settled15  the same after 1 mV of the same sign
#   gain               (settled13 - settled15) / 2 mV, mV a mV at the input
#   resid_in           the larger of (settled - after) / gain, signed so that
#                      a residual of the previous input's sign is positive:
#                      what is left, referred to the input
#   t_decide_ns        the deck's decision time after 390 (or AMP) mV,
#                      "none" where a decision was wrong
# SCALE (default 1) multiplies the length of the preamplifier's load
# bodies (the two res_high_po devices on pre_a and pre_b), as a what-if on
# the same extraction (doc/sizing.md, section Recovery). The decks may be
# of the extracted layout or, from `signoff sim --schematic`, of the
# schematic. Exit 1 when a deck
# can't be read or made, ngspice fails, or a value is missing.
set -uo pipefail
run=${1:?usage: recovery_probe.sh RUN_DIR [SCALE [AMP]]}
scale=${2:-1}
amp=${3:-390}
[[ "$amp" =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "recovery_probe: AMP is \"$amp\", not a number of mV" >&2; exit 1; }
for f in run.sp cells.spice; do
  [ -s "$run/$f" ] || { echo "recovery_probe: no $run/$f" >&2; exit 1; }
done
# ngspice runs with signoff's own start-up file (one thread, the kit's
# behaviour flags), which signoff writes in the spice folder of the run's
# configuration, three levels above the run folder; SPICE_USERINIT_DIR, if
# set, names another
if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  SPICE_USERINIT_DIR=$(cd "$run/../../.." 2>/dev/null && pwd)/spice
fi
[ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || { echo "recovery_probe: no signoff start-up file at $SPICE_USERINIT_DIR/.spiceinit" >&2; exit 1; }
SPICE_USERINIT_DIR=$(cd "$SPICE_USERINIT_DIR" && pwd)
export SPICE_USERINIT_DIR
grep -q '^tran 50p 85n' "$run/run.sp" || { echo "recovery_probe: $run/run.sp has no 'tran 50p 85n' line" >&2; exit 1; }
grep -q -- '-390m 59.975n -390m' "$run/run.sp" || { echo "recovery_probe: $run/run.sp does not put -390 mV in cycle 12" >&2; exit 1; }
work=$(mktemp -d "${TMPDIR:-/tmp}/recovery_probe.XXXXXX")
trap 'rm -rf "$work"' EXIT
awk -v k="$scale" '/^[Xx]/ && /res_high_po/ && ($2 == "pre_a" || $2 == "pre_b" || $3 == "pre_a" || $3 == "pre_b") {
    for (i = 1; i <= NF; i++) if ($i ~ /^l=/) { $i = sprintf("l=%g", substr($i, 3) * k); n++ } }
  { print } END { if (n != 2) exit 3 }' "$run/cells.spice" > "$work/cells.spice" \
  || { echo "recovery_probe: did not find the two preamplifier loads in $run/cells.spice" >&2; exit 1; }
probe='tran 50p 85n\nlet dpre = v(xdut.pre_a) - v(xdut.pre_b)\nmeas tran pre13 find dpre at=62.5n\nmeas tran pre15 find dpre at=72.5n'
sed -e "s/^tran 50p 85n\$/$probe/" -e "s/55.025n -390m 59.975n -390m/55.025n -${amp}m 59.975n -${amp}m/" \
    -e "s/65.025n 390m 69.975n 390m/65.025n ${amp}m 69.975n ${amp}m/" "$run/run.sp" > "$work/after.sp"
sed -e "s/^tran 50p 85n\$/$probe/" -e 's/55.025n -390m 59.975n -390m/55.025n 1m 59.975n 1m/' \
    -e 's/65.025n 390m 69.975n 390m/65.025n -1m 69.975n -1m/' "$run/run.sp" > "$work/settled.sp"
grep -q '65.025n -1m 69.975n -1m' "$work/settled.sp" || { echo "recovery_probe: could not rewrite cycle 14" >&2; exit 1; }
for d in after settled; do
  (cd "$work" && ngspice -b "$d.sp" > "$d.log" 2>&1) || { echo "recovery_probe: ngspice failed on $d.sp" >&2; tail -5 "$work/$d.log" >&2; exit 1; }
done
val() { awk -v n="$2" '$1 == n && $2 == "=" { print $3; f = 1; exit } END { if (!f) exit 1 }' "$work/$1.log"; }
a13=$(val after pre13) && a15=$(val after pre15) && s13=$(val settled pre13) && s15=$(val settled pre15) \
  || { echo "recovery_probe: a pre13 or pre15 measure is missing" >&2; exit 1; }
td=$(val after t_decide_ns) || td=none
awk -v k="$scale" -v amp="$amp" -v td="$td" -v a13="$a13" -v a15="$a15" -v s13="$s13" -v s15="$s15" 'BEGIN {
  g = (s13 - s15) / 2e-3
  if (!(g > 0)) { print "recovery_probe: the settled outputs do not rise with the input" > "/dev/stderr"; exit 1 }
  r13 = (s13 - a13) / g; r15 = (a15 - s15) / g; r = (r13 > r15) ? r13 : r15
  printf "scale %s amp %s after13 %.3f after15 %.3f settled13 %.3f settled15 %.3f gain %.3f resid_in %.4f t_decide_ns %s\n", k, amp, \
    a13 * 1e3, a15 * 1e3, s13 * 1e3, s15 * 1e3, g, r * 1e3, td }'
