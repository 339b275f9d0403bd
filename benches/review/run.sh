#!/bin/sh
# Run the review decks against the kit models
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
models="${PDK_ROOT:?set PDK_ROOT to the kit root}/sky130A/libs.tech/combined/sky130.lib.spice"
decks=${*:-"wgate_1_runt latbit_1_setup_load"}
# Corners as name:process:temperature, tt at 25 C unless CORNERS names others
corners=${CORNERS:-"tt_025C_1v80:tt:25"}

for deck in $decks; do
for corner in $corners; do
    name=${corner%%:*}
    process=$(echo "$corner" | cut -d: -f2)
    temp=$(echo "$corner" | cut -d: -f3)
    folder="$root/build/review/$deck/$name"
    mkdir -p "$folder"
    echo "$deck: preparing $folder"

    # Copy each included netlist, extracting a missing layout netlist first
    for include in $(sed -n 's/^\.include[[:space:]]*//p' "$here/$deck.sp"); do
        if [ -f "$root/cells/$include" ]; then
            cp "$root/cells/$include" "$folder/"
            continue
        fi
        cell=${include%.spice}
        if [ ! -f "$root/build/extracted/$include" ]; then
            echo "$deck: extracting $cell"
            (cd "$root" && { [ -f "build/gds/$cell.gds" ] || make cells; } && signoff extract signoff/kuslice.toml "$cell")
        fi
        cp "$root/build/extracted/$include" "$folder/"
    done

    # Point the deck at the models and keep ngspice on one thread
    sed -e "s|^\.lib MODELS tt|.lib \"$models\" $process|" -e "s|^\.temp .*|.temp $temp|" \
        "$here/$deck.sp" > "$folder/$deck.sp"
    printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" > "$folder/.spiceinit"

    # Simulate and print the figures
    echo "$deck: running ngspice at $name"
    if ! (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1); then
        echo "$deck: ngspice failed, see $folder/$deck.log" >&2
        exit 1
    fi
    if grep -qi "^error" "$folder/$deck.log"; then
        grep -i "^error" "$folder/$deck.log" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = ' "$folder/$deck.log"
done
done
