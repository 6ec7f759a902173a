#!/usr/bin/env bash
# run_cases.sh - runs the project's own input cases in tests/cases/*.case and prints
# 'N passed, N failed'. A case file holds lines 'key: value':
#   about:  what the case shows
#   run:    the command, run from the project's root with bash
#   env:    extra environment (NAME=VALUE ...), optional
#   exit:   0 or nonzero
#   stderr: an extended regular expression that the error line must match (optional)
#   lines:  how many lines stderr may hold at most (optional; a one-line error is 1)
#   stdout: an extended regular expression that stdout must match (optional)
#   keep:   a file that is made before the run and must still be there after it (optional)
# A case named in tests/cases/known_misses fails without failing the run; it is printed as a miss.
set -u
cd "$(dirname "$0")/.." || exit 2
pass=0; fail=0; miss=0; bad=0
known=$(grep -vE '^\s*(#|$)' tests/cases/known_misses 2>/dev/null | awk '{print $1}')
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
shopt -s nullglob
cases=(tests/cases/*.case)
[ ${#cases[@]} -gt 0 ] || { echo "run_cases: no case in tests/cases" >&2; exit 2; }
for f in "${cases[@]}"; do
  name=$(basename "$f" .case)
  get() { sed -n "s/^$1:[[:space:]]*//p" "$f" | head -n 1; }
  run=$(get run); want=$(get exit); re_err=$(get stderr); re_out=$(get stdout)
  maxl=$(get lines); keep=$(get keep); envs=$(get env)
  if [ -z "$run" ] || [ -z "$want" ]; then
    echo "FAIL $name: the case has no run or exit line"; fail=$((fail+1)); continue
  fi
  made=""
  if [ -n "$keep" ]; then
    [ -d "$(dirname "$keep")" ] || made=$(dirname "$keep")
    mkdir -p "$(dirname "$keep")"; echo "kept by case $name" > "$keep"
  fi
  env $envs bash -c "$run" >"$tmp/out" 2>"$tmp/err"; rc=$?
  why=""
  if [ "$want" = "0" ]; then [ $rc -eq 0 ] || why="exit $rc, wanted 0"
  else [ $rc -ne 0 ] || why="exit 0, wanted non-zero"; fi
  [ -z "$why" ] && [ -n "$re_err" ] && ! grep -Eq -- "$re_err" "$tmp/err" && why="stderr does not match /$re_err/: $(head -c 200 "$tmp/err")"
  [ -z "$why" ] && [ -n "$re_out" ] && ! grep -Eq -- "$re_out" "$tmp/out" && why="stdout does not match /$re_out/"
  [ -z "$why" ] && [ -n "$maxl" ] && [ "$(wc -l < "$tmp/err")" -gt "$maxl" ] && why="stderr has $(wc -l < "$tmp/err") lines, at most $maxl wanted"
  [ -z "$why" ] && [ -n "$keep" ] && [ ! -f "$keep" ] && why="$keep was removed"
  [ -n "$keep" ] && rm -f "$keep"
  [ -n "$made" ] && rmdir -p --ignore-fail-on-non-empty "$made" 2>/dev/null
  if [ -z "$why" ]; then
    echo "PASS $name"; pass=$((pass+1))
  elif grep -qx "$name" <<<"$known"; then
    echo "MISS $name (known miss, listed in tests/cases/known_misses): $why"; fail=$((fail+1)); miss=$((miss+1))
  else
    echo "FAIL $name: $why"; fail=$((fail+1)); bad=$((bad+1))
  fi
done
echo "cases: $pass passed, $fail failed"
[ $bad -eq 0 ]
