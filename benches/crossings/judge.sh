#!/usr/bin/env bash
# Judge one crossing run
set -u
here=$(dirname "$0")
case_name=$1
block=$2
log=$3
status=0

# Fail a run that stopped or lost a measure
stops=$(grep -i "timestep too small\|simulation(s) aborted\|doAnalyses\|^Error" "$log" | grep -v "^Error: measure")
if [ -n "$stops" ]; then
  echo "$stops" | head -n 3 | sed "s/^/crossing $case_name $block stopped: /"
  status=1
fi
if grep -q "failed!" "$log"; then
  grep "failed!" "$log" | sed "s/^ */crossing $case_name $block measure failed: /"
  status=1
fi
fallbacks=$(grep -c "Transient op started" "$log")
if [ "$fallbacks" -gt 0 ]; then
  echo "crossing $case_name $block note: $fallbacks operating points fell back to a transient op"
fi

# Compare each figure with its limit
awk -v case_name="$case_name" -v block="$block" '
  function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  FNR == NR {
    if ($1 == block) { count++; figure[count] = $2; least[count] = $3; most[count] = $4; unit[count] = $5 }
    next
  }
  {
    for (i = 1; i <= count; i++) {
      pattern = "^ *" figure[i] " *= *"
      if (match($0, pattern)) { split(substr($0, RLENGTH + 1), word, " "); value[i] = word[1] }
    }
    if ($0 ~ /^Total iterations = /) iterations = $4
    if ($0 ~ /^Accepted timepoints = /) accepted = $4
  }
  END {
    bad = 0
    if (count == 0) { printf "crossing %s %s has no limits\n", case_name, block; bad = 1 }
    for (i = 1; i <= count; i++) {
      shown_only = (least[i] == "-" && most[i] == "-")
      limit = shown_only ? "none" : (least[i] == "-") ? "at most " most[i] : (most[i] == "-") ? "at least " least[i] : least[i] " to " most[i]
      if (!(i in value) || !number(value[i])) {
        verdict = "MISS (not printed)"; shown = (i in value) ? value[i] : "none"; bad = 1
      } else {
        shown = sprintf("%.4g", value[i])
        low = (least[i] != "-" && value[i] + 0 < least[i] + 0)
        high = (most[i] != "-" && value[i] + 0 > most[i] + 0)
        verdict = shown_only ? "shown" : (low || high) ? "MISS" : "pass"
      }
      printf "crossing %s %s %s = %s %s, limit %s%s: %s\n", case_name, block, figure[i], shown, unit[i], limit, (shown_only ? "" : " " unit[i]), verdict
    }
    if (iterations == "") { printf "crossing %s %s iterations: none printed\n", case_name, block; bad = 1 }
    else printf "crossing %s %s iterations: %s Newton, %s accepted points\n", case_name, block, iterations, (accepted == "" ? 0 : accepted)
    exit bad
  }
' "$here/limits.txt" "$log" || status=1
exit $status
