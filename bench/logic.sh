#!/usr/bin/env bash
# runs from the project root; signoff gives the run folder in SIGNOFF_DIR
set -u -o pipefail

run_dir=${SIGNOFF_DIR:-build/logic}
corners=(tt ss_hot ff_cold ss_cold)
design_sources=(rtl/rawl_fsm.sv rtl/rawl_clock_gate.sv)
logic_sources=(bench/logic_tb.sv model/rawl_model.sv rtl/rawl_cosim.sv "${design_sources[@]}")
reset_sources=(bench/logic_reset_tb.sv model/rawl_model.sv "${design_sources[@]}")

stop() {
    echo "logic: $*" >&2
    exit 1
}

# the one figure line of a log, as a whole number
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log") || stop "$log holds no $name line"
    [[ $(wc -l <<< "$lines") -eq 1 ]] || stop "$log holds more than one $name line"
    [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || stop "$log: '$lines' is not a count"
    echo "${BASH_REMATCH[1]}"
}

mkdir -p "$run_dir" || stop "cannot make $run_dir"

for source in "${logic_sources[@]}" "${reset_sources[@]}" bench/harness.svh; do
    [[ -f $source ]] || stop "no $source"
done
for corner in "${corners[@]}"; do
    [[ -f model/parameters/$corner.txt ]] || stop "no model/parameters/$corner.txt"
done

# compile
iverilog -g2012 -Wall -s logic_tb -o "$run_dir/logic_tb.vvp" "${logic_sources[@]}" \
    > "$run_dir/compile.log" 2>&1 || stop "iverilog failed on the logic bench, see $run_dir/compile.log"
iverilog -g2012 -Wall -s logic_reset_tb -o "$run_dir/logic_reset_tb.vvp" "${reset_sources[@]}" \
    >> "$run_dir/compile.log" 2>&1 || stop "iverilog failed on the reset test, see $run_dir/compile.log"
iverilog -g2012 -Wall -s rawl_cosim -o "$run_dir/rawl_cosim.vvp" rtl/rawl_cosim.sv "${design_sources[@]}" \
    >> "$run_dir/compile.log" 2>&1 || stop "iverilog failed on the d_cosim image, see $run_dir/compile.log"

# every check at tt, the reference runs at the other corners
failures=0
for corner in "${corners[@]}"; do
    scope=()
    [[ $corner == tt ]] || scope=(+references_only)
    log=$run_dir/logic_$corner.log
    vvp -n "$run_dir/logic_tb.vvp" "+parameters=model/parameters/$corner.txt" "+corner=$corner" \
        "${scope[@]}" > "$log" 2>&1 || stop "vvp failed at $corner, see $log"
    count=$(figure failures "$log") || exit 1
    failures=$((failures + count))
done

log=$run_dir/logic_reset.log
vvp -n "$run_dir/logic_reset_tb.vvp" > "$log" 2>&1 || stop "vvp failed on the reset test, see $log"
reset_unknowns=$(figure reset_unknowns "$log") || exit 1

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
if ((failures > 0)); then
    echo "note: the failed checks are listed in $run_dir/logic_*.log"
fi
exit 0
