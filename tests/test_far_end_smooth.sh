#!/bin/bash
# the lane deck's far end as behavioural pwl sources, on a short far end in tests/cases
set -u
cd "$(dirname "$0")/.."
root=$(pwd)
source benches/lane/lib.sh
cases=tests/cases
passed=0
failed=0
pass() { passed=$((passed + 1)); }
fail() { echo "FAIL far_end_smooth.$1"; failed=$((failed + 1)); }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# each leg keeps its points, its sign and its nets
if smooth_far_end $cases/far_end_pwl.inc > "$scratch/smooth.inc" 2> "$scratch/err"; then pass; else fail "converts: $(cat "$scratch/err")"; fi
grep -qx 'Bfarp sourcep 0 v = pwl(time, 0, 0, 1.5e-11, -0.4, 6.25e-11, -0.4, 7.75e-11, 0.4, 1.875e-10, 0.4, 2.025e-10, -0.4)' \
    "$scratch/smooth.inc" && pass || fail plus_leg
grep -qx 'Bfarn sourcen 0 v = pwl(time, 0, 0, 1.5e-11, 0.4, 6.25e-11, 0.4, 7.75e-11, -0.4, 1.875e-10, -0.4, 2.025e-10, 0.4)' \
    "$scratch/smooth.inc" && pass || fail minus_leg
grep -qE '^V|^\+' "$scratch/smooth.inc" && fail pwl_left || pass
grep -qx 'Rfarn sourcen outn 50' "$scratch/smooth.inc" && grep -qx '.ends far_end' "$scratch/smooth.inc" && pass || fail other_lines

# the behavioural legs in ngspice: levels between the edges and at an edge's midpoint
if command -v ngspice > /dev/null; then
    cat > "$scratch/check.sp" <<DECK
far end check
.include $scratch/smooth.inc
xfar p n far_end
rp p 0 50
rn n 0 50
.tran 5p 250p
.control
run
meas tran at_50 find v(p) at=50p
meas tran at_120 find v(p) at=120p
meas tran at_70 find v(p) at=70p
meas tran n_120 find v(n) at=120p
.endc
.end
DECK
    (cd "$scratch" && echo "set num_threads=1" > .spiceinit && ngspice -b check.sp > check.log 2>&1)
    for expected in "at_50 -0.2" "at_120 0.2" "at_70 0" "n_120 -0.2"; do
        set -- $expected
        value=$(awk -v name="$1" '$1 == name { print $3 }' "$scratch/check.log")
        if [ -n "$value" ] && awk -v v="$value" -v e="$2" 'BEGIN { d = v - e; exit !(d < 1e-6 && d > -1e-6) }'; then
            pass
        else
            fail "ngspice_$1: ${value:-none}"
        fi
    done
else
    fail ngspice_missing
fi

# a garbled or short far end fails rather than giving a silent source
sed 's/^+ 77.5p 0.4$/+ 77.5p zero/' $cases/far_end_pwl.inc > "$scratch/garbled.inc"
sed '/^Vfarn/,/202.5p 0.4)/d' $cases/far_end_pwl.inc > "$scratch/one_leg.inc"
sed 's/^+ 202.5p -0.4)$/+ 202.5p -0.4/' $cases/far_end_pwl.inc > "$scratch/open.inc"
sed 's/^+ 15p -0.4$/+ 15p/' $cases/far_end_pwl.inc > "$scratch/short_line.inc"
for name in garbled one_leg open short_line missing; do
    if smooth_far_end "$scratch/$name.inc" > /dev/null 2>&1; then fail "${name}_accepted"; else pass; fi
done

echo "far_end_smooth: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
