#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  synthesis, place and route of tune_fll
# ----------------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$flow_dir/../.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build}/flow
variant=fll

# stock flow, every result under build/
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  FLL_FLOW_DIR="$flow_dir" \
  WORK_HOME="$work" \
  FLOW_VARIANT=$variant \
  NUM_CORES=1 \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
  }

# sign-off timing at each corner
results=$work/results/ihp-sg13g2/tune_fll/$variant
platform=$flow_home/platforms/ihp-sg13g2
FLL_ODB=$results/6_final.odb \
FLL_SDC=$flow_dir/constraint.sdc \
FLL_PLATFORM=$platform \
  openroad -no_init -no_splash -threads 1 -exit "$flow_dir/report.tcl" \
  > "$work/report.log" 2>&1 || {
    tail -n 20 "$work/report.log" >&2
    echo "run.sh: the timing report failed" >&2
    exit 1
  }

# reset test on the routed netlist
bash "$flow_dir/../icarus_cells.sh" "$work/cells_icarus.v"
iverilog -g2012 -o "$work/gate_reset.vvp" "$work/cells_icarus.v" "$results/6_final.v" \
  "$flow_dir/../tb_tune_fll_reset.sv" > "$work/gate_reset.compile.log" 2>&1 || {
    cat "$work/gate_reset.compile.log" >&2
    echo "run.sh: the netlist does not compile in Icarus" >&2
    exit 1
  }
# Unknown outputs are carried by the figure. A run without it, or one that
# fails with no unknown output, fails the script.
gate_rc=0
vvp -n "$work/gate_reset.vvp" > "$work/gate_reset.log" 2>&1 || gate_rc=$?
grep -qE '^fll_reset_unknown = [0-9]+$' "$work/gate_reset.log" || {
  tail -n 20 "$work/gate_reset.log" >&2
  echo "run.sh: the netlist's reset test printed no figure" >&2
  exit 1
}
if [ $gate_rc -ne 0 ] && grep -qE '^fll_reset_unknown = 0$' "$work/gate_reset.log"; then
  tail -n 5 "$work/gate_reset.log" >&2
  echo "run.sh: the netlist's reset test failed" >&2
  exit 1
fi

# figures
python3 "$flow_dir/figures.py" \
  --logs "$work/logs/ihp-sg13g2/tune_fll/$variant" \
  --timing "$work/report.log"
sed -n 's/^fll_reset_\([a-z_]*\) = /fll_gate_reset_\1 = /p' "$work/gate_reset.log"
