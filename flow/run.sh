#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# the run folder is signoff's own when the bench runs, else build/flow
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
netlist=${SIGNOFF_NETLIST:-build/spice/gopowersense_sequencer.spice}
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in make openroad yosys sta klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$netlist" ] || { echo "flow: $netlist is missing" >&2; exit 1; }

# ORFS writes below WORK_HOME only, never into FLOW_HOME
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES=1)
rm -rf "$out/orfs" "$out"/sta_*.log "$out/flow.log"
mkdir -p "$out"
start=$(date +%s)

# yosys's abc hangs under a long TMPDIR
if ! TMPDIR=/tmp "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s, log in $out/flow.log" >&2

# one corner a session, with the Liberty that the flow repaired against
results=$out/orfs/results/sky130hd/gopowersense_sequencer/base
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "flow: no $corner Liberty from the flow's configuration ('$liberty')" >&2; exit 1; }
  if ! FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$PWD/flow/constraint.sdc \
      sta -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log" >&2
    echo "flow: OpenSTA failed at the $corner corner, see $out/sta_$corner.log" >&2
    exit 1
  fi
done

python3 scripts/flow_figures.py "$out" --netlist "$netlist"
