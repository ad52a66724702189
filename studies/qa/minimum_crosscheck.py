"""usage: $PYTHON_EXE studies/qa/minimum_crosscheck.py AUDIT_JSON [--gds GDS] [--lef LEF]

Measures again, with KLayout, the li1 and poly spacings of each hd cell at and below the kit minimum, and compares
the pairs of edges with the minimum_edges rows of a perimetercheck audit of hd, cell by cell.
"""

import argparse
import collections
import json
import os
import re
import sys

import klayout.db as db

RULES = {"li.3": ("li1", (67, 20), 170), "poly.2": ("poly", (66, 20), 210)}
CLASSES = ("at", "below")
ROW = re.compile(r"(\S+) (at|below) the kit minimum \(([0-9.]+) um, relaxed [0-9.]+ um\) on (\S+): (\d+) pairs, ")


def fail(message):
    raise SystemExit(f"minimum_crosscheck: {message}")


def rows(path):
    try:
        with open(path) as file:
            findings = json.load(file)["findings"]
        selected = [finding for finding in findings if finding["check"] == "minimum_edges" and finding.get("rule") in RULES]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        fail(f"{path}: no findings ({error!r})")
    found = {}
    for finding in selected:
        message = str(finding.get("message"))
        if message.startswith("merged "):
            continue
        rule = finding["rule"]
        match = ROW.match(message)
        count = finding.get("count")
        readable = match and match.group(1) == rule and isinstance(finding.get("cell"), str)
        if not readable or isinstance(count, bool) or not isinstance(count, int) or int(match.group(5)) != count:
            fail(f"{path}: unreadable row of {finding.get('cell')}: {message}")
        layer, _, spacing = RULES[rule]
        if match.group(4) != layer or round(float(match.group(3)) * 1000) != spacing:
            fail(f"{path}: {rule} row of {finding['cell']} is not the {layer} spacing of {spacing} nm: {message}")
        key = (finding["cell"], rule, match.group(2))
        if key in found:
            fail(f"{path}: two {rule} rows {match.group(2)} the kit minimum for {finding['cell']}")
        found[key] = count
    if not found:
        fail(f"{path}: no minimum_edges rows of {' or '.join(RULES)}")
    return found


def measurement(pair):
    """A pair of edges whose projections overlap, or else the two nearest corners, as perimetercheck counts them."""
    first, second = pair.first, pair.second
    along = (lambda point: point.y) if first.dx() == 0 else (lambda point: point.x)
    low = max(min(along(first.p1), along(first.p2)), min(along(second.p1), along(second.p2)))
    high = min(max(along(first.p1), along(first.p2)), max(along(second.p1), along(second.p2)))
    if high > low:
        return tuple(sorted([(first.p1.x, first.p1.y, first.p2.x, first.p2.y), (second.p1.x, second.p1.y, second.p2.x, second.p2.y)]))
    corners = [(one, other) for one in (first.p1, first.p2) for other in (second.p1, second.p2)]
    one, other = min(corners, key=lambda corner: corner[0].sq_distance(corner[1]))
    return tuple(sorted([(one.x, one.y), (other.x, other.y)]))


def measured(gds, lef):
    """Pairs of edges of each cell at and below the kit minimum, by rule."""
    try:
        with open(lef) as file:
            names = [line.split()[1] for line in file if line.startswith("MACRO ")]
    except OSError as error:
        fail(f"{lef}: {error}")
    if not names:
        fail(f"{lef}: no MACRO")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"{gds}: {error}")
    found = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{gds}: no structure for LEF macro {name}")
        for rule, (_, (layer, purpose), spacing) in RULES.items():
            region = db.Region(cell.begin_shapes_rec(layout.layer(layer, purpose)))
            region.merge()

            # ask for whole edges and count them by key, because KLayout gives a corner-to-corner space twice, for the
            # horizontal and for the vertical pair of edges, and in pieces it joins and splits the pairs near corners
            below = {measurement(pair) for pair in region.space_check(spacing, True, db.Metrics.Euclidian).each()}
            upto = {measurement(pair) for pair in region.space_check(spacing + 1, True, db.Metrics.Euclidian).each()}

            # perimetercheck floors a corner distance, so its class at the minimum reaches one nanometre above it
            found[(name, rule, "below")] = len(below)
            found[(name, rule, "at")] = len(upto - below)
    return names, found


def main():
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser()
    parser.add_argument("audit")
    parser.add_argument("--gds", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    parser.add_argument("--lef", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    arguments = parser.parse_args()
    audit = rows(arguments.audit)
    names, pairs = measured(arguments.gds, arguments.lef)

    differ = sorted(key for key in set(pairs) | set(audit) if pairs.get(key, 0) != audit.get(key, 0))
    totals = collections.Counter()
    for (_, rule, level), count in pairs.items():
        totals[(rule, level)] += count
    for rule in RULES:
        for level in CLASSES:
            cells = sum(1 for key, count in pairs.items() if key[1:] == (rule, level) and count)
            rows_read = sum(1 for key in audit if key[1:] == (rule, level))
            audited = sum(count for key, count in audit.items() if key[1:] == (rule, level))
            print(f"{rule} {level}: {totals[(rule, level)]} pairs in {cells} cells measured by KLayout, {audited} in {rows_read} audit rows")
    for name, rule, level in differ[:10]:
        print(f"differ: {name} {rule} {level}: KLayout {pairs.get((name, rule, level), 0)}, audit {audit.get((name, rule, level), 0)} pairs")
    summary = ", ".join(f"{rule} {level} {totals[(rule, level)]} pairs" for rule in RULES for level in CLASSES)
    print(f"{len(names)} cells, {summary}, {len({key[0] for key in differ})} cells differ")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
