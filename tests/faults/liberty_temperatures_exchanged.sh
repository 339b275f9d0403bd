#!/bin/sh
# Deliberate test bug: the built ss_125C_1v80 and ss_n40C_1v80 Liberty files are exchanged,
# so each slow corner reads the tables of the other temperature and the arcs check must fail.
set -e

# Exchange the two files wherever they are built
for folder in build/lib views; do
    echo "exchanging the ss_125C_1v80 and ss_n40C_1v80 Liberty in $folder"
    mv "$folder/kuslice__ss_125C_1v80.lib" "$folder/kuslice__swap.lib"
    mv "$folder/kuslice__ss_n40C_1v80.lib" "$folder/kuslice__ss_125C_1v80.lib"
    mv "$folder/kuslice__swap.lib" "$folder/kuslice__ss_n40C_1v80.lib"
done
