#!/bin/bash
# Verdict of a netgen LVS report of a block: the top cell must match
# uniquely, every subcell too, with no property, pin or net errors.
#   lvs_verdict.sh REPORT      exits 0 on a match, 1 otherwise, 2 without a report
r=$1
[ -s "$r" ] || { echo "lvs: no report $r" >&2; exit 2; }
final=$(tr '\n' ' ' < "$r" | grep -o "Final result: *[^.]*\." | tail -1 | sed 's/  */ /g')
echo "lvs: $final"
bad=""
[ "$final" = "Final result: Circuits match uniquely." ] || bad="$bad top-not-unique"
grep -qi "property error" "$r" && bad="$bad property-errors"
grep -q "do not match" "$r" && bad="$bad netlists-differ"
grep -qiE "failed pin matching|pin .*mismatch|Cells failed matching" "$r" && bad="$bad pin-mismatch"
grep -q "match uniquely with" "$r" && bad="$bad match-with-errors"
if [ -n "$bad" ]; then
  # the first lines that say where
  grep -E "^(Net|Instance|Cell|Subcircuit).*(mismatch|not match)|has no match|Mismatch" "$r" | head -8
  echo "lvs: FAIL:$bad (see $r)"
  exit 1
fi
echo "lvs: Circuits match uniquely (no property or pin errors)"
