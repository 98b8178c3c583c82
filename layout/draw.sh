#!/bin/bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
kit="$PDK_ROOT/ihp-sg13g2"
out="${LAYOUT_OUT:-$root/build/layout}"
cells=("$@")
(( ${#cells[@]} )) || cells=(amp array boot comp cmfb decode switch)

mkdir -p "$out"
cd "$out"
for cell in "${cells[@]}"; do
    # Magic's load reads an old .mag back, and its paint would merge with the new.
    rm -f "mdac1_$cell.gds" "mdac1_$cell.mag" "magic_$cell.log"
    magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" "$root/layout/$cell.tcl" > "magic_$cell.log" 2>&1
    if grep -q "^Error" "magic_$cell.log" || [ ! -s "mdac1_$cell.gds" ]; then
        grep "^Error" "magic_$cell.log" >&2 || true
        echo "layout/$cell.tcl failed, see $out/magic_$cell.log" >&2
        exit 1
    fi
    if [ -f "$root/layout/${cell}_extblock.py" ]; then
        klayout -b -r "$root/layout/${cell}_extblock.py" -rd gds="mdac1_$cell.gds" >> "magic_$cell.log" 2>&1 \
            || { echo "layout/${cell}_extblock.py failed, see $out/magic_$cell.log" >&2; exit 1; }
    fi
done
