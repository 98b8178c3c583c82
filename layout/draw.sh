#!/bin/bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
kit="$PDK_ROOT/ihp-sg13g2"
out="${LAYOUT_OUT:-$root/build/layout}"
cells=("$@")
(( ${#cells[@]} )) || cells=(amp array boot comp cmfb decode switch mdac1)

mkdir -p "$out"
cd "$out"
for cell in "${cells[@]}"; do
    # mdac1 is the level that places the leaves, and the leaves are mdac1_NAME.
    name="mdac1_$cell"
    [ "$cell" = mdac1 ] && name=mdac1
    # Magic's load reads an old .mag back, and its paint would merge with the new.
    rm -f "$name.gds" "$name.mag" "magic_$cell.log"
    magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" "$root/layout/$cell.tcl" > "magic_$cell.log" 2>&1
    if grep -q "^Error" "magic_$cell.log" || [ ! -s "$name.gds" ]; then
        grep "^Error" "magic_$cell.log" >&2 || true
        echo "layout/$cell.tcl failed, see $out/magic_$cell.log" >&2
        exit 1
    fi
    # The whole MDAC holds the OTA's resistors too.
    extblock="$root/layout/${cell}_extblock.py"
    [ "$cell" = mdac1 ] && extblock="$root/layout/comp_extblock.py"
    if [ -f "$extblock" ]; then
        klayout -b -r "$extblock" -rd gds="$name.gds" >> "magic_$cell.log" 2>&1 \
            || { echo "$(basename "$extblock") failed on $name.gds, see $out/magic_$cell.log" >&2; exit 1; }
    fi
done
