#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/layout/magic
gds=$root/build/layout/cap_bank.gds

# Magic reads a generated cell back from a stale .mag of the same name, so start empty
rm -rf "$work"
mkdir -p "$work"
cd "$work"
cat > draw.tcl <<TCL
source $root/layout/cap_bank.tcl
draw_cap_bank
gds write $gds
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" draw.tcl > magic.log 2>&1
if grep -q "Couldn.t find label\|Error parsing" magic.log; then
    echo "magic failed, see $work/magic.log"
    exit 1
fi

# RHIGH MARKERS
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Both cover the same area as the
# device's pSD (14/0), as in the kit's own PCell.
"$PYTHON_EXE" - "$gds" <<'PY'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd))
        for layer, datatype in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(layer, datatype)).insert(region)
layout.write(sys.argv[1])
PY
echo "wrote $gds"
