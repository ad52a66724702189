# deliberate test bug: removes the right one of the two licon1 cuts that join the gate poly of
# aon33__inv_1 to its li1 pad, or both with a count of 2; one cut left still joins them, so LVS cannot see it
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/aon33__inv_1.gds"
count = int(sys.argv[2]) if len(sys.argv) > 2 else 1
layout = db.Layout()
layout.read(path)
cell = layout.top_cell()
poly = db.Region(cell.shapes(layout.layer(66, 20)))
diff = db.Region(cell.shapes(layout.layer(65, 20)))
licon = layout.layer(66, 44)
gate_cuts = [shape for shape in cell.shapes(licon).each() if not poly.interacting(db.Region(shape.box)).is_empty() and diff.interacting(db.Region(shape.box)).is_empty()]
if len(gate_cuts) != 2:
    sys.exit(f"{path}: expected two gate cuts, found {len(gate_cuts)}")
for shape in sorted(gate_cuts, key=lambda shape: -shape.box.left)[:count]:
    cell.shapes(licon).erase(shape)
layout.write(path)
