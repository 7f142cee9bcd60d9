#!/usr/bin/env bash
# ============================================================================
# run.sh                  sequencer benches in Icarus, failures as one figure
# ============================================================================
set -uo pipefail

out=$(realpath -m "${1:-${SIGNOFF_DIR:-build/tb}}")
cd "$(dirname "$0")/.."
mkdir -p "$out"

sources=(rtl/wakeup_sequencer.sv tb/check_pkg.sv tb/wake_model.sv)
total=0

for test in sequencer_tb sequencer_reset_tb; do
    # build
    if ! iverilog -g2012 -Wall -s "$test" -o "$out/$test.vvp" "${sources[@]}" "tb/$test.sv" \
            >"$out/$test.build.log" 2>&1; then
        cat "$out/$test.build.log" >&2
        echo "$test: compilation failed" >&2
        exit 1
    fi

    # run
    if ! vvp -n "$out/$test.vvp" >"$out/$test.log" 2>&1; then
        tail -n 20 "$out/$test.log" >&2
        echo "$test: simulation failed" >&2
        exit 1
    fi
    grep -E '^(FAIL|check) ' "$out/$test.log"

    # count
    count=$(sed -n "s/^$test: \([0-9][0-9]*\) failures\$/\1/p" "$out/$test.log")
    if [ -z "$count" ]; then
        echo "$test: no failure count in $out/$test.log" >&2
        exit 1
    fi
    echo "$test: $count failures"
    total=$((total + count))
done

echo "failures = $total"
