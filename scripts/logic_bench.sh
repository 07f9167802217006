#!/usr/bin/env bash
# ==============================================================================
# logic_bench.sh  Icarus testbenches of burca_logic, RTL and gates
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

RTL=rtl/burca_logic.sv
GATES=build/logic/burca_logic.v
CELLS="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

fail() {
    echo "logic_bench.sh: error: $*" >&2
    exit 1
}

command -v iverilog > /dev/null || fail "iverilog is not installed"
command -v vvp > /dev/null || fail "vvp is not installed"
[ -f "$GATES" ] || fail "$GATES is missing (run make build)"
[ "$RTL" -nt "$GATES" ] && fail "$GATES is older than $RTL (run make build)"
for model in primitives.v sky130_fd_sc_hd.v; do
    [ -f "$CELLS/$model" ] || fail "cell model $CELLS/$model is missing"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR/logic"
    mkdir -p "$work"
else
    work="$(mktemp -d)"
    trap 'rm -rf "$work"' EXIT
fi

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
# Prints the single value of NAME in LOG, or fails.
figure() {
    local name="$1" log="$2" lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] \
        || fail "$log has no single line '$name = N'"
    echo "${lines##* = }"
}

# The kit's functional cell models give every flop a unit delay of 1 ns, which
# the testbenches allow for after each clock edge.
simulate() {
    local bench="$1" netlist="$2" log="$work/$1_$2.log" sources
    if [ "$netlist" = rtl ]; then
        sources=("$RTL")
    else
        sources=("$GATES" "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v")
    fi
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/$1_$2.vvp" \
        "tb/$bench.sv" "${sources[@]}" > "$work/$1_$2_compile.log" 2>&1 \
        || { cat "$work/$1_$2_compile.log" >&2; fail "$bench does not compile on the $netlist netlist"; }
    vvp -n "$work/$1_$2.vvp" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "$bench failed to run on the $netlist netlist"; }
    grep "^FAIL" "$log" | head -20 >&2 || true
    echo "$log"
}

failures=0
unknowns=0
printf '%-8s %14s %10s %14s %16s\n' netlist bench_checks failures reset_checks reset_unknowns
for netlist in rtl gates; do
    bench_log=$(simulate burca_logic_tb "$netlist")
    reset_log=$(simulate burca_logic_reset_tb "$netlist")
    bench_checks=$(figure checks "$bench_log")
    bench_failures=$(figure failures "$bench_log")
    reset_checks=$(figure checks "$reset_log")
    reset_unknowns=$(figure reset_unknowns "$reset_log")
    [ "$bench_checks" -gt 0 ] && [ "$reset_checks" -gt 0 ] \
        || fail "a testbench made no checks on the $netlist netlist"
    printf '%-8s %14s %10s %14s %16s\n' "$netlist" "$bench_checks" "$bench_failures" \
        "$reset_checks" "$reset_unknowns"
    failures=$((failures + bench_failures))
    unknowns=$((unknowns + reset_unknowns))
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
