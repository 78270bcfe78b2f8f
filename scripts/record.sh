#!/bin/bash
# Run a test command and record its verdict in build/tests/<id>.res
#   record.sh [--expect-fail] ID COMMAND...
# The .res file holds "PASS|FAIL <seconds> <id>"; the log is build/tests/<id>.log.
# A test that expects failure passes only when COMMAND exits 1 (a check that
# ran and failed), not 2 (could not run).  Always exits 0 (make -k friendly).
expect=pass
[ "$1" = "--expect-fail" ] && { expect=fail; shift; }
id=$1; shift
dir=$NW_BUILD/tests; mkdir -p "$dir" "$NW_BUILD/log"
t0=$(date +%s%N)
"$@" > "$dir/$id.log" 2>&1
rc=$?
t1=$(date +%s%N); ms=$(( (t1 - t0) / 1000000 )); t=$(( ms / 1000 )).$(( (ms % 1000) / 100 ))
if [ $expect = pass ]; then [ $rc -eq 0 ] && v=PASS || v=FAIL
else [ $rc -eq 1 ] && v=PASS || v=FAIL; fi
printf '%s %s %s\n' $v "$t" "$id" > "$dir/$id.res"
[ $v = PASS ] || echo "FAIL $id (see $dir/$id.log)" >&2
exit 0
