#!/bin/sh
# Run the review decks against the kit models
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
models="${PDK_ROOT:?set PDK_ROOT to the kit root}/sky130A/libs.tech/combined/sky130.lib.spice"
decks=${*:-"wgate_1_runt latbit_1_setup_load"}

for deck in $decks; do
    folder="$root/build/review/$deck"
    mkdir -p "$folder"
    echo "$deck: preparing $folder"

    # Copy each included netlist, extracting a missing layout netlist first
    for name in $(sed -n 's/^\.include[[:space:]]*//p' "$here/$deck.sp"); do
        if [ -f "$root/cells/$name" ]; then
            cp "$root/cells/$name" "$folder/"
            continue
        fi
        cell=${name%.spice}
        if [ ! -f "$root/build/extracted/$name" ]; then
            echo "$deck: extracting $cell"
            (cd "$root" && { [ -f "build/gds/$cell.gds" ] || make cells; } && signoff extract signoff/kuslice.toml "$cell")
        fi
        cp "$root/build/extracted/$name" "$folder/"
    done

    # Point the deck at the models and keep ngspice on one thread
    sed "s|^\.lib MODELS|.lib \"$models\"|" "$here/$deck.sp" > "$folder/$deck.sp"
    printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" > "$folder/.spiceinit"

    # Simulate and print the figures
    echo "$deck: running ngspice"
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
