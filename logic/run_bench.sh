#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=${1:-$root/logic/dolquietref_seq.sv}
out=${SIGNOFF_DIR:-$root/build/logic/bench}
limit=60

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || { echo "# $tool: not found" >&2; exit 1; }
done
[[ -f $rtl ]] || { echo "# $rtl: not found" >&2; exit 1; }
mkdir -p "$out"

compile() {
  local top=$1
  rm -f "$out/$top.vvp" "$out/$top.log"
  if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$rtl" "$root/logic/tb/$top.sv" >&2; then
    echo "# $top: compilation failed" >&2
    exit 1
  fi
}

# the bench's own comment lines go to stderr, the first few only
simulate() {
  local top=$1 status=0
  timeout "$limit" vvp -N "$out/$top.vvp" >"$out/$top.log" 2>&1 || status=$?
  awk '/^#/ && shown++ < 40' "$out/$top.log" >&2
  if ((status == 124)); then
    echo "# $top: timed out after $limit s" >&2
    exit 1
  elif ((status != 0)); then
    echo "# $top: simulation failed with status $status, see $out/$top.log" >&2
    exit 1
  fi
}

# a figure printed once as a whole number, or the run fails
figure() {
  local name=$1 log=$2 value
  value=$(awk -v name="$name" 'index($0, name " = ") == 1 { print substr($0, length(name) + 4) }' "$log")
  if [[ ! $value =~ ^[0-9]+$ ]]; then
    echo "# $name: missing, repeated or not an integer in $log" >&2
    exit 1
  fi
  echo "$name = $value"
}

compile dolquietref_seq_tb
compile dolquietref_seq_reset_tb

simulate dolquietref_seq_tb
simulate dolquietref_seq_reset_tb

results=$(
  figure failures "$out/dolquietref_seq_tb.log"
  figure checks "$out/dolquietref_seq_tb.log"
  figure reset_unknowns "$out/dolquietref_seq_reset_tb.log"
  figure pgood_early_unknowns "$out/dolquietref_seq_reset_tb.log"
)
echo "$results"
