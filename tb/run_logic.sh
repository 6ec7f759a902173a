#!/usr/bin/env bash
set -u
ROOT_DIR=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT_DIR/build/cal/logic}
mkdir -p "$WORK"
RTL="$ROOT_DIR/rtl/kalmod_cal.sv $ROOT_DIR/rtl/kalmod_ctrl.sv $ROOT_DIR/rtl/kalmod_cosim.sv"
LOGIC_RTL="$ROOT_DIR/rtl/kalmod_cal.sv $ROOT_DIR/rtl/kalmod_ctrl.sv $ROOT_DIR/rtl/kalmod_logic.sv"

# COMPILE
compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$WORK/$name.vvp" "$@" > "$WORK/$name.iverilog.log" 2>&1; then
        cat "$WORK/$name.iverilog.log" >&2
        echo "logic: iverilog compile of $name failed" >&2
        exit 1
    fi
}
compile kalmod_cal_tb $RTL "$ROOT_DIR/tb/kalmod_cal_tb.sv"
compile kalmod_reset_tb $LOGIC_RTL "$ROOT_DIR/tb/kalmod_reset_tb.sv"

# ELABORATE FOR SYNTHESIS
if ! yosys -q -l "$WORK/yosys.log" -p "read_slang $RTL; hierarchy -check -top kalmod_cosim; proc; \
        design -reset; read_slang $ROOT_DIR/rtl/kalmod_ctrl.sv; hierarchy -check -top kalmod_ctrl; proc; \
        design -reset; read_slang $LOGIC_RTL; hierarchy -check -top kalmod_logic; proc" \
        > /dev/null 2>&1; then
    tail -20 "$WORK/yosys.log" >&2
    echo "logic: Yosys read_slang failed" >&2
    exit 1
fi

# RUN
# A bench that crashes or ends without its own figure voids the whole result.
total=0
for name in kalmod_cal_tb kalmod_reset_tb; do
    (cd "$WORK" && vvp -n "$name.vvp" > "$name.log" 2>&1)
    rc=$?
    if [ $rc -ne 0 ] || ! tail -n 2 "$WORK/$name.log" | grep -Eq '^failures = [0-9]+$'; then
        tail -20 "$WORK/$name.log" >&2
        echo "logic: $name crashed or ended without its figure (rc $rc)" >&2
        exit 1
    fi
    count=$(grep -E '^failures = [0-9]+$' "$WORK/$name.log" | tail -n 1 | awk '{print $3}')
    total=$((total + count))

    # only the summed figure may carry " = ", which signoff would judge
    grep -v '\$finish called' "$WORK/$name.log" | grep -v ' = ' | sed "s/^/$name: /"
done
echo "failures = $total"
