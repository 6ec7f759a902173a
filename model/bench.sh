#!/usr/bin/env bash
set -euo pipefail
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:?}
HEADER=${SIGNOFF_HEADER:?}
NETLIST=${SIGNOFF_NETLIST:?}

die() { echo "model: $*" >&2; exit 1; }

# the last 'name = number' line of a name in a file
pick() {
  local value
  value=$(sed -n "s/^$1 = *//p" "$2" | tail -n 1)
  [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || die "$2 has no number for $1"
  echo "$value"
}

# ngspice's own failures, as signoff reads them
failed() {
  grep -Eq '^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|time reversal|doAnalyses: TRAN|Unable to open|Transient op started' "$1"
}

# PARAMETERS
# Only figures go to stdout, because signoff judges every 'name = number' line there.
bash "$ROOT/model/params.sh" "$DIR" > "$DIR/params.log" 2>&1 \
  || die "the block runs or their fit failed; see $DIR/params.log"
[ -s "$DIR/params.txt" ] || die "model/params.sh wrote no $DIR/params.txt"

# MODEL
for mode in tone multitone cal; do
  bash "$ROOT/model/run_model.sh" "$DIR/params.txt" "$mode" > "$DIR/$mode.txt" || exit 1
done
[ "$(pick cal_err "$DIR/cal.txt")" = 0 ] || die "the model's calibration ended at a range end with no offset"

# REFERENCE
# The deck is built as the cal bench builds its own: the title, the corner's header, the cells, tilpf and
# kalmod less their .include lines, then the body. ngspice starts in the project's root, where the
# body's own .include lines point.
grep -v '^\.include' "$ROOT/cells/tilpf.spice" > "$DIR/tilpf.spice"
grep -v '^\.include' "$ROOT/cells/kalmod.spice" > "$DIR/kalmod.spice"
{
  head -n 1 "$ROOT/model/reference.sp"
  echo ".include \"$HEADER\""
  echo ".include \"$NETLIST\""
  echo ".include \"$DIR/tilpf.spice\""
  echo ".include \"$DIR/kalmod.spice\""
  tail -n +2 "$ROOT/model/reference.sp"
} > "$DIR/reference.sp"
# Its CPU seconds (user, system) go to reference.cpu.
(cd "$ROOT" && /usr/bin/time -f '%U %S' -o "$DIR/reference.cpu" stdbuf -oL ngspice -b "$DIR/reference.sp" \
  > "$DIR/reference.log" 2>&1) || die "the transistor reference failed; see $DIR/reference.log"
failed "$DIR/reference.log" && die "the transistor reference failed; see $DIR/reference.log"

# FIGURES
gain_model=$(pick gain_model_dbohm "$DIR/tone.txt")
gain_tr=$(pick gain_tr_dbohm "$DIR/reference.log")
aclr=$(pick aclr_dbc "$DIR/multitone.txt")
offset_i=$(pick offset_i_mv "$DIR/cal.txt")
offset_q=$(pick offset_q_mv "$DIR/cal.txt")
python3 - "$gain_model" "$gain_tr" "$aclr" "$offset_i" "$offset_q" <<'PY'
import sys
gain_model, gain_tr, aclr, offset_i, offset_q = map(float, sys.argv[1:])
print(f"gain_model_dbohm = {gain_model:.6g}")
print(f"gain_tr_dbohm = {gain_tr:.6g}")
print(f"gain_error_db = {abs(gain_model - gain_tr):.6g}")
print(f"aclr_dbc = {aclr:.6g}")
print(f"offset_mv = {max(abs(offset_i), abs(offset_q)):.6g}")
PY
