#!/bin/bash
# Run a test command and record its verdict in build/tests/<id>.res
#   record.sh [--expect-fail REASON] ID COMMAND...
# The .res file holds "PASS|FAIL <seconds> <id>"; the log is build/tests/<id>.log.
# A damaged copy's test (--expect-fail) passes only when COMMAND exits 1 (a
# check that ran and failed, not 2: could not run) AND its log says why the
# check exists: REASON, an extended regular expression (grep -E), must match
# a line of the log.  Always exits 0 (make -k friendly).
expect=pass; why=
if [ "$1" = "--expect-fail" ]; then expect=fail; why=$2; shift 2; fi
id=$1; shift
[ $expect = fail ] && [ -z "$why" ] && { echo "record.sh: --expect-fail needs the reason the check must give" >&2; exit 2; }
dir=$NW_BUILD/tests; mkdir -p "$dir" "$NW_BUILD/log"
log=$dir/$id.log
t0=$(date +%s%N)
"$@" > "$log" 2>&1
rc=$?
t1=$(date +%s%N); ms=$(( (t1 - t0) / 1000000 )); t=$(( ms / 1000 )).$(( (ms % 1000) / 100 ))
if [ $expect = pass ]; then [ $rc -eq 0 ] && v=PASS || v=FAIL
elif [ $rc -ne 1 ]; then v=FAIL; echo "record.sh: $id: the check exited $rc, not 1 (it did not run to a verdict)" >> "$log"
elif grep -Eq -- "$why" "$log"; then v=PASS; echo "record.sh: $id: caught, for its reason (/$why/)" >> "$log"
else v=FAIL; echo "record.sh: $id: the check failed, but its log does not give the reason /$why/" >> "$log"; fi
printf '%s %s %s\n' $v "$t" "$id" > "$dir/$id.res"
[ $v = PASS ] || echo "FAIL $id (see $log)" >&2
exit 0
