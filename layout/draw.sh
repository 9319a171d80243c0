#!/bin/sh
# Draws the cell array into build/layout; run from the project's root.
set -e
mkdir -p build/layout
rm -f build/layout/cell_array.gds build/layout/*.mag
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" layout/cell_array.tcl \
    </dev/null >build/layout/cell_array.log 2>&1
if ! test -s build/layout/cell_array.gds; then
    tail -20 build/layout/cell_array.log
    echo "no GDS for cell_array" >&2
    exit 1
fi
grep '^cell_array:' build/layout/cell_array.log
