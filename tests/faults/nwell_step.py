# deliberate test bug: raises the bottom edge of the nwell of aon33__buf_2 by one 5 nm grid step, so that
# it no longer lines up with the nwell of a neighbour
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/aon33__buf_2.gds"
layout = db.Layout()
layout.read(path)
nwell = layout.layer(64, 20)
moved = 0
for cell in layout.each_cell():
    for shape in cell.shapes(nwell).each():
        box = shape.box
        shape.box = db.Box(box.left, box.bottom + 5, box.right, box.top)
        moved += 1
if moved != 1:
    sys.exit(f"{path}: expected one nwell rectangle, found {moved}")
layout.write(path)
