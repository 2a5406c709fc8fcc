#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_tb.sh  RTL testbench and reset test of tune_fll
# ----------------------------------------------------------------------------
set -uo pipefail

rtl=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-$rtl/../build/tb}
mkdir -p "$work"
status=0

# A testbench that fails its checks exits non-zero after printing its
# figures, and its main figure then carries the failure. A run without the
# figure (a crash or the time-out), or one that fails with the figure at
# zero, fails the bench.
for bench in tb_tune_fll:fll_failures tb_tune_fll_reset:fll_reset_unknown; do
  name=${bench%%:*}
  figure=${bench#*:}
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$rtl/tune_fll.sv" "$rtl/$name.sv" \
       > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "run_tb.sh: $name does not compile" >&2
    status=1
    continue
  fi
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
  rc=$?
  grep -E '^(fll_[a-z_]+ = |FAIL|unknown output)' "$work/$name.log"
  if ! grep -qE "^$figure = [0-9]+$" "$work/$name.log"; then
    tail -n 5 "$work/$name.log" >&2
    echo "run_tb.sh: $name ended without its figures (exit $rc)" >&2
    status=1
  elif [ $rc -ne 0 ]; then
    echo "run_tb.sh: $name reports failed checks (exit $rc)" >&2
    if grep -qE "^$figure = 0$" "$work/$name.log"; then
      status=1
    fi
  fi
done

# the wrapper under ngspice's d_cosim
if iverilog -g2012 -Wall -Wno-timescale -o "$work/tune_fll_cosim.vvp" \
     "$rtl/tune_fll_cosim.sv" "$rtl/tune_fll.sv" > "$work/cosim.compile.log" 2>&1 &&
   (cd "$work" && ngspice -b "$rtl/cosim_check.sp" > "$work/cosim.log" 2>&1); then
  grep -E '^fll_cosim_[a-z]+ = ' "$work/cosim.log"
  grep -qE '^fll_cosim_locked = 1$' "$work/cosim.log" || {
    echo "run_tb.sh: tune_fll_cosim did not lock under d_cosim" >&2
    status=1
  }
else
  tail -n 20 "$work/cosim.compile.log" "$work/cosim.log" >&2
  echo "run_tb.sh: the d_cosim run failed" >&2
  status=1
fi

exit $status
