#!/usr/bin/env bash
set -euo pipefail
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:?}

die() { echo "model: $*" >&2; exit 1; }

pick() {
  local value
  value=$(sed -n "s/^$1 = *//p" "$2" | tail -n 1)
  [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || die "$2 has no number for $1"
  echo "$value"
}

# PARAMETERS
# Only the trim, the path's DC and the noise: the calibration reads a settled path.
bash "$ROOT/model/params.sh" "$DIR" range > "$DIR/params.log" 2>&1 \
  || die "the block runs or their fit failed; see $DIR/params.log"
[ -s "$DIR/params.txt" ] || die "model/params.sh wrote no $DIR/params.txt"

# RANGE ENDS
# The budget's split of offsets: the paths at +/-52 mV and the comparator at +/-23 mV behind its swap.
# The Q path takes the opposite sign of the I path, so each path meets all four sign pairs.
results=()
for path in 52 -52; do
  for cmp in 23 -23; do
    out="$DIR/cal_${path}_${cmp}.txt"
    bash "$ROOT/model/run_model.sh" "$DIR/params.txt" cal +path_i_mv=$path +path_q_mv=$((-path)) \
      +cmp2_mv=$cmp > "$out" || exit 1
    results+=("$(pick offset_i_mv "$out") $(pick offset_q_mv "$out") $(pick cal_err "$out")")
  done
done

python3 - "${results[@]}" <<'PY'
import sys
runs = [list(map(float, run.split())) for run in sys.argv[1:]]
print(f"range_offset_mv = {max(max(abs(i), abs(q)) for i, q, _ in runs):.6g}")
print(f"cal_err_count = {sum(1 for *_, err in runs if err != 0)}")
PY
