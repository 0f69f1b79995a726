# CI's stage runner, sourced by .ci/run (and by tests/ci_times.test)
# stage NAME COMMAND... runs the command under GNU time and appends a line
# to build/ci/stages.tsv: name, core-seconds (user + system, with children),
# wall seconds, exit code (tabs). A non-zero exit sets status=1. A time file
# that is missing or does not parse also sets status=1, with a line
# "CI: stage NAME: ...", and records nothing: a stage whose cost was not
# measured must not enter the bound as zero seconds.
# GNU time writes "Command exited with non-zero status N" or "Command
# terminated by signal N" above the format line when the command fails;
# those lines are expected, any other is not.
# The caller sets status and creates build/ci; time_cmd may be replaced
# after sourcing (tests/ci_times.test puts a fake there).
time_cmd=/usr/bin/time

stage() {  # stage NAME COMMAND...: runs it, records core-seconds and wall seconds
  local name=$1; shift
  local file="build/ci/$name.time"
  echo "==== $name: $*"
  # A time file left by an earlier run must not be read as this one's.
  rm -f "$file"
  "$time_cmd" -f "%U %S %e" -o "$file" "$@"
  local rc=$?
  [ "$rc" -eq 0 ] || { echo "CI: stage $name failed (exit $rc)"; status=1; }
  if [ ! -f "$file" ] || [ ! -r "$file" ]; then
    echo "CI: stage $name: no time file ($file); its time is not recorded"
    status=1
    [ "$rc" -eq 0 ] && rc=1
    return "$rc"
  fi
  local times
  times=$(awk '
    /^Command (exited with non-zero status|terminated by signal) [0-9]+$/ { next }
    /^[0-9]+(\.[0-9]+)? [0-9]+(\.[0-9]+)? [0-9]+(\.[0-9]+)?$/ && !seen { seen = 1; line = $0; next }
    { bad = 1 }
    END { if (bad || !seen) exit 1; print line }' "$file")
  if [ $? -ne 0 ]; then
    echo "CI: stage $name: time file $file does not parse: $(head -c 200 "$file" | tr '\n' '|'); its time is not recorded"
    status=1
    [ "$rc" -eq 0 ] && rc=1
    return "$rc"
  fi
  local user sys wall
  read -r user sys wall <<< "$times"
  awk -v n="$name" -v u="$user" -v s="$sys" -v w="$wall" -v r="$rc" \
    'BEGIN { printf "%s\t%.0f\t%.0f\t%s\n", n, u + s, w, r }' >> build/ci/stages.tsv
  return "$rc"
}
