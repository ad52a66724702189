"""usage: $PYTHON_EXE studies/qa/clearance_crosscheck.py AUDIT_JSON [--gds GDS] [--lef LEF]

Measures again, with KLayout, the least clearance of hd poly that reaches no edge to VGND and to VPWR, and compares
it with the summarised poly rows of a perimetercheck audit of hd, cell by cell.
"""

import argparse
import json
import os
import re
import sys

import klayout.db as db

SPACING = 255  # poly.2 relaxed, nm


def sizes(path):
    found = {}
    name = None
    with open(path) as file:
        for line in file:
            words = line.split()
            if words[:1] == ["MACRO"]:
                name = words[1]
            elif words[:1] == ["SIZE"] and name:
                found[name] = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
    return found


def measured(gds, lef):
    """Least clearance of each row-high cell to its bottom and top edges, from merged poly."""
    layout = db.Layout()
    layout.read(gds)
    poly = layout.find_layer(66, 20)
    found = {}
    for name, (width, height) in sizes(lef).items():
        cell = layout.cell(name)
        if cell is None or height != 2720 or width % 460:
            continue
        shapes = [shape.bbox() for shape in db.Region(cell.begin_shapes_rec(poly)).merged().each()]
        found[name] = {
            "bottom": min((box.bottom for box in shapes if box.bottom > 0), default=None),
            "top": min((height - box.top for box in shapes if box.top < height), default=None),
        }
    return found


def rows(path):
    try:
        with open(path) as file:
            findings = json.load(file)["findings"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"clearance_crosscheck: {path}: no findings ({error!r})")
    found = {}
    for finding in findings:
        if finding["check"] != "abutment" or finding["layer"] != "poly" or not finding["message"].startswith("summed"):
            continue
        match = re.search(r"at its (\w+) edge clears it by ([0-9.]+) um", finding["message"])
        if not match:
            raise SystemExit(f"clearance_crosscheck: unreadable row: {finding['message']}")
        if match.group(1) in ("bottom", "top"):
            found[(finding["cell"], match.group(1))] = round(float(match.group(2)) * 1000)
    return found


def main():
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser()
    parser.add_argument("audit")
    parser.add_argument("--gds", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    parser.add_argument("--lef", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    arguments = parser.parse_args()
    clearances = measured(arguments.gds, arguments.lef)
    audit = rows(arguments.audit)
    if not clearances or not audit:
        raise SystemExit("clearance_crosscheck: no cells measured or no poly rows in the audit")

    # a cell edge has a row when its clearance and the least of all edges of its kind sum below the spacing
    expected = {}
    for edge in ("bottom", "top"):
        values = [cell[edge] for cell in clearances.values() if cell[edge] is not None]
        least = min(values)
        for name, cell in clearances.items():
            if cell[edge] is not None and cell[edge] + least < SPACING:
                expected[(name, edge)] = cell[edge]
    differ = sorted(key for key in set(expected) | set(audit) if expected.get(key) != audit.get(key))
    for edge in ("bottom", "top"):
        count = sum(1 for key in expected if key[1] == edge)
        print(f"{edge}: {count} rows measured by KLayout, {sum(1 for key in audit if key[1] == edge)} in the audit")
    for name, edge in differ[:20]:
        print(f"differ: {name} {edge}: KLayout {expected.get((name, edge))}, audit {audit.get((name, edge))} nm")
    print(f"{len(clearances)} cells, {len(differ)} cell edges differ")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
