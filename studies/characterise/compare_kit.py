#!/usr/bin/env python3
"""usage: python3 studies/characterise/compare_kit.py [--transition NS] [--load PF]"""

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
OWN_LIBERTY = Path("lib/aon33__tt_025C_3v30.lib")
KIT_LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
KIT_NODEINFO = Path("sky130A/.config/nodeinfo.json")

TRANSITION_NS = 0.1
LOAD_PF = 0.01


@dataclass(frozen=True)
class Pair:
    own: str
    kit: str
    input_pin: str | None
    output_pin: str | None


# a tie cell is named with neither pin
PAIRS = [
    Pair("aon33__inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y"),
    Pair("aon33__inv_4", "sky130_fd_sc_hd__inv_4", "A", "Y"),
    Pair("aon33__buf_2", "sky130_fd_sc_hd__buf_2", "A", "X"),
    Pair("aon33__conb_1", "sky130_fd_sc_hd__conb_1", None, None),
]

TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

POWER_PREFIXES = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1, "p": 1e-3, "f": 1e-6}
POWER_UNIT = re.compile(r"(?P<scale>[0-9.]+)\s*(?P<prefix>[munpf]?)[Ww]")


class LibertyError(Exception):
    pass


# reader

TOKEN = re.compile(
    r'(?P<space>\s+|\\[ \t]*\r?\n)'
    r'|(?P<comment>/\*.*?\*/|//[^\n]*)'
    r'|(?P<string>"[^"]*")'
    r'|(?P<punct>[{}();:,])'
    r'|(?P<word>[^\s{}();:,"\\]+)',
    re.S,
)


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def label(self):
        named = f'{self.kind} ("{self.name}")' if self.args else self.kind
        return f"{named} at line {self.line}"

    def groups(self, kind, name=None):
        return [child for child in self.children
                if child.kind == kind and (name is None or child.name == name)]

    def only(self, kind, name=None, where=""):
        found = self.groups(kind, name)
        wanted = f'{kind} ("{name}")' if name is not None else kind
        if not found:
            raise LibertyError(f"{where}no {wanted} in {self.label()}")
        if len(found) > 1:
            raise LibertyError(f"{where}{len(found)} {wanted} groups in {self.label()}, expected one")
        return found[0]


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def tokenize(text, source):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind in ("word", "string", "punct"):
            tokens.append((match.group(), kind, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def parse(text, source="<text>"):
    tokens = tokenize(text, source)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("", "end", tokens[-1][2] if tokens else 1)

    def expect(value):
        nonlocal position
        token = peek()
        if token[0] != value:
            found = token[0] or "end of file"
            raise LibertyError(f"{source}:{token[2]}: expected '{value}', found '{found}'")
        position += 1

    def statement(parent):
        nonlocal position
        name, kind, line = peek()
        if kind != "word":
            raise LibertyError(f"{source}:{line}: expected a name, found '{name or 'end of file'}'")
        position += 1

        # simple attribute
        if peek()[0] == ":":
            position += 1
            words = []
            while peek()[0] != ";":
                if peek()[1] == "end" or peek()[0] in ("{", "}"):
                    raise LibertyError(f"{source}:{line}: attribute {name} has no ';'")
                words.append(unquote(peek()[0]))
                position += 1
            position += 1
            parent.attributes[name] = " ".join(words)
            return

        # complex attribute or group
        expect("(")
        args = []
        while peek()[0] != ")":
            if peek()[1] == "end":
                raise LibertyError(f"{source}:{line}: {name} ( is not closed")
            if peek()[0] != ",":
                args.append(unquote(peek()[0]))
            position += 1
        position += 1
        if peek()[0] == "{":
            position += 1
            group = Group(name, args, line)
            while peek()[0] != "}":
                if peek()[1] == "end":
                    raise LibertyError(f"{source}:{line}: group {name} is not closed")
                statement(group)
            position += 1
            parent.children.append(group)
        else:
            expect(";")
            parent.complex.setdefault(name, []).append(args)

    root = Group("file", [], 1)
    while peek()[1] != "end":
        statement(root)
    libraries = root.groups("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: {len(libraries)} library groups, expected one")
    return libraries[0]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: cannot read '{text}' as a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: '{text}' is not a finite number")
    return value


def numbers(text, where):
    return [number(item.strip(), where) for item in text.split(",")]


# tables

@dataclass
class Table:
    transition: list
    load: list
    values: list
    where: str

    def at(self, transition, load):
        return bilinear(self.transition, self.load, self.values, transition, load, self.where,
                        ("input transition", "output load"))


def bracket(index, x, axis, where):
    if not index[0] <= x <= index[-1]:
        raise LibertyError(f"{where}: {axis} {x:g} is outside the index {index[0]:g} .. {index[-1]:g}")
    upper = min(max(bisect.bisect_right(index, x), 1), len(index) - 1)
    return upper - 1, upper


def bilinear(index_1, index_2, values, x, y, where="table", axes=("index_1", "index_2")):
    i0, i1 = bracket(index_1, x, axes[0], where)
    j0, j1 = bracket(index_2, y, axes[1], where)
    u = (x - index_1[i0]) / (index_1[i1] - index_1[i0])
    v = (y - index_2[j0]) / (index_2[j1] - index_2[j0])
    return ((1 - u) * (1 - v) * values[i0][j0] + (1 - u) * v * values[i0][j1]
            + u * (1 - v) * values[i1][j0] + u * v * values[i1][j1])


def index_of(table, template, name, where):
    for group in (table, template):
        if group is not None and name in group.complex:
            values = numbers(",".join(group.complex[name][0]), f"{where} {name}")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise LibertyError(f"{where}: {name} is not increasing")
            return values
    raise LibertyError(f"{where}: no {name} in the table or its template")


def read_table(library, parent, kind, source):
    table = parent.only(kind, where=f"{source}: ")
    where = f"{source}:{table.line} {kind}"
    template = None
    for template_kind in ("lu_table_template", "power_lut_template"):
        found = library.groups(template_kind, table.name)
        if found:
            template = found[0]
            break
    if template is None:
        raise LibertyError(f"{where}: template '{table.name}' is not defined")
    if template.attributes.get("variable_1") not in TRANSITION_VARIABLES \
            or template.attributes.get("variable_2") != LOAD_VARIABLE:
        raise LibertyError(f"{where}: template '{table.name}' is not input transition by output load")

    transition = index_of(table, template, "index_1", where)
    load = index_of(table, template, "index_2", where)
    if "values" not in table.complex:
        raise LibertyError(f"{where}: no values")
    rows = [numbers(row, f"{where} values") for row in table.complex["values"][0]]
    if len(rows) != len(transition) or any(len(row) != len(load) for row in rows):
        raise LibertyError(f"{where}: values are not {len(transition)} x {len(load)}")
    return Table(transition, load, rows, where)


# figures

@dataclass
class Figures:
    area: float
    leakage: float
    input_capacitance: float | None = None
    rise: float | None = None
    fall: float | None = None
    internal_energy: float | None = None
    load_energy: float | None = None

    @property
    def delay(self):
        return None if self.rise is None else (self.rise + self.fall) / 2

    @property
    def total_energy(self):
        return None if self.internal_energy is None else self.internal_energy + self.load_energy


def check_units(library, source):
    expected = {"time_unit": "1ns", "voltage_unit": "1V"}
    for name, unit in expected.items():
        if library.attributes.get(name) != unit:
            raise LibertyError(f"{source}: {name} is '{library.attributes.get(name)}', expected '{unit}'")
    load_unit = library.complex.get("capacitive_load_unit", [[]])[0]
    if len(load_unit) != 2 or number(load_unit[0], source) != 1 or load_unit[1].lower() != "pf":
        raise LibertyError(f"{source}: capacitive_load_unit is {load_unit}, expected (1, pf)")


def supply_voltage(library, source):
    corner = library.attributes.get("default_operating_conditions")
    if corner is None:
        raise LibertyError(f"{source}: no default_operating_conditions")
    conditions = library.only("operating_conditions", corner, where=f"{source}: ")
    if "voltage" not in conditions.attributes:
        raise LibertyError(f"{source}: operating_conditions {corner} has no voltage")
    return number(conditions.attributes["voltage"], f"{source} voltage")


def leakage_scale(library, source):
    unit = library.attributes.get("leakage_power_unit")
    if unit is None:
        raise LibertyError(f"{source}: no leakage_power_unit")
    match = POWER_UNIT.fullmatch(unit.strip())
    if match is None:
        raise LibertyError(f"{source}: cannot read leakage_power_unit '{unit}'")
    return number(match["scale"], f"{source} leakage_power_unit") * POWER_PREFIXES[match["prefix"]]


def related(groups, pin, kind, where):
    found = [group for group in groups if group.attributes.get("related_pin") == pin]
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} {kind} groups related to pin {pin}, expected one")
    return found[0]


def check_tie(cell, where):
    if not cell.groups("pin"):
        raise LibertyError(f"{where}: no output pin, so the cell is not a tie cell")
    for pin in cell.groups("pin"):
        if pin.attributes.get("direction") != "output":
            raise LibertyError(f"{where}: pin {pin.name} is not an output, so the cell is not a tie cell")
        if pin.groups("timing") or pin.groups("internal_power"):
            raise LibertyError(f"{where}: pin {pin.name} has an arc, so the cell is not a tie cell")


def cell_figures(library, source, cell_name, input_pin, output_pin, transition, load, voltage):
    cell = library.only("cell", cell_name, where=f"{source}: ")
    where = f"{source}: {cell_name}"
    for name in ("area", "cell_leakage_power"):
        if name not in cell.attributes:
            raise LibertyError(f"{where}: no {name}")
    area = number(cell.attributes["area"], f"{where} area")
    leakage = number(cell.attributes["cell_leakage_power"], f"{where} cell_leakage_power") \
        * leakage_scale(library, source)

    # tie cell
    if input_pin is None and output_pin is None:
        check_tie(cell, where)
        return Figures(area, leakage)
    if input_pin is None or output_pin is None:
        raise LibertyError(f"{where}: the pair names one pin, expected both or, for a tie cell, neither")

    pin = cell.only("pin", input_pin, where=f"{source}: ")
    if "capacitance" not in pin.attributes:
        raise LibertyError(f"{where}: pin {input_pin} has no capacitance")
    capacitance = number(pin.attributes["capacitance"], f"{where} pin {input_pin} capacitance")

    output = cell.only("pin", output_pin, where=f"{source}: ")
    arc = related(output.groups("timing"), input_pin, "timing", f"{where} pin {output_pin}")
    power = related(output.groups("internal_power"), input_pin, "internal_power", f"{where} pin {output_pin}")
    rise = read_table(library, arc, "cell_rise", source).at(transition, load)
    fall = read_table(library, arc, "cell_fall", source).at(transition, load)

    # The kit splits the load's C V^2 between its rise and fall tables (switching_power_split_model) and
    # aon33 takes it out of rise alone, so only the sum of the two edges means the same in both.
    internal = sum(read_table(library, power, kind, source).at(transition, load)
                   for kind in ("rise_power", "fall_power"))
    return Figures(area, leakage, capacitance, rise, fall, internal, load * voltage ** 2)


def read_library(path, source):
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {source}: {error.strerror}") from None
    library = parse(text, source)
    check_units(library, source)
    return library


# provenance

def git(*args):
    result = subprocess.run(["git", "-C", str(REPO), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise LibertyError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def own_commit(path):
    commit = git("log", "-1", "--format=%h", "--", str(path))
    if not commit:
        raise LibertyError(f"{path} is not committed, so its figures would name no run")
    if git("status", "--porcelain", "--", str(path)):
        raise LibertyError(f"{path} differs from commit {commit}, so its figures would name no run")
    return commit


def kit_commit(pdk_root):
    path = pdk_root / KIT_NODEINFO
    try:
        nodeinfo = json.loads(path.read_text())
        return nodeinfo["stdcells"]["sky130_fd_sc_hd"][:7]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"cannot read the sky130_fd_sc_hd commit from $PDK_ROOT/{KIT_NODEINFO}: {error}") \
            from None


# output

def rst_table(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def scaled(value, places):
    return "n/a" if value is None else f"{value * 1e3:.{places}f}"


def row(cell, voltage, figures, source):
    return [
        f"``{cell}``",
        f"{voltage:g}",
        f"{figures.area:.2f}",
        scaled(figures.input_capacitance, 2),
        scaled(figures.rise, 1),
        scaled(figures.fall, 1),
        scaled(figures.delay, 1),
        scaled(figures.internal_energy, 1),
        scaled(figures.total_energy, 1),
        f"{figures.leakage:.3g}",
        source,
    ]


HEADER = ["Cell", "VDD (V)", "Area (um2)", "Cin (fF)", "Rise (ps)", "Fall (ps)", "Delay (ps)",
          "Internal (fJ)", "With load (fJ)", "Leakage (nW)", "Source"]


def figures_table(pairs, sides, transition, load):
    rows = []
    for pair in pairs:
        for (library, source, voltage, label), cell in zip(sides, (pair.own, pair.kit)):
            figures = cell_figures(library, source, cell, pair.input_pin, pair.output_pin,
                                   transition, load, voltage)
            rows.append(row(cell, voltage, figures, label))

    notes = [f"Input transition {transition:g} ns and output load {load:g} pF for every cell."]
    if any(pair.input_pin is None and pair.output_pin is None for pair in pairs):
        notes.append("A tie cell has no input and no timing arc, so its Cin, delay and energy are n/a.")
    return "\n".join([rst_table(HEADER, rows), "", " ".join(notes)])


def report(transition, load, pdk_root):
    commit = own_commit(OWN_LIBERTY)
    own_label = f"aon33 {commit}"
    kit_label = f"sky130_fd_sc_hd {kit_commit(pdk_root)}"
    own_source = str(OWN_LIBERTY)
    kit_source = f"$PDK_ROOT/{KIT_LIBERTY}"
    own = read_library(REPO / OWN_LIBERTY, own_source)
    kit = read_library(pdk_root / KIT_LIBERTY, kit_source)
    sides = [
        (own, own_source, supply_voltage(own, own_source), own_label),
        (kit, kit_source, supply_voltage(kit, kit_source), kit_label),
    ]

    sources = [
        [own_label, f"``{own_source}``, written by ``make library`` at commit {commit}"],
        [kit_label, f"``{kit_source}``"],
    ]
    return "\n".join([
        figures_table(PAIRS, sides, transition, load),
        "",
        rst_table(["Source", "Liberty"], sources),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare aon33 cells with sky130_fd_sc_hd cells.")
    parser.add_argument("--transition", type=float, default=TRANSITION_NS, help="input transition (ns)")
    parser.add_argument("--load", type=float, default=LOAD_PF, help="output load (pF)")
    options = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise LibertyError("PDK_ROOT is not set")
        print(report(options.transition, options.load, Path(os.environ["PDK_ROOT"])))
    except LibertyError as error:
        print(f"compare_kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
