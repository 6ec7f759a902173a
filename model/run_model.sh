#!/usr/bin/env bash
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)

die() { echo "model: $*" >&2; exit 1; }

[ $# -ge 2 ] || die "usage: model/run_model.sh PARAMS tone|multitone|cal|filter [+name=value ...]"
params=$1
mode=$2
shift 2
[ -r "$params" ] && [ -f "$params" ] || die "cannot read the parameter file $params"
command -v iverilog > /dev/null && command -v vvp > /dev/null \
  || die "Icarus Verilog (iverilog, vvp) is not installed"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# COMPILE
if ! iverilog -g2012 -s kalmod_model_tb -o "$work/model.vvp" "$ROOT/rtl/kalmod_cal.sv" \
    "$ROOT/model/kalmod_model.sv" "$ROOT/model/kalmod_model_tb.sv" > "$work/iverilog.log" 2>&1; then
  die "iverilog failed: $(head -n 1 "$work/iverilog.log")"
fi

# RUN
# The testbench ends a failed run with one "model:" line; only a clean run gives figures.
rc=0
vvp -n "$work/model.vvp" +params="$(realpath "$params")" +case="$mode" "$@" > "$work/run.log" 2>&1 || rc=$?
error=$(grep -m 1 '^model: ' "$work/run.log" || true)
[ -z "$error" ] || { echo "$error" >&2; exit 1; }
[ $rc -eq 0 ] || die "vvp stopped with status $rc: $(tail -n 1 "$work/run.log")"
figures=$(grep ' = ' "$work/run.log" || true)
[ -n "$figures" ] || die "the $mode case ended without a figure"
bad=$(grep -Ev '^[a-z0-9_]+ = [-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$' <<< "$figures" || true)
[ -z "$bad" ] || die "the $mode case gave no number: $(head -n 1 <<< "$bad")"
echo "$figures"
