import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CHECKS = "grid,contacts,minimum_edges"
FINDING_KEYS = "library cell check layer location measured limit message rule minimum count".split()
LIBRARIES = [("aon33", "tech/libraries/aon33.toml"), ("hd", "tech/libraries/hd.toml"),
             ("hdll", "tech/libraries/hdll.toml")]
PLANTED = "tests/cases/agreement/planted.toml"
RULES = "tech/rules.toml"
GRID = 5
SAMPLE_STEP = 10
GAP = 5000
TOP = "agreement"
MISS = "miss:agreement:"

# categories of sky130A_mr.drc that judge each rule
OFFGRID_LAYERS = (
    "dnwell nwell pwbm pwde hvtp hvtr lvtn ncm diff tap tunm poly rpm npc nsdm psdm licon li ct vpp m1 via m2 "
    "via2 m3 via3 nsm m4 via4 m5 pad mf hvi hvntm vhvi uhvi pwell_rs areaid_re"
).split()
DECK_RULES = {
    "nwell.1": ["nwell.1"],
    "hvi.1": ["hvi.1"],
    "hvi.2a": ["hvi.2a"],
    "poly.1a": ["poly.1a"],
    "poly.2": ["poly.2"],
    # the deck checks that a licon is a rectangle at least 0.17 um wide, and sets no upper bound
    "licon.1": ["licon.1", "licon.3"],
    "licon.2": ["licon.2"],
    "li.1": ["li.1"],
    "li.3": ["li.3"],
    "ct.1": ["ct.1", "ct.1_a", "ct.1_b"],
    "ct.2": ["ct.2"],
    "m1.1": ["m1.1"],
    "m1.2": ["m1.2"],
    "via.1a": ["via.1a", "via.1a_a", "via.1a_b"],
    "via.2": ["via.2"],
    "m2.1": ["m2.1"],
    "m2.2": ["m2.2"],
    "offgrid": [f"{layer}_OFFGRID" for layer in OFFGRID_LAYERS],
}

# Magic names the rule in parentheses at the end of its message
MAGIC_RULES = {
    "difftap.14": "diff/tap.14",
    "difftap.15a": "diff/tap.15a",
    "nwell.8": "nwell.8",
}
CUT_RULES = {"licon.1", "ct.1", "via.1a"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "boundary": (235, 4),
}
# perimetercheck measures bands across abutment, so a planted shape keeps 1.5 um from every cell edge and
# two planted cells side by side or in mirrored rows leave more than nwell.8 relaxed (2.4 um) between them
PLANTED_SIZE = (21 * 480, 6000)
ORIGIN = 2000
CLEARANCE = 1500


class AgreementError(Exception):
    pass


# planted cases

# rule, drawing and layer; the kit minimum of each rule comes from the rules table
CASES = [
    ("li.1", "width", "li1"),
    ("li.3", "spacing", "li1"),
    ("m1.1", "width", "met1"),
    ("m1.2", "spacing", "met1"),
    ("m2.1", "width", "met2"),
    ("m2.2", "spacing", "met2"),
    ("poly.1a", "width", "poly"),
    ("poly.2", "spacing", "poly"),
    ("licon.1", "cut", "licon1"),
    ("licon.2", "cut spacing", "licon1"),
    ("ct.1", "cut", "mcon"),
    ("ct.2", "cut spacing", "mcon"),
    ("via.1a", "cut", "via"),
    ("via.2", "cut spacing", "via"),
    ("nwell.1", "width", "nwell"),
    ("hvi.1", "width", "hvi"),
    ("hvi.2a", "spacing", "hvi"),
    ("difftap.14", "thick width", "diff"),
    ("difftap.15a", "thick spacing", "diff"),
    ("nwell.8", "thick nwell spacing", "nwell"),
    ("offgrid", "off grid", "li1"),
]
CUT_SIZES = {"licon1": "licon.1", "mcon": "ct.1", "via": "via.1a"}
CUT_COVERS = {"licon1": [], "mcon": ["li1", "met1"], "via": ["met1", "met2"]}


def covered(shapes, covers, margin):
    left = min(box[0] for box in shapes) - margin
    bottom = min(box[1] for box in shapes) - margin
    right = max(box[2] for box in shapes) + margin
    top = max(box[3] for box in shapes) + margin
    return [(layer, (left, bottom, right, top)) for layer in covers]


def thick(diffusions):
    return [("diff", box) for box in diffusions] + covered(diffusions, ["nsdm"], 200) + covered(diffusions, ["hvi"], 500)


def drawing(kind, layer, value, minimums):
    if kind == "width":
        return [(layer, (0, 0, value, 1000))]
    if kind == "spacing":
        return [(layer, (0, 0, 1000, 1000)), (layer, (1000 + value, 0, 2000 + value, 1000))]
    if kind in ("cut", "cut spacing"):
        size = value if kind == "cut" else minimums[CUT_SIZES[layer]]
        cuts = [(0, 0, size, size)]
        if kind == "cut spacing":
            cuts.append((size + value, 0, 2 * size + value, size))
        return [(layer, box) for box in cuts] + covered(cuts, CUT_COVERS[layer], 120)
    if kind == "thick width":
        return thick([(0, 0, value, 1000)])
    if kind == "thick spacing":
        return thick([(0, 0, 1000, 1000), (1000 + value, 0, 2000 + value, 1000)])
    if kind == "thick nwell spacing":
        # each nwell holds a p-type thick-oxide diffusion, so Magic takes both as HV nwell
        shapes = []
        for left in (0, 2000 + value):
            shapes.append(("nwell", (left, 0, left + 2000, 2000)))
            shapes.append(("diff", (left + 750, 750, left + 1250, 1250)))
            shapes.append(("psdm", (left + 550, 550, left + 1450, 1450)))
        return shapes + [("hvi", (-500, -500, 4500 + value, 2500))]
    if kind == "off grid":
        return [(layer, (0, 0, 1000 + value, 1000))]
    raise AgreementError(f"no drawing for {kind}")


def kit_minimums(path):
    try:
        with open(path, "rb") as file:
            rules = tomllib.load(file)["rule"]
    except (OSError, ValueError, KeyError) as error:
        raise AgreementError(f"{path}: cannot read the rules ({error})")
    minimums = {}
    for rule in rules:
        value = round(rule["minimum"] * 1000)
        if minimums.setdefault(rule["name"], value) != value:
            raise AgreementError(f"{path}: {rule['name']} has two minimums")
    return minimums


def planted_name(rule, past):
    return f"planted__{rule.replace('.', '_')}_{'past' if past else 'at'}"


# each rule at its kit minimum and one grid step below it; the off-grid pair on the grid and 1 nm off it
def planted_cases(minimums):
    cases = []
    for rule, kind, layer in CASES:
        if rule == "offgrid":
            values = (0, 1)
        elif rule in minimums:
            values = (minimums[rule], minimums[rule] - GRID)
        else:
            raise AgreementError(f"{RULES} holds no rule {rule}")
        for past, value in enumerate(values):
            cases.append((rule, planted_name(rule, past), drawing(kind, layer, value, minimums)))
    return cases


def draw_planted(folder, minimums):
    folder.mkdir(parents=True, exist_ok=True)
    for path in list(folder.glob("*.gds")) + list(folder.glob("*.lef")):
        path.unlink()
    names = []
    for _, name, shapes in planted_cases(minimums):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, (left, bottom, right, top) in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.Box(left + ORIGIN, bottom + ORIGIN, right + ORIGIN, top + ORIGIN))
        box = cell.bbox()
        cell_width, cell_height = PLANTED_SIZE
        if min(box.left, box.bottom, cell_width - box.right, cell_height - box.top) < CLEARANCE:
            raise AgreementError(f"planted case {name} comes nearer than {CLEARANCE} nm to its cell edge")
        cell.shapes(layout.layer(*LAYERS["boundary"])).insert(db.Box(0, 0, cell_width, cell_height))
        layout.write(str(folder / f"{name}.gds"))
        (folder / f"{name}.lef").write_text(
            'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
            f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
            f"  SIZE {cell_width / 1000:.3f} BY {cell_height / 1000:.3f} ;\n  SITE planted_site ;\nEND {name}\n\n"
            "END LIBRARY\n")
        names.append(name)
    return names


# libraries and the sample

def description(path):
    try:
        with open(path, "rb") as file:
            document = tomllib.load(file)
        name = document["name"]
        patterns = {key: document[key] for key in ("gds", "lef")}
    except (OSError, ValueError, KeyError) as error:
        raise AgreementError(f"{path}: cannot read the library description ({error})")
    files = {}
    for key, values in patterns.items():
        files[key] = []
        for pattern in values:
            matched = sorted(glob.glob(pattern.replace("$PDK_ROOT", os.environ["PDK_ROOT"])))
            if not matched:
                raise AgreementError(f"{path}: {key} pattern {pattern} matches no file")
            files[key].extend(matched)
    return name, files


def macros(lef_files):
    names = []
    for path in lef_files:
        with open(path) as file:
            names.extend(match.group(1) for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*$", file.read(), re.MULTILINE))
    return sorted(names)


# audit

def run_audit(binary, path, out):
    command = [binary, "audit", str(path), "--out", str(out), "--checks", CHECKS, "--report-only"]
    print(f"agreement: {' '.join(command)}", file=sys.stderr)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise AgreementError(f"{binary}: {error}")
    if result.returncode != 0:
        raise AgreementError(f"perimetercheck failed on {path} with status {result.returncode}: {result.stderr.strip()}")


def findings(path, library, macro_count):
    try:
        document = json.loads(path.read_text())
        listed = document["findings"]
        checks = document["checks"]
        cells = document["cells"]
        if document["library"] != library:
            raise ValueError(f"library {document['library']}, not {library}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AgreementError(f"{path}: no findings ({error})")
    if not isinstance(listed, list):
        raise AgreementError(f"{path}: findings is not a list")
    missing = [check for check in CHECKS.split(",") if check not in checks]
    if missing:
        raise AgreementError(f"{path}: checks {checks} leave out {', '.join(missing)}")
    if cells != macro_count:
        raise AgreementError(f"{path}: the audit read {cells} cells, the LEF holds {macro_count}")
    for index, finding in enumerate(listed):
        if not isinstance(finding, dict):
            raise AgreementError(f"{path}: finding {index} is not an object")
        absent = [key for key in FINDING_KEYS if key not in finding]
        if absent:
            raise AgreementError(f"{path}: finding {index} has no {', '.join(absent)}")
        numbers = [finding[key] for key in ("measured", "minimum")]
        if any(value is not None and not isinstance(value, (int, float)) for value in numbers):
            raise AgreementError(f"{path}: finding {index} has a value that is not a number")
    return listed


def audit_verdicts(listed):
    found = {}
    least = {}
    for finding in listed:
        rule, cell, check, message = finding["rule"], finding["cell"], finding["check"], finding["message"]
        measured, minimum = finding["measured"], finding["minimum"]
        if check == "grid" and message.startswith("GDS vertex"):
            found.setdefault(("offgrid", cell), f"{finding['layer']} {message}")
        elif check == "contacts" and rule in CUT_RULES:
            found.setdefault((rule, cell), message)
        elif check == "minimum_edges" and rule is not None and measured is not None and minimum is not None:
            measured_nm, minimum_nm = round(measured * 1000), round(minimum * 1000)
            if measured_nm < least.get((rule, cell), minimum_nm):
                least[(rule, cell)] = measured_nm
                found[(rule, cell)] = f"{finding['layer']} {measured:.3f} um below {rule} ({minimum:.3f} um)"
    return found


# layouts for the decks

def flattened(target, source, name):
    if not source.has_cell(name):
        raise AgreementError(f"{name} has no GDS structure")
    cell = target.create_cell(name)
    cell.copy_tree(source.cell(name))
    cell.flatten(True)
    return cell


def layouts(cases, sources, work):
    target = db.Layout()
    target.dbu = 0.001
    cells = [flattened(target, sources[library], name) for name, library in cases]
    renamed = [cell.name for cell, (name, _) in zip(cells, cases) if cell.name != name]
    if renamed:
        raise AgreementError(f"{renamed[0]} takes the name of a cell that another case holds")
    target.write(str(work / "cells.gds"))

    # a grid of cells, far enough apart that no rule of the deck reaches across
    top = target.create_cell(TOP)
    boxes = [cell.bbox() for cell in cells]
    pitch_x = max(box.width() for box in boxes) + GAP
    pitch_y = max(box.height() for box in boxes) + GAP
    columns = math.ceil(math.sqrt(len(cells)))
    placed = {}
    for index, (cell, box) in enumerate(zip(cells, boxes)):
        row, column = divmod(index, columns)
        x = column * pitch_x - box.left
        y = row * pitch_y - box.bottom
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        placed[cell.name] = (x, y, box.moved(x, y))
    top.flatten(True)
    target.write(str(work / "wrapper.gds"))
    return placed


# KLayout deck

def run_deck(deck, wrapper, report, log):
    if report.exists():
        report.unlink()
    command = ["klayout", "-b", "-rd", f"input={wrapper}", "-rd", f"report={report}", "-rd", f"top_cell={TOP}",
               "-rd", "thr=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-r", str(deck)]
    print(f"agreement: {' '.join(command)}", file=sys.stderr)
    with open(log, "w") as file:
        try:
            status = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise AgreementError(f"klayout: {error}")
    if status != 0:
        raise AgreementError(f"the deck failed with status {status}, log in {log}")
    if not report.is_file() or report.stat().st_size == 0:
        raise AgreementError(f"the deck wrote no report, log in {log}")


def coordinates(text):
    pairs = re.findall(r"(-?\d+(?:\.\d+)?(?:e-?\d+)?),(-?\d+(?:\.\d+)?(?:e-?\d+)?)", text)
    if not pairs:
        return None
    xs = [round(float(x) * 1000) for x, _ in pairs]
    ys = [round(float(y) * 1000) for _, y in pairs]
    return db.Box(min(xs), min(ys), max(xs), max(ys))


def deck_categories(deck):
    try:
        text = deck.read_text()
    except OSError as error:
        raise AgreementError(f"{deck}: {error}")
    return set(re.findall(r"\.output\(\s*[\"']([^\"']+)[\"']", text))


def deck_verdicts(report, placed, written):
    try:
        root = tree.parse(report).getroot()
    except (OSError, tree.ParseError) as error:
        raise AgreementError(f"{report}: {error}")
    if root.tag != "report-database":
        raise AgreementError(f"{report} is not a report database")
    declared = {category.findtext("name") for category in root.iter("category")}
    known = {category for categories in DECK_RULES.values() for category in categories}
    rule_of = {category: rule for rule, categories in DECK_RULES.items() for category in categories}
    found = {}
    others = {}
    for item in root.findall("items/item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in written:
            raise AgreementError(f"{report}: category {category} cannot be mapped, the deck writes no such category")
        values = [value.text or "" for value in item.findall("values/value")]
        boxes = [box for box in (coordinates(value) for value in values) if box is not None]
        if not boxes:
            raise AgreementError(f"{report}: an item of {category} has no position: {values}")
        box = boxes[0]
        for other in boxes[1:]:
            box += other
        if (item.findtext("cell") or TOP) != TOP:
            raise AgreementError(f"{report}: an item of {category} lies in cell {item.findtext('cell')}, not in {TOP}")
        owners = [name for name, (_, _, inside) in placed.items() if inside.contains(box.p1) and inside.contains(box.p2)]
        if len(owners) != 1:
            raise AgreementError(f"{report}: an item of {category} at {box} lies in {len(owners)} cells")
        name = owners[0]
        x, y, _ = placed[name]
        local = box.moved(-x, -y)
        if category not in known:
            others[category] = others.get(category, 0) + 1
            continue
        found.setdefault((rule_of[category], name), f"{category} at ({local.left / 1000:.3f}, {local.bottom / 1000:.3f})")
    undeclared = sorted(known - declared)
    if undeclared:
        raise AgreementError(f"{report}: the deck declares no category {', '.join(undeclared)}")
    return found, others


# Magic

MAGIC_SCRIPT = """crashbackups stop
if {[catch {
drc off
gds read "@GDS@"
drc euclidean on
drc style drc(full)
puts "AGREEMENT STYLE [drc list style]"
foreach name {@CELLS@} {
    if {[cellname list exists $name] eq 0} { error "no cell $name" }
    load $name
    select top cell
    box grow center 10um
    drc check
    drc catchup
    puts "AGREEMENT CELL $name"
    foreach {why boxes} [drc listall why] {
        foreach box $boxes { puts "AGREEMENT MARK $why" }
    }
}
puts "AGREEMENT END"
} problem]} { puts "AGREEMENT ERROR $problem" }
quit -noprompt
"""


def run_magic(gds, names, work, log):
    magicrc = Path(os.environ["PDK_ROOT"]) / MAGICRC
    if not magicrc.is_file():
        raise AgreementError(f"no Magic start-up file at {magicrc}")
    script = work / "magic_drc.tcl"
    script.write_text(MAGIC_SCRIPT.replace("@GDS@", str(gds)).replace("@CELLS@", " ".join(names)))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    print(f"agreement: {' '.join(command)}", file=sys.stderr)
    with open(log, "w") as file:
        try:
            status = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    cwd=work).returncode
        except OSError as error:
            raise AgreementError(f"magic: {error}")
    if status != 0:
        raise AgreementError(f"Magic failed with status {status}, log in {log}")


def magic_verdicts(log, names):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise AgreementError(f"{log}: {error}")
    found = {}
    others = {}
    judged = []
    style = ended = False
    cell = None
    for number, line in enumerate(lines, 1):
        if not line.startswith("AGREEMENT "):
            continue
        word, _, rest = line[len("AGREEMENT "):].partition(" ")
        if word == "ERROR":
            raise AgreementError(f"{log}:{number}: Magic stopped: {rest}")
        elif word == "STYLE":
            style = rest.strip() == "drc(full)"
        elif word == "CELL":
            cell = rest.strip()
            judged.append(cell)
        elif word == "MARK" and cell is not None:
            match = re.search(r"\(([^()]*)\)\s*$", rest)
            if not match:
                raise AgreementError(f"{log}:{number}: unparsed Magic message: {rest}")
            name = match.group(1)
            rules = [rule for rule, magic in MAGIC_RULES.items() if magic == name]
            if rules:
                found.setdefault((rules[0], cell), rest.strip())
            else:
                others[name] = others.get(name, 0) + 1
        elif word == "END":
            ended = True
        else:
            raise AgreementError(f"{log}:{number}: unparsed line: {line}")
    if not style:
        raise AgreementError(f"{log}: Magic did not run the drc(full) style")
    if not ended:
        raise AgreementError(f"{log}: Magic stopped before the last cell")
    missing = sorted(set(names) - set(judged))
    if missing:
        raise AgreementError(f"{log}: Magic judged no cell {missing[0]} ({len(missing)} missing)")
    return found, others


# listed misses

def counting(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def pending_rows(path):
    rows = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AgreementError(f"{path}: {error}")
    for number, line in enumerate(lines, 1):
        if not line.startswith(MISS):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) != 4 or not parts[2] or not parts[3] or not reason.strip():
            raise AgreementError(f"{path}:{number}: unreadable row {line}")
        rows[(parts[2], parts[3])] = number
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/qa/agreement")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--perimetercheck", default="target/release/perimetercheck")
    parser.add_argument("--audit", help="read LIBRARY.json from this folder instead of running perimetercheck")
    parser.add_argument("--deck-report", help="read this report database instead of running the deck")
    parser.add_argument("--magic-log", help="read this Magic log instead of running Magic")
    parser.add_argument("--planted-only", action="store_true", help="leave out aon33 and the kit sample")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        raise AgreementError("PDK_ROOT is not set")
    work = Path(arguments.work).resolve()
    for folder in ("planted", "audit", "deck", "magic"):
        (work / folder).mkdir(parents=True, exist_ok=True)
    rows = pending_rows(arguments.pending)
    minimums = kit_minimums(RULES)
    planted_rules = {rule for rule, _, _ in planted_cases(minimums)}
    for rule in list(DECK_RULES) + list(MAGIC_RULES):
        if rule not in planted_rules:
            raise AgreementError(f"rule {rule} has no planted case")

    # planted cases and their description
    draw_planted(work / "planted", minimums)
    planted_description = work / "planted.toml"
    planted_description.write_text(Path(PLANTED).read_text().replace("@FOLDER@", str(work / "planted")))
    libraries = [("planted", planted_description)]
    if not arguments.planted_only:
        libraries = [(label, Path(path)) for label, path in LIBRARIES] + libraries

    # every aon33 and planted cell, and every tenth macro of each kit LEF in name order from the first
    cases = []
    sources = {}
    verdicts = {}
    for label, path in libraries:
        library, files = description(path)
        in_lef = macros(files["lef"])
        if not in_lef:
            raise AgreementError(f"{path}: the LEF holds no macro")
        chosen = in_lef[::SAMPLE_STEP] if label in ("hd", "hdll") else in_lef
        layout = db.Layout()
        for gds in files["gds"]:
            layout.read(gds)
        sources[label] = layout
        cases.extend((cell, label) for cell in chosen)

        if arguments.audit:
            report = Path(arguments.audit) / f"{library}.json"
        else:
            report = work / "audit" / f"{library}.json"
            if report.exists():
                report.unlink()
            run_audit(arguments.perimetercheck, path, work / "audit")
        listed = findings(report, library, len(in_lef))
        sampled = set(chosen)
        verdicts.update({key: text for key, text in audit_verdicts(listed).items() if key[1] in sampled})
    names = [name for name, _ in cases]
    if len(set(names)) != len(names):
        raise AgreementError("two libraries hold a cell of the same name")

    # KLayout deck over one wrapper, Magic over each cell
    placed = layouts(cases, sources, work / "deck")
    deck_path = Path(os.environ["PDK_ROOT"]) / DECK
    written = deck_categories(deck_path)
    unknown = sorted({category for categories in DECK_RULES.values() for category in categories} - written)
    if unknown:
        raise AgreementError(f"{deck_path} writes no category {', '.join(unknown)}")
    deck_report = Path(arguments.deck_report) if arguments.deck_report else work / "deck" / "report.lyrdb"
    if not arguments.deck_report:
        run_deck(deck_path, work / "deck" / "wrapper.gds", deck_report, work / "deck" / "deck.log")
    deck_found, deck_others = deck_verdicts(deck_report, placed, written)

    magic_log = Path(arguments.magic_log) if arguments.magic_log else work / "magic" / "magic.log"
    if not arguments.magic_log:
        run_magic(work / "deck" / "cells.gds", names, work / "magic", magic_log)
    magic_found, magic_others = magic_verdicts(magic_log, names)

    # the reference must fail each planted case past its rule and pass the one at it
    references = [("sky130A_mr.drc", DECK_RULES, deck_found, deck_others), ("Magic", MAGIC_RULES, magic_found, magic_others)]
    for deck, rules, found, _ in references:
        for rule in rules:
            at, past = planted_name(rule, False), planted_name(rule, True)
            if (rule, past) not in found or (rule, at) in found:
                raise AgreementError(f"{deck} does not judge the planted pair of {rule} as drawn: "
                                     f"{past} {'fails' if (rule, past) in found else 'passes'}, "
                                     f"{at} {'fails' if (rule, at) in found else 'passes'}")

    # verdicts
    table = []
    disagreements = []
    for deck, rules, found, _ in references:
        for rule in rules:
            ours = sum(1 for name in names if (rule, name) in verdicts)
            theirs = sum(1 for name in names if (rule, name) in found)
            differ = 0
            for name in names:
                if ((rule, name) in verdicts) == ((rule, name) in found):
                    continue
                differ += 1
                if (rule, name) in verdicts:
                    reason = f"perimetercheck finds {verdicts[(rule, name)]}, {deck} finds none"
                else:
                    reason = f"{deck} finds {found[(rule, name)]}, perimetercheck finds none"
                disagreements.append((deck, rule, name, reason))
            table.append((rule, deck, ours, theirs, len(names) - differ, differ))

    print(f"{'rule':12} {'deck':15} {'cells':>5} {'perimetercheck':>14} {'deck':>5} {'agree':>6} {'disagree':>8}")
    for rule, deck, ours, theirs, agree, differ in table:
        print(f"{rule:12} {deck:15} {len(names):5} {ours:14} {theirs:5} {agree:6} {differ:8}")
    print()
    print(f"{'deck':15} {'rules':>5} {'cells':>5} {'verdicts':>8} {'agree':>6} {'disagree':>8} {'listed':>6}")
    for deck, rules, _, _ in references:
        differ = [(rule, name) for row_deck, rule, name, _ in disagreements if row_deck == deck]
        listed = sum(1 for key in differ if key in rows)
        total = len(rules) * len(names)
        print(f"{deck:15} {len(rules):5} {len(names):5} {total:8} {total - len(differ):6} {len(differ):8} {listed:6}")
    for deck, _, _, others in references:
        if others:
            print(f"not compared, {deck}: " + ", ".join(f"{name} {count}" for name, count in sorted(others.items())))

    # listed misses
    failures = 0
    missed = {(rule, name) for _, rule, name, _ in disagreements}
    for _, rule, name, reason in disagreements:
        if (rule, name) not in rows:
            print(f"agreement: unlisted disagreement: {MISS}{rule}:{name}    {reason}")
            failures += 1
    judged_rules = set(DECK_RULES) | set(MAGIC_RULES)
    for (rule, name), number in sorted(rows.items(), key=lambda item: item[1]):
        if rule not in judged_rules:
            print(f"agreement: {arguments.pending}:{number}: {rule} is not a compared rule")
            failures += 1
        elif name not in placed:
            if not arguments.planted_only:
                print(f"agreement: {arguments.pending}:{number}: {name} is not a case of this run")
                failures += 1
        elif (rule, name) not in missed:
            print(f"agreement: {arguments.pending}:{number}: the tools agree on {rule} in {name}, the row no longer holds")
            failures += 1
    listed = sum(1 for key in missed if key in rows)
    counted = [counting(len(names), "cell"), counting(len(disagreements), "disagreement"), f"{listed} listed",
               counting(failures, "fault")]
    print(f"agreement: {', '.join(counted)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AgreementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(2)
