#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dac_corners.sh  DAC segment and VO node benches at five corners
# ----------------------------------------------------------------------------
set -u

benches=$(cd "$(dirname "$0")" && pwd)
build=$(cd "$benches/../.." && pwd)/build/dac
kit=ihp-sg13g2
decks="dac_segment vo_node"
corners="tt slow_cold slow_hot fast_cold fast_hot"

: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v ngspice > /dev/null || { echo "ngspice is not on PATH"; exit 2; }
models=$PDK_ROOT/$kit/libs.tech/ngspice/models

# ---- corners ---------------------------------------------------------------
# name      mos     res     cap     hbt     dio     vsup  temp  itune_ua
table="
tt          mos_tt  res_typ cap_typ hbt_typ dio_tt  2.50   27    45
slow_cold   mos_ss  res_wcs cap_wcs hbt_wcs dio_ss  2.25  -20    65
slow_hot    mos_ss  res_wcs cap_wcs hbt_wcs dio_ss  2.25   85   110
fast_cold   mos_ff  res_bcs cap_bcs hbt_bcs dio_ff  2.75  -20    24
fast_hot    mos_ff  res_bcs cap_bcs hbt_bcs dio_ff  2.75   85    37
"

write_corner() {
    local folder=$1 name=$2 mos=$3 res=$4 cap=$5 hbt=$6 dio=$7 vsup=$8 temp=$9 itune=${10}
    mkdir -p "$folder"
    cp "$PDK_ROOT/$kit/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    cat > "$folder/corner.spi" << EOF
*==============================================================================
* corner.spi  $name at itune $itune uA
*==============================================================================
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerDIO.lib $dio
.param vsup=$vsup itune_ua=$itune
.temp $temp
EOF
}

# names in a deck's 'set figures = ( ... )' list
figures_of() {
    sed -n '/^set figures = (/,/)/p' "$benches/$1.sp" | tr -d '()+' | sed 's/set figures =//' | tr -s ' \n' '\n' | sed '/^$/d'
}

# ---- runs ------------------------------------------------------------------
# The two decks of a corner run side by side, the corners one after another.
status=0
for corner in $corners; do
    read -r name mos res cap hbt dio vsup temp itune <<< "$(grep "^$corner " <<< "$table")"
    folder=$build/$corner
    write_corner "$folder" "$name" "$mos" "$res" "$cap" "$hbt" "$dio" "$vsup" "$temp" "$itune"
    for deck in $decks; do
        (cd "$folder" && PDK=$kit ngspice -b "$benches/$deck.sp" > "$deck.log" 2>&1; echo $? > "$deck.status") &
    done
    wait
    for deck in $decks; do
        code=$(cat "$folder/$deck.status")
        if [ "$code" != 0 ]; then
            echo "$corner $deck: ngspice exit status $code, see $folder/$deck.log"
            status=1
        fi
    done
done

# ---- table -----------------------------------------------------------------
rm -f "$build/missing.txt"
echo
printf '%-13s %-24s' bench figure
for corner in $corners; do printf ' %12s' "$corner"; done
echo
for deck in $decks; do
    for figure in $(figures_of "$deck"); do
        printf '%-13s %-24s' "$deck" "$figure"
        for corner in $corners; do
            value=$(sed -n "s/^$figure = \([^ ]*\)$/\1/p" "$build/$corner/$deck.log" | tail -n 1)
            if [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; then
                printf ' %12.5g' "$value"
            else
                echo "$corner $deck: $figure ${value:-not printed}" >> "$build/missing.txt"
                printf ' %12s' missing
                status=1
            fi
        done
        echo
    done
done

if [ -f "$build/missing.txt" ]; then
    echo
    echo "missing figures"
    cat "$build/missing.txt"
    rm -f "$build/missing.txt"
fi
exit $status
