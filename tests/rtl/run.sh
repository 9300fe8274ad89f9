#!/bin/sh
# Compiles and runs every Icarus testbench in tests/rtl, on the product
# modules with the kit's own Verilog models of the cells that they instantiate.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl/tests"
mkdir -p "$out"

# The kit's models, in the form that Icarus 13 compiles cleanly:
# FUNCTIONAL picks the models without specify blocks, whose timing checks
# drive the cells through delayed copies of their inputs and notifier regs,
# and which Icarus reads only with warnings on every min:typ:max delay.
# UNIT_DELAY is the delay that the functional flop models put on their
# state; left undefined, Icarus warns and takes none. #0.1 (100 ps, the
# models' time unit is 1 ns) gives the flop a clock to output delay, so fb
# never changes in the same time step as vco_clk and the benches' clock
# counts do not race it, and it is short enough for fb to be known 1 ns into
# a reset, as tb_reset checks (the usual #1 is not). The clock gate's model
# has no such delay, so ref stays on its clk320 edge.
kit="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
kit_defines="-DFUNCTIONAL -DUNIT_DELAY=#0.1"
if [ ! -f "$kit/primitives.v" ] || [ ! -f "$kit/sky130_fd_sc_hd.v" ]; then
    echo "kit Verilog models not found under '$kit' (is PDK_ROOT set?): no bench can run"
    echo "0 passed, 1 failed"
    exit 1
fi

passed=0
failed=0
for bench in "$root"/tests/rtl/tb_*.sv; do
    name=$(basename "$bench" .sv)
    log="$out/$name.log"
    # shellcheck disable=SC2086
    if ! iverilog -g2012 -Wall $kit_defines -s "$name" -o "$out/$name.vvp" \
            "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$root"/rtl/*.sv "$bench" >"$log" 2>&1; then
        echo "$name: FAILED to compile (see $log)"
        failed=$((failed + 1))
        continue
    fi

    # A bench passes only when it exits with 0 and prints its summary with no errors.
    vvp -n "$out/$name.vvp" >>"$log" 2>&1
    status=$?
    summary=$(grep "^$name: " "$log" | tail -n 1)
    if [ $status -eq 0 ] && echo "$summary" | grep -q ", 0 errors$"; then
        echo "$summary, passed"
        passed=$((passed + 1))
    else
        grep "ERROR" "$log" | head -n 5
        echo "${summary:-$name: no summary}, FAILED (exit $status, see $log)"
        failed=$((failed + 1))
    fi
done

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
