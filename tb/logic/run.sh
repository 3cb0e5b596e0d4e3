#!/bin/bash
# bench logic: the self-checking logic bench closed around the link model, on the committed
# typical characterisation
set -euo pipefail

bench=build/bin/logic_bench
characterisation=${LOGIC_CHAR:-tests/cases/logic_char}
[ -x "$bench" ] || { echo "logic: $bench is missing; run make first" >&2; exit 2; }
for file in pulse.txt slicer_offset.txt clock_edges.txt ctle_offset.txt; do
    [ -f "$characterisation/$file" ] || { echo "logic: $characterisation/$file is missing" >&2; exit 2; }
done
exec "$bench" "$characterisation"
