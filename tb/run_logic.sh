#!/usr/bin/env bash
# logic bench (row logic_bench, figure logic.failures): the calibration logic's own bench.
# 1. compiles rtl/ and tb/kalmod_cal_tb.sv with Icarus (iverilog -g2012) and runs it (vvp);
# 2. reads the RTL in Yosys with read_slang (built in) and elaborates each top, which must succeed.
# Prints the bench's own lines and its last line "failures = N". A failed compile, a failed
# Yosys read or a bench that ends without its figure exits non-zero and prints no figure.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/cal/logic; starts in the project root.
set -u
ROOT_DIR=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT_DIR/build/cal/logic}
mkdir -p "$WORK"
RTL="$ROOT_DIR/rtl/kalmod_cal.sv $ROOT_DIR/rtl/kalmod_ctrl.sv $ROOT_DIR/rtl/kalmod_cosim.sv"

if ! iverilog -g2012 -o "$WORK/kalmod_cal_tb.vvp" $RTL "$ROOT_DIR/tb/kalmod_cal_tb.sv" \
        > "$WORK/iverilog.log" 2>&1; then
    cat "$WORK/iverilog.log" >&2
    echo "logic: iverilog compile failed" >&2
    exit 1
fi

if ! yosys -q -l "$WORK/yosys.log" -p "read_slang $RTL; hierarchy -check -top kalmod_cosim; proc; \
        design -reset; read_slang $ROOT_DIR/rtl/kalmod_ctrl.sv; hierarchy -check -top kalmod_ctrl; proc" \
        > /dev/null 2>&1; then
    tail -20 "$WORK/yosys.log" >&2
    echo "logic: Yosys read_slang failed" >&2
    exit 1
fi

(cd "$WORK" && vvp -n kalmod_cal_tb.vvp > tb.log 2>&1)
rc=$?
if [ $rc -ne 0 ] || ! tail -n 2 "$WORK/tb.log" | grep -Eq '^failures = [0-9]+$'; then
    tail -20 "$WORK/tb.log" >&2
    echo "logic: the bench crashed or ended without its figure (rc $rc)" >&2
    exit 1
fi
# the bench's lines, its figure last ($finish's own line is dropped)
grep -v '\$finish called' "$WORK/tb.log" | grep -v '^failures = ' | grep -v ' = '
grep -E '^failures = [0-9]+$' "$WORK/tb.log" | tail -n 1
