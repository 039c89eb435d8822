#!/bin/sh
# d_cosim smoke run

set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic/cosim_smoke
mkdir -p "$work"

# Inline the includes and the project root, as the sign-off tool does
echo "cosim smoke: preparing the deck"
awk -v root="$root" '
    /^\.include (design|benches)\// {
        file = root "/" $2
        while ((getline line < file) > 0) { gsub(/\$ROOT/, root, line); print line }
        close(file)
        next
    }
    { gsub(/\$ROOT/, root); print }
' "$root/tests/logic/cosim_smoke.sp" > "$work/cosim_smoke.sp"

# Run one thread and report the host
echo "cosim smoke: running ngspice"
cd "$work"
/usr/bin/time -o cpu.txt -f "%U %S" ngspice -b cosim_smoke.sp > ngspice.log 2>&1 || { tail -20 ngspice.log; echo "cosim smoke: ngspice failed"; exit 1; }
grep -oE "(host: |ERROR)[A-Za-z0-9 :,_]*" ngspice.log || true
grep -E "^(err_max|top_fall|dvalid_rise)" ngspice.log || true
awk '{printf "cosim smoke: %.1f CPU seconds\n", $1 + $2}' cpu.txt

# Compare the codes with the centres in the deck
status=0
if grep -qiE "error" ngspice.log; then
    echo "cosim smoke: error lines found"
    status=1
fi
codes=$(grep -oE "host: frame [0-9]+ DOUT [0-9]+" ngspice.log | awk '{print $5}' | head -4 | xargs)
if [ "$codes" != "31 992 523 500" ]; then
    echo "cosim smoke: codes '$codes', expected '31 992 523 500'"
    status=1
fi
[ $status -eq 0 ] && echo "cosim smoke: passed" || echo "cosim smoke: failed"
exit $status
