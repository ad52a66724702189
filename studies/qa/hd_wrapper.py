import argparse
import math

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("input")
parser.add_argument("output")
parser.add_argument("--top", default="wrapper")
parser.add_argument("--gap", type=float, default=5.0, help="space between cells in um")
arguments = parser.parse_args()

layout = db.Layout()
layout.read(arguments.input)
cells = sorted(layout.top_cells(), key=lambda cell: cell.name)
if not cells:
    raise SystemExit(f"hd_wrapper: {arguments.input} holds no cell")
if layout.has_cell(arguments.top):
    raise SystemExit(f"hd_wrapper: {arguments.input} already holds a cell {arguments.top}")

# grid pitch from the largest cell
gap = round(arguments.gap / layout.dbu)
boxes = [cell.bbox() for cell in cells]
pitch_x = max(box.width() for box in boxes) + gap
pitch_y = max(box.height() for box in boxes) + gap
columns = math.ceil(math.sqrt(len(cells)))

# one instance of each cell
top = layout.create_cell(arguments.top)
for index, (cell, box) in enumerate(zip(cells, boxes)):
    row, column = divmod(index, columns)
    x = column * pitch_x - (box.left if not box.empty() else 0)
    y = row * pitch_y - (box.bottom if not box.empty() else 0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

layout.write(arguments.output)
print(f"hd_wrapper: {len(cells)} cells under {arguments.top} in {arguments.output}")
