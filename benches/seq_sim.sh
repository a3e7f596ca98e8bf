#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "seq_sim: $*" >&2
  exit 1
}

# PATHS
root=$(pwd)
cases=$root/tests/cases/seq_sim
run=$(realpath -m "${SIGNOFF_DIR:-build/seq_sim}")
sources=("$root/rtl/insera_seq.sv" "$root/rtl/insera_ldo_model.sv")

for tool in iverilog vvp; do
  command -v $tool >/dev/null || fail "$tool is not on PATH"
done
for file in "${sources[@]}" "$cases/insera_seq_sim_tb.sv" "$cases/insera_seq_reset_tb.sv"; do
  [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$run"

# TESTS
# Each test prints its own failures and unknown_outputs lines. They are summed here, and the
# other lines (FAIL lines and notes) are passed on.
start=$SECONDS
failures=0
unknown_outputs=0
for test in insera_seq_sim_tb insera_seq_reset_tb; do
  if ! iverilog -g2012 -Wall -s $test -o "$run/$test.vvp" "${sources[@]}" "$cases/$test.sv" \
      >"$run/$test.compile.log" 2>&1; then
    cat "$run/$test.compile.log" >&2
    fail "$test does not compile"
  fi
  if [ -s "$run/$test.compile.log" ]; then
    cat "$run/$test.compile.log" >&2
  fi

  if ! (cd "$run" && vvp -n "$test.vvp") >"$run/$test.log" 2>&1; then
    tail -n 20 "$run/$test.log" >&2
    fail "$test did not finish, see $run/$test.log"
  fi
  grep -v -E '^(failures|unknown_outputs) = ' "$run/$test.log" || true

  for count in failures unknown_outputs; do
    value=$(grep -E "^$count = " "$run/$test.log" || true)
    [[ "$value" =~ ^$count\ =\ ([0-9]+)$ ]] || fail "$test printed no single '$count = N' line"
    case $count in
      failures) failures=$((failures + BASH_REMATCH[1])) ;;
      unknown_outputs) unknown_outputs=$((unknown_outputs + BASH_REMATCH[1])) ;;
    esac
  done
done

echo "Both tests took $((SECONDS - start)) s."
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
