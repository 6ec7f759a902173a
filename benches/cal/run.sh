#!/usr/bin/env bash
set -euo pipefail
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:?}
HEADER=${SIGNOFF_HEADER:?}
NETLIST=${SIGNOFF_NETLIST:?}

die() { echo "cal: $*" >&2; exit 1; }

# A deck from the bench file: its title line, the corner's header, the cells, then its body. tilpf is
# not a leaf cell of the library, so its own file is read, less its .include of the op-amp.
deck() {
  local body=$1 out=$2
  {
    head -n 1 "$body"
    echo ".include \"$HEADER\""
    echo ".include \"$NETLIST\""
    echo ".include \"$DIR/tilpf.spice\""
    [ -n "${3:-}" ] && echo "$3"
    tail -n +2 "$body"
  } > "$out"
}

# ngspice's own failures, as signoff reads them
failed() {
  grep -Eq '^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|time reversal|doAnalyses: TRAN|Unable to open' "$1"
}

grep -v '^\.include' "$ROOT/cells/tilpf.spice" > "$DIR/tilpf.spice"

# TRANSIENT
# Only figures go to stdout, because signoff judges every 'name = number' line there.
# The path settles a final step within 8 cycles (seed 1 at every corner reads within 5 uV of N_END 10
# with 3 ns steps), and 3 cycles of cal_meas give the 100 ns that the residual's average needs.
iverilog -g2012 -P kalmod_cosim.N_SETTLE=7 -P kalmod_cosim.N_SETTLE_LSB=5 -P kalmod_cosim.N_END=8 \
  -P kalmod_cosim.N_MEAS=3 -o "$DIR/kalmod_cosim.vvp" "$ROOT/rtl/kalmod_cal.sv" "$ROOT/rtl/kalmod_cosim.sv" \
  > "$DIR/iverilog.log" 2>&1 || die "iverilog failed; see $DIR/iverilog.log"
deck "$ROOT/benches/cal.sp" "$DIR/tran.sp"
# A latch decision can collapse the step at reltol 1e-3 ("Timestep too small", 5 of 100 runs in CI run
# R2), and a rejected 6 ns step can carry the logic back in time ("time reversal"), so such a run is
# repeated at 5e-4 with 3 ns steps, and if that fails too with Gear at 1e-4 (3 of 100 runs in CI run
# R4 needed 1e-4), and tran_retry says how often. Any other failure, or a third one, ends the run.
tran() { (cd "$DIR" && stdbuf -oL ngspice -b tran.sp > tran.log 2>&1) && ! failed "$DIR/tran.log"; }
retry=0
while ! tran; do
  grep -Eq 'Timestep too small|time reversal' "$DIR/tran.log" || die "the transient failed; see $DIR/tran.log"
  retry=$((retry + 1))
  mv "$DIR/tran.log" "$DIR/tran_try$retry.log"
  case $retry in
    1) sed -i -e 's/reltol=1e-3 /reltol=5e-4 /' -e 's/^tran 3n \(\S*\) 0 6n$/tran 3n \1 0 3n/' "$DIR/tran.sp"
       grep -q 'reltol=5e-4 ' "$DIR/tran.sp" || die "no reltol to tighten in $DIR/tran.sp"
       grep -q '^tran 3n \S* 0 3n$' "$DIR/tran.sp" || die "no step to shorten in $DIR/tran.sp" ;;
    2) sed -i 's/method=trap reltol=5e-4 /method=gear reltol=1e-4 /' "$DIR/tran.sp"
       grep -q 'method=gear reltol=1e-4 ' "$DIR/tran.sp" || die "no reltol to tighten in $DIR/tran.sp" ;;
    *) die "the transient failed at reltol 1e-4 too; see $DIR/tran_try$retry.log" ;;
  esac
done
echo "tran_retry = $retry"
params=$(python3 "$ROOT/benches/cal/figures.py" --params "$DIR/tran.log") || exit 1
python3 "$ROOT/benches/cal/figures.py" --nodesets "$DIR/state.raw" > "$DIR/nodesets.inc" || exit 1
rm -f "$DIR/state.raw"

# NOISE
# The paths' noise at the final codes, then the preamplifier alone, balanced at its threshold.
deck "$ROOT/benches/cal/noise.sp" "$DIR/noise.sp" "$params
.include \"$DIR/nodesets.inc\""
(cd "$DIR" && stdbuf -oL ngspice -b noise.sp > noise.log 2>&1) || die "the noise run failed; see $DIR/noise.log"
failed "$DIR/noise.log" && die "the noise run failed; see $DIR/noise.log"
grep -q 'Transient op started' "$DIR/noise.log" && die "the noise run found no DC point from the nodesets; see $DIR/noise.log"
deck "$ROOT/benches/cal/preamp.sp" "$DIR/preamp.sp" "$params"
(cd "$DIR" && stdbuf -oL ngspice -b preamp.sp > preamp.log 2>&1) || die "the preamplifier run failed; see $DIR/preamp.log"
failed "$DIR/preamp.log" && die "the preamplifier run failed; see $DIR/preamp.log"

python3 "$ROOT/benches/cal/figures.py" "$DIR/tran.log" "$DIR"
