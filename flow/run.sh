#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
[ $# -eq 1 ] || { echo "usage: flow/run.sh OUTDIR" >&2; exit 2; }
mkdir -p "$1"
out="$(cd "$1" && pwd)"
cores="${NUM_CORES:-2}"

# TOOLS
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "FLOW_HOME holds no OpenROAD flow" >&2; exit 1; }
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# STOCK FLOW
# Every output of the flow lands under WORK_HOME, and make runs from there too, because
# the final report writes a scratch file into its working folder. The folders of an earlier
# run are removed first, since make would take their results as up to date.
start=$(date +%s)
cd "$out"
rm -rf logs objects reports results flow.log sta_slow.log sta_fast.log
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES="$cores" finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi

# TIMING
results="$out/results/ihp-sg13g2/sequencer/base"
libs="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A liberty=(
  [slow]="$libs/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$libs/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
for corner in slow fast; do
  if ! STA_LIBERTY="${liberty[$corner]}" STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" \
      STA_SDC="$root/flow/sequencer.sdc" openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
      > "$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log" >&2
    echo "OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

# FIGURES
cd "$root"
python3 -m measure.flow "$out" --seconds $(( $(date +%s) - start ))
