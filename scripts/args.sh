#!/usr/bin/env bash
# args.sh - checks the inputs of `make sim` and `make cal` before anything runs or is emptied.
# usage: args.sh sim CORNER TEMP VDD | args.sh cal SEED | args.sh kit
# Prints the signoff corner name (sim) or nothing (cal) on success; one line on stderr and exit 2 on
# bad input. The kit must be under $PDK_ROOT/ihp-sg13g2.
set -u
die() { echo "kalmod: $*" >&2; exit 2; }

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ] \
  || die "PDK_ROOT=$PDK_ROOT holds no ihp-sg13g2 kit (no libs.tech/ngspice/models/cornerMOSlv.lib)"

is_number() { [[ "$1" =~ ^[+-]?([0-9]+([.][0-9]*)?|[.][0-9]+)$ ]]; }
in_range() { awk -v x="$1" -v lo="$2" -v hi="$3" 'BEGIN { exit !(x >= lo && x <= hi) }'; }

case "${1:-}" in
  sim)
    corner=${2:-}; temp=${3:-}; vdd=${4:-}
    # The process of `make sim` picks the signoff corner with that process and its resistor and
    # capacitor corners; TEMP and VDD then replace the corner's own.
    case "$corner" in
      typ)  name=typ ;;
      slow) name=slow_cold ;;
      fast) name=fast_cold ;;
      *) die "CORNER='$corner' is not a corner: use typ, slow or fast" ;;
    esac
    is_number "$temp" || die "TEMP='$temp' is not a number (degrees C, -40 to 105)"
    in_range "$temp" -40 105 || die "TEMP=$temp is outside the specification's -40 to 105 C"
    is_number "$vdd" || die "VDD='$vdd' is not a number (volts, 1.08 to 1.32)"
    in_range "$vdd" 1.08 1.32 || die "VDD=$vdd is outside the specification's 1.08 to 1.32 V"
    echo "$name" ;;
  cal)
    seed=${2:-}
    [[ "$seed" =~ ^[0-9]+$ ]] || die "SEED='$seed' is not a positive integer"
    [ "${#seed}" -le 9 ] || die "SEED=$seed is too large (at most 9 digits)"
    [ "$((10#$seed))" -ge 1 ] || die "SEED='$seed' is not a positive integer" ;;
  kit) ;;
  *) die "usage: args.sh sim CORNER TEMP VDD | args.sh cal SEED | args.sh kit" ;;
esac
