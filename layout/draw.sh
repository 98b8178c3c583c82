#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."
kit="$PDK_ROOT/ihp-sg13g2"
mkdir -p build/layout
cd build/layout
rm -f ./*.mag ./*.gds ./*.log
for cell in amp array; do
    magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" "../../layout/$cell.tcl" > "magic_$cell.log" 2>&1
    if grep -q "^Error" "magic_$cell.log" || [ ! -s "mdac1_$cell.gds" ]; then
        grep "^Error" "magic_$cell.log" >&2 || true
        echo "layout/$cell.tcl failed, see build/layout/magic_$cell.log" >&2
        exit 1
    fi
done
