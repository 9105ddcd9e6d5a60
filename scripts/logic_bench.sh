#!/usr/bin/env bash
# the band calibration's self-checking bench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

folder=build/logic
mkdir -p "$folder"

run() {
  local bench=$1 figure=$2
  iverilog -g2012 -Wall -o "$folder/$bench.vvp" "bench/$bench.sv" rtl/bandcal.sv
  vvp -n "$folder/$bench.vvp" | tee "$folder/$bench.log"
  grep -Eq "^$figure = [0-9]+$" "$folder/$bench.log" || { echo "logic: $bench printed no $figure" >&2; exit 1; }
}

run bandcal_tb failures
run bandcal_reset_tb unknown_outputs
