#!/usr/bin/env python3
"""usage: python3 studies/header/wake_skewed.py OUT [--judge]

Runs the wake bench of aon33__header_single on its extracted netlist at the kit's sf and fs sections, at 3.00 V and
100 C and at 3.60 V and -40 C, one run folder a point under OUT, and judges every point by the binding rows of bench
wake in the sign-off configuration. With --judge, the logs already in OUT are judged and nothing is run.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/aon33.toml"
DECK = ROOT / "benches/aon33__header_single.sp"
NETLIST = ROOT / "build/extracted/aon33__header_single.spice"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
BENCH = "wake"
WORKERS = 2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"

FIGURES = [
    ("wake_first_ns", "ns"),
    ("wake_second_ns", "ns"),
    ("peak_first_mA", "mA"),
    ("peak_second_mA", "mA"),
    ("charge_first_pC", "pC"),
    ("charge_second_pC", "pC"),
    ("reached_first_pct", "% of VDD"),
    ("reached_second_pct", "% of VDD"),
    ("resistor_charge_first_pC", "pC"),
    ("gate_charge_first_pC", "pC"),
    ("asleep_pct", "% of VDD"),
    ("drop_mV", "mV"),
    ("drop_pct", "% of VDD"),
]

# the slower wake and the larger peak of the two
WORST = [
    ("wake_worst_ns", "ns", "wake_first_ns", "wake_second_ns"),
    ("peak_worst_mA", "mA", "peak_first_mA", "peak_second_mA"),
]

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PROBLEM = re.compile(r"^\s*(?:error|warning)|error[:!]|failed!", re.I)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    section: str
    vdd: float
    temp: float

    @property
    def name(self):
        temp = f"n{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.section}_{temp}C_{self.vdd:.2f}".replace(".", "v")


POINTS = [Point(section, vdd, temp) for section in ("sf", "fs") for vdd, temp in ((3.00, 100), (3.60, -40))]


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str

    @property
    def limit(self):
        return " and ".join(f"{word} {bound:g}" for word, bound in (("at least", self.min), ("at most", self.max))
                            if bound is not None)

    def met(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


# configuration

def load_config(path):
    """The configuration with its includes, the [[...]] lists joined and the tables merged."""
    try:
        with open(path, "rb") as file:
            config = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path} ({error})") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load_config(ROOT / name)
        for key, value in other.items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def binding_rows(config):
    rows = []
    for row in config.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != BENCH or row.get("stretch") or ("min" not in row and "max" not in row):
            continue
        if unsupported := sorted(set(row) & {"at", "samples", "statistic", "corners"}):
            raise StudyError(f"row {row['name']} has {', '.join(unsupported)}, which the study does not apply")
        rows.append(Row(row["name"], figure, row.get("min"), row.get("max"), row.get("unit", "")))
    if not rows:
        raise StudyError(f"the configuration has no binding row of bench {BENCH}")
    return rows


def spice_options(config):
    spice = config.get("spice", {})
    if unsupported := sorted(set(spice) - {"options"}):
        raise StudyError(f"[spice] {', '.join(unsupported)} is not carried into the study's runs")
    return spice.get("options", "")


# runs

def kit_file():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    return Path(pdk) / MODELS


def check_sections(models, sections):
    try:
        text = models.read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read {models} ({error.strerror})") from None
    found = set(re.findall(r"(?im)^\.lib\s+(\S+)\s*$", text))
    if missing := [section for section in sections if section not in found]:
        raise StudyError(f"{models} has no section {', '.join(missing)}")


def deck_text(title, point, models, options, deck, netlist=None):
    try:
        body = deck.read_text().split("\n", 1)[1]
    except (OSError, IndexError) as error:
        raise StudyError(f"cannot read the deck {deck} ({error})") from None
    lines = [title, f".lib {models} {point.section}", f".temp {point.temp:g}", f".param vdd={point.vdd:g}"]
    lines += [f".options {options}"] * bool(options)
    lines += [f'.include "{netlist}"'] * bool(netlist)
    return "\n".join(lines) + "\n" + body


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)

    # stdbuf keeps a message on stderr from landing inside a printed number
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise StudyError(f"ngspice exited with status {done.returncode}, see {folder / 'run.log'}")


def run_all(jobs):
    """Runs (folder, text) jobs WORKERS at a time. Returns {folder: error or None}."""
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on PATH")

    def one(job):
        try:
            run(*job)
        except StudyError as error:
            return str(error)
        return None

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip((folder for folder, _ in jobs), pool.map(one, jobs)))


# logs

def read_log(path):
    """{figure in lower case: value} of the 'name = number' lines of an ngspice log."""
    # ngspice ends its progress lines with a bare carriage return, which is not a line of the log
    try:
        text = path.read_bytes().decode(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        if PROBLEM.search(line):
            raise StudyError(f"{path}:{number}: ngspice reported: {line.strip()}")
        if not (match := FIGURE_LINE.match(line)):
            continue
        words = match[2].split()
        if not words or not NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            raise StudyError(f"{path}:{number}: unreadable figure line: {line.strip()}")
        name = match[1].lower()
        if name in values:
            raise StudyError(f"{path}:{number}: {match[1]} is printed a second time")
        values[name] = float(words[0])
    return values


def figures(values, rows):
    """Every figure of the table and of the rows, lower-cased, with the worst wake. Raises on a missing one."""
    wanted = [name.lower() for name, _ in FIGURES] + [row.figure.lower() for row in rows]
    if missing := [name for name in dict.fromkeys(wanted) if name not in values]:
        raise StudyError(f"no figure {', '.join(missing)}")
    found = {name: values[name] for name in wanted}
    for name, _, first, second in WORST:
        found[name.lower()] = max(values[first.lower()], values[second.lower()])
    return found


# judgement

def judge(folder, rows):
    """Prints the table and every miss and problem. Returns the count of misses and problems."""
    results, problems = {}, []
    for point in POINTS:
        try:
            results[point.name] = figures(read_log(folder / point.name / "run.log"), rows)
        except StudyError as error:
            problems.append(f"{point.name}: {error}")
    misses = [f"{point}: {row.figure} = {values[row.figure.lower()]:.6g} {row.unit}, {row.limit} ({row.name})"
              for point, values in results.items() for row in rows if not row.met(values[row.figure.lower()])]

    limits = {row.figure.lower(): row.limit for row in rows}
    print("| figure | unit | limit | " + " | ".join(point.name for point in POINTS) + " |")
    print("|---|---|---|" + "---|" * len(POINTS))
    shown = FIGURES + [(name, unit) for name, unit, _, _ in WORST]
    shown += [(row.figure, row.unit) for row in rows if row.figure.lower() not in {name.lower() for name, _ in shown}]
    for name, unit in shown:
        cells = [f"{results[point.name][name.lower()]:.4g}" if point.name in results else "-" for point in POINTS]
        print(f"| {name} | {unit} | {limits.get(name.lower(), '')} | " + " | ".join(cells) + " |")
    for line in misses:
        print(f"miss: {line}")
    for line in problems:
        print(f"wake_skewed: {line}", file=sys.stderr)
    print(f"wake_skewed: {len(POINTS)} points, {len(misses)} misses, {len(problems)} problems")
    return len(misses) + len(problems)


def main():
    parser = argparse.ArgumentParser(description="the wake bench at the skewed sections")
    parser.add_argument("out", type=Path)
    parser.add_argument("--judge", action="store_true", help="judge the logs in OUT and run nothing")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args()
    failed = 0
    try:
        config = load_config(arguments.config)
        rows = binding_rows(config)
        if not arguments.judge:
            options = spice_options(config)
            models = kit_file()
            check_sections(models, sorted({point.section for point in POINTS}))
            if not arguments.netlist.is_file():
                raise StudyError(f"no extracted netlist {arguments.netlist}")
            out = arguments.out.resolve()
            jobs = [(out / point.name, deck_text(f"aon33__header_single wake bench at {point.name}", point, models,
                                                 options, DECK, arguments.netlist.resolve())) for point in POINTS]
            for folder, error in run_all(jobs).items():
                if error:
                    print(f"wake_skewed: {folder.name}: {error}", file=sys.stderr)
                    failed += 1
    except StudyError as error:
        sys.exit(f"wake_skewed: {error}")
    return 1 if judge(arguments.out, rows) + failed else 0


if __name__ == "__main__":
    sys.exit(main())
