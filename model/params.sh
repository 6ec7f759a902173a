#!/usr/bin/env bash
set -euo pipefail
OUT=${1:?usage: model/params.sh OUT_DIR [range]}
MODE=${2:-all}
ROOT=$(pwd)
HEADER=${SIGNOFF_HEADER:?}
NETLIST=${SIGNOFF_NETLIST:?}
WORK=$OUT/blocks
TIMEFORMAT='%U %S'

die() { echo "params: $*" >&2; exit 1; }
[ "$MODE" = all ] || [ "$MODE" = range ] || die "unknown mode $MODE"

mkdir -p "$WORK"
rm -f "$OUT/params.txt" "$WORK"/*.log

# CELLS AND GUESSES
# tilpf is not a leaf cell of the library, so its own file is read, less its .include of the op-amp.
# The whole modulator's guesses are taken less the core's (not in these decks) and the trim DACs' code
# inverters (trim_noise.sp guesses those from the code it sets).
grep -v '^\.include' "$ROOT/cells/tilpf.spice" > "$WORK/tilpf.spice"
awk '/^\.nodeset/ {
       line = ""
       for (i = 2; i <= NF; i++) {
         field = $i
         sub(/xdut\./, "", field)
         if (field !~ /^v\(xcore\./ && field !~ /^v\(xt[iq]\.d[0-7]b\)/) line = line " " field
       }
       if (line != "") print ".nodeset" line
     }' "$ROOT/benches/lib/kalmod_nodeset.sp" > "$WORK/nodeset.spice"

# A deck from a block file: its title line, the corner's header, the cells, tilpf, the bench libraries,
# any extra lines, then its body.
deck() {
  local body=$1 out=$2
  {
    head -n 1 "$body"
    echo ".include \"$HEADER\""
    echo ".include \"$NETLIST\""
    echo ".include \"$WORK/tilpf.spice\""
    echo ".include \"$ROOT/benches/lib/dac.sp\""
    echo ".include \"$ROOT/benches/lib/mixer_port.sp\""
    [ -n "${3:-}" ] && echo "$3"
    tail -n +2 "$body"
  } > "$out"
}

# ngspice's own failures, as signoff reads them, and an operating point that fell back to a transient
failed() {
  grep -Eq '^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|time reversal|doAnalyses: TRAN|Unable to open|Transient op started' "$1"
}

# One deck in WORK; its log is NAME.log and its CPU seconds (user, system) go to cpu.txt.
run() {
  local name=$1
  { time (cd "$WORK" && stdbuf -oL ngspice -b "$name.sp" > "$name.log" 2>&1); } 2> "$WORK/$name.cpu" \
    || die "$name: ngspice failed; see $WORK/$name.log"
  failed "$WORK/$name.log" && die "$name: the log shows a failure or a transient operating point; see $WORK/$name.log"
  echo "$name $(cat "$WORK/$name.cpu")" >> "$WORK/cpu.txt"
}
rm -f "$WORK/cpu.txt"

# TRIM AND NOISE
# The trim currents and the paths' noise at code 128, then the preamplifier at the paths' common mode.
# The range mode needs these runs only.
deck "$ROOT/model/blocks/trim_noise.sp" "$WORK/trim_noise.sp" ".include \"$WORK/nodeset.spice\""
run trim_noise
cm=$(grep -E '^cm_[iq] = ' "$WORK/trim_noise.log" | sed 's/ = /=/' | tr '\n' ' ')
[[ $cm =~ cm_i=.*cm_q= ]] || die "no common modes in $WORK/trim_noise.log"
deck "$ROOT/benches/cal/preamp.sp" "$WORK/preamp.sp" ".param $cm"
run preamp
if [ "$MODE" = range ]; then
  python3 "$ROOT/model/fit.py" --range "$WORK" > "$WORK/params.txt" 2> "$WORK/fit.log" \
    || die "$(tail -n 1 "$WORK/fit.log"); see $WORK/fit.log"
  mv "$WORK/params.txt" "$OUT/params.txt"
  exit 0
fi

# CORE
deck "$ROOT/model/blocks/core.sp" "$WORK/core.sp"
run core

# PATH AND ODD TERM
# Both take k and G from the core's run.
k=$(sed -n 's/^k = \(\S*\)$/\1/p' "$WORK/core.log" | tail -n 1)
g=$(sed -n 's/^gload_s = \(\S*\)$/\1/p' "$WORK/core.log" | tail -n 1)
[ -n "$k" ] && [ -n "$g" ] || die "no k or G in $WORK/core.log"
deck "$ROOT/model/blocks/path.sp" "$WORK/path.sp" ".param kmix=$k gload=$g"
run path
deck "$ROOT/model/blocks/im3.sp" "$WORK/im3.sp" ".param kmix=$k gload=$g"
run im3

# FIT
python3 "$ROOT/model/fit.py" "$WORK" > "$WORK/params.txt" 2> "$WORK/fit.log" \
  || die "$(tail -n 1 "$WORK/fit.log"); see $WORK/fit.log"
mv "$WORK/params.txt" "$OUT/params.txt"
