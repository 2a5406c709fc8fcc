#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# icarus_cells.sh  kit standard-cell models made readable by Icarus
# ----------------------------------------------------------------------------
# Icarus rejects the models' specify blocks (ifnone on edge paths), and the
# flip-flops take their inputs from the delayed nets of $setuphold. The copy
# drops every specify block and ties each delayed net to its pin, so it holds
# the function without timing.
set -euo pipefail

models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=$1

[ -r "$models/sg13g2_stdcell.v" ] && [ -r "$models/sg13g2_udp.v" ] || {
  echo "icarus_cells.sh: no cell models under $models" >&2
  exit 1
}

awk '
/^[ \t]*specify/ { skip = 1 }
skip             { if ($0 ~ /endspecify/) skip = 0; next }
/wire delayed_/  {
  print
  line = $0
  gsub(/[,;]/, " ", line)
  n = split(line, word, " ")
  for (i = 1; i <= n; i++)
    if (word[i] ~ /^delayed_/) print "\tassign " word[i] " = " substr(word[i], 9) ";"
  next
}
{ print }
' "$models/sg13g2_stdcell.v" > "$out"
cat "$models/sg13g2_udp.v" >> "$out"
