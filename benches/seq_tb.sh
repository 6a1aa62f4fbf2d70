#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

iverilog -g2012 -o "$work/seq_tb.vvp" rtl/tafbridge_seq.sv rtl/tafbridge_model.sv benches/seq_tb.sv
vvp -n "$work/seq_tb.vvp" | tee "$work/seq_tb.log"

# A run cut short prints no figures, so their absence fails the bench.
for figure in failures unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" "$work/seq_tb.log"; then
    echo "seq_tb.sh: no '$figure' line in the simulation's output" >&2
    exit 1
  fi
done
