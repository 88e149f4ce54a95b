#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."

cache=build/cache
workers=3
while [ $# -gt 0 ]; do
    case "$1" in
        -cache) cache=$2; shift 2 ;;
        -workers) workers=$2; shift 2 ;;
        *) echo "usage: tests/studies/convergence.sh ?-cache DIR? ?-workers N?" >&2; exit 2 ;;
    esac
done

# POINTS
# Core supply at 40 C, then temperature at 1.20 V
points=()
for millivolts in $(seq 1050 50 1650); do
    points+=("$(printf '%d.%02d' $((millivolts / 1000)) $((millivolts % 1000 / 10))) 40")
done
for temp in $(seq -40 15 125); do
    points+=("1.20 $temp")
done

# STUDY
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
runs=0
failedPoints=0
for point in "${points[@]}"; do
    read -r vdd temp <<<"$point"
    bin/olpadpath direct -vdd "$vdd" -temp "$temp" -workers "$workers" -cache "$cache" -report "$scratch" \
        >"$scratch/out" 2>"$scratch/err"
    status=$?
    runs=$((runs + 1))

    # the pool names each failed run with the first fault line of its log
    failures=$(sed -n -E 's/^  ([a-z0-9_]+): (.*) \(log .*\)$/\1: \2/p' "$scratch/err" | paste -sd '|' -)
    if [ "$status" -ne 0 ]; then
        failedPoints=$((failedPoints + 1))
        [ -n "$failures" ] || failures=$(head -n 1 "$scratch/err")
    fi
    printf '%s V %4s C  %s\n' "$vdd" "$temp" "${failures:-every path ran}"
done

echo
echo "points run $runs, points failed $failedPoints"
[ "$failedPoints" -eq 0 ]
