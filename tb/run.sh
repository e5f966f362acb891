#!/usr/bin/env bash
# Runs one logic bench in Icarus: bash tb/run.sh sequencer_tb|sequencer_reset
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
bench=${1:-}

case $bench in
  sequencer_tb)
    sources=(rtl/otp_sequencer.sv model/otp_column_model.sv tb/sequencer_tb.sv)
    figures=(failures checks)
    ;;
  sequencer_reset)
    sources=(rtl/otp_sequencer.sv tb/sequencer_reset.sv)
    figures=(unknown_outputs checked_outputs)
    ;;
  *)
    echo "usage: bash tb/run.sh sequencer_tb|sequencer_reset" >&2
    exit 2
    ;;
esac

folder=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$folder"
parameters=$root/model/typical.params
if [[ ! -r $parameters ]]; then
  echo "run.sh: cannot read $parameters" >&2
  exit 1
fi

# Build
iverilog -g2012 -s "$bench" -DCOLUMN_PARAMETERS="\"$parameters\"" -o "$folder/$bench.vvp" "${sources[@]/#/$root/}"

# Run
# The log is printed before the exit status is judged, so a crash still shows what the bench wrote.
status=0
(cd "$folder" && vvp -n "$bench.vvp") >"$folder/$bench.log" 2>&1 || status=$?
cat "$folder/$bench.log"
if ((status != 0)); then
  echo "run.sh: $bench simulation exited with status $status" >&2
  exit 1
fi

# Figures
for figure in "${figures[@]}"; do
  count=$(grep -cE "^$figure = [0-9]+$" "$folder/$bench.log" || true)
  if ((count != 1)); then
    echo "run.sh: $bench printed $count lines of $figure, expected one" >&2
    exit 1
  fi
done
