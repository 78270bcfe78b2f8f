#!/bin/bash
# OpenSTA must read a Liberty file without one warning or error.
#   checks/sta_read.sh LIB        exit 0 pass, 1 warnings/errors, 2 cannot run
lib=$1
[ -f "$lib" ] || { echo "newswing: no Liberty file $lib"; exit 2; }
command -v sta > /dev/null || { echo "newswing: sta (OpenSTA) is not on PATH"; exit 2; }
out=$(LIB=$lib sta -no_init -no_splash -exit "$(dirname "$0")/sta_read.tcl" 2>&1)
rc=$?
echo "$out"
if [ $rc -ne 0 ] || echo "$out" | grep -qiE '^(warning|error)|[^a-z](warning|error)[ :]'; then
  echo "newswing: OpenSTA reported warnings or errors on $lib"; exit 1
fi
echo "$out" | grep -q "^read " || { echo "newswing: OpenSTA did not read $lib"; exit 1; }
