"""usage: $PYTHON_EXE tests/cases/scripts/qa/minimum_planted.py DIRECTORY

Draws planted__minimum.gds and planted__minimum.lef: li1 and poly spaces one nanometre either side of the kit
minimums of li.3 (170 nm) and poly.2 (210 nm), facing and corner to corner.
"""

import sys
from pathlib import Path

import klayout.db as db

NAME = "planted__minimum"

# li1 pairs at the minimum: facing 170, corners 150 by 80 (170.0)
# li1 pairs below it: facing 169, corners 120 by 120 (169.7), corners 150 by 0 where the edges meet end to end
# li1 pairs past it: facing 171, corners 121 by 121 (171.1)
LI1 = [
    [(0, 0, 200, 1000), (370, 0, 570, 1000)],
    [(1000, 0, 1200, 1000), (1369, 0, 1569, 1000)],
    [(2000, 0, 2200, 1000), (2371, 0, 2571, 1000)],
    [(3000, 0, 3200, 200), (3350, 280, 3550, 480)],
    [(4000, 0, 4200, 200), (4320, 320, 4520, 520)],
    [(5000, 0, 5200, 200), (5321, 321, 5521, 521)],
    [(6000, 0, 6200, 200), (6350, 200, 6550, 400)],
]

# poly pairs facing at 210, 209 and 211
POLY = [
    [(0, 1500, 200, 2500), (410, 1500, 610, 2500)],
    [(1000, 1500, 1200, 2500), (1409, 1500, 1609, 2500)],
    [(2000, 1500, 2200, 2500), (2411, 1500, 2611, 2500)],
]


def main():
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)
    for (layer, purpose), pairs in [((67, 20), LI1), ((66, 20), POLY)]:
        index = layout.layer(layer, purpose)
        for pair in pairs:
            for box in pair:
                cell.shapes(index).insert(db.Box(*box))
    cell.shapes(layout.layer(236, 0)).insert(db.Box(0, 0, 7360, 2720))
    layout.write(str(out / f"{NAME}.gds"))
    (out / f"{NAME}.lef").write_text(
        f"VERSION 5.7 ;\nMACRO {NAME}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 7.36 BY 2.72 ;\n  SITE unithd ;\nEND {NAME}\n\nEND LIBRARY\n"
    )


if __name__ == "__main__":
    main()
