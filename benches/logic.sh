#!/usr/bin/env bash
# Decoder logic benches

set -u -o pipefail

# Paths
# The command starts in the project's root. MODEL_CORNER picks the model's corner package.
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
corner=${MODEL_CORNER:-model/corners/nominal.sv}
case $corner in /*) ;; *) corner=$root/$corner ;; esac
mkdir -p "$work" || exit 1

status=0
figures=()

# Compile, run and read one bench
# Arguments: name, figure, then the sources in compile order.
run_bench() {
    local name=$1 figure=$2
    shift 2
    local program=$work/$name.vvp log=$work/$name.log lines

    echo "logic: compiling $name"
    rm -f "$program" "$log"
    if ! iverilog -g2012 -o "$program" "$@"; then
        echo "logic: error: $name did not compile"
        return 1
    fi

    # Show progress as it runs, and hold the figure line back until the run is judged
    echo "logic: running $name"
    vvp -N "$program" | tee "$log" | sed -u -E '/^[A-Za-z_]+ = /d'
    if [ "${PIPESTATUS[0]}" -ne 0 ]; then
        echo "logic: error: $name ended with an error"
        return 1
    fi
    lines=$(grep -c -E "^$figure = [0-9]+\$" "$log")
    if [ "$lines" -ne 1 ]; then
        echo "logic: error: $name printed its line '$figure = N' $lines times, expected once"
        return 1
    fi
    figures+=("$(grep -E "^$figure = [0-9]+\$" "$log")")
}

# Self-checking bench around the model
start=$(date +%s)
run_bench decoder_tb failures \
    "$corner" "$root/model/hoksam_model.sv" "$root/rtl/decoder.sv" "$root/tb/decoder_tb.sv" || status=1

# Reset test on the bare decoder
run_bench decoder_reset_tb unknown_outputs \
    "$root/rtl/decoder.sv" "$root/tb/decoder_reset_tb.sv" || status=1
echo "logic: both benches took $(( $(date +%s) - start )) s"

# Figures of the benches that ended well
for line in "${figures[@]}"; do echo "$line"; done
if [ "$status" -ne 0 ]; then
    echo "logic: error: a bench failed to run, see above"
fi
exit $status
