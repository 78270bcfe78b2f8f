#!/bin/bash
# Verdict over test ids: reads build/tests/<id>.res; a missing result is a
# failure (its prerequisites did not build).  Prints failures with the tail
# of their logs, then "N passed, N failed"; exits 1 if any failed.
dir=$NW_BUILD/tests
pass=0; fail=0
for id in "$@"; do
  if [ -f "$dir/$id.res" ] && read -r v t rest < "$dir/$id.res" && [ "$v" = PASS ]; then
    pass=$((pass+1))
  else
    fail=$((fail+1))
    if [ -f "$dir/$id.res" ]; then
      echo "FAIL $id"
      tail -n 8 "$dir/$id.log" 2>/dev/null | sed 's/^/    /'
    else
      echo "FAIL $id (no result: a prerequisite failed to build, see build/log/)"
    fi
  fi
done
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
