"""Writes reports/qa_audit.md from the audits in build/qa and the timing run in build/qa/time.

usage: python3 studies/qa/audit_report.py [--out reports/qa_audit.md]
"""

import argparse
import collections
import json
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
LIBRARIES = [("aon33", "aon33"), ("sky130_fd_sc_hd", "hd"), ("sky130_fd_sc_hdll", "hdll")]
CHECKS = ["grid", "lef", "abutment", "contacts", "minimum_edges"]
STANDING = ["grid", "lef", "abutment"]
MINIMUM_ROW = re.compile(r"(merged )?(\S+(?: \(\w+\))?) (at|below) the kit minimum \(([0-9.]+) um, relaxed ([0-9.]+) um\) on ")


class ReportError(Exception):
    pass


def git(*args):
    result = subprocess.run(["git", "-C", str(REPO), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise ReportError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def load(path):
    try:
        document = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    for key in ["library", "cells", "checks", "stripped", "findings"]:
        if key not in document:
            raise ReportError(f"{path}: no {key}")
    if document["checks"] != CHECKS:
        raise ReportError(f"{path}: checks {document['checks']}, not {CHECKS}")
    return document


def kind(finding):
    """The message with names and numbers taken out, so that findings of one kind count together."""
    message = finding["message"]
    message = re.sub(r"sky130_fd_sc_hdl?l?__\S+|aon33__\S+", "CELL", message)
    message = re.sub(r"(pin|label|labelled) (?!shape\b)\S+", r"\1 P", message)
    message = re.sub(r"(?<![\w.])-?\d+(\.\d+)?(?![\w.])", "N", message)
    message = re.sub(r"(, and N (pairs|rows of three) with the same profiles)$", "", message)
    message = message.split(": CELL")[0]
    return f"{finding['check']}: {message}"


def timing(path):
    """Rows of audit_time.sh: wall, user and system seconds, peak resident KiB (GNU time's %M) and findings."""
    rows = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}")
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            wall, user, system = (float(value) for value in fields[1:4])
            rows[fields[0]] = {"wall": wall, "user": user, "system": system, "cpu": user + system, "peak": int(fields[4]), "findings": int(fields[5])}
        except ValueError:
            raise ReportError(f"{path}:{number}: unreadable timing row, not tool wall_s user_s system_s peak_KiB findings: {line}")
    for tool in ["perimetercheck", "sky130A_mr.drc"]:
        if tool not in rows:
            raise ReportError(f"{path}: no row for {tool}")
    return rows


def abutment_rows(audit, library):
    """abutment findings by layer, rule, measure and kind."""
    rows = collections.Counter()
    for finding in audit["findings"]:
        if finding["check"] != "abutment":
            continue
        match = re.match(r"(merged|summed) \S+ (\w+) of \S+ um below (\S+) relaxed", finding["message"])
        if not match:
            raise ReportError(f"{library}: abutment finding without a rule: {finding['message']}")
        how = "located pair" if match.group(1) == "merged" else "summarised row"
        rows[(finding["layer"], match.group(3), match.group(2), how)] += 1
    return rows


def minimum_rows(audit, library):
    """minimum_edges rows by layer, rule and class, with their pairs and rows."""
    rows = collections.defaultdict(lambda: [0, 0])
    for finding in audit["findings"]:
        if finding["check"] != "minimum_edges":
            continue
        count, rule = finding.get("count"), finding.get("rule")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ReportError(f"{library}: minimum_edges row without a count: {finding['message']}")
        if not rule:
            raise ReportError(f"{library}: minimum_edges row without a rule: {finding['message']}")
        match = MINIMUM_ROW.match(finding["message"])
        if not match or match.group(2).split()[0] != rule:
            raise ReportError(f"{library}: minimum_edges row whose class cannot be read: {finding['message']}")
        across, title, level, minimum, relaxed = match.groups()
        where = "across abutment" if across else "in the cell"
        row = rows[(finding["layer"], title, minimum, relaxed, f"{level} the kit minimum", where)]
        row[0] += count
        row[1] += 1
    return rows


def most(counts, heading):
    """The ten cells with the highest counts, as a table."""
    lines = ["", f"| cell | {heading} |", "|---|---|"]
    for cell, count in sorted(counts.items(), key=lambda item: (-item[1], item[0]))[:10]:
        lines.append(f"| {cell} | {count} |")
    return lines


def ratio(numerator, denominator, what):
    if denominator <= 0:
        raise ReportError(f"{what} {numerator:.2f} and {denominator:.2f} give no ratio")
    return numerator / denominator


def run_time(times):
    audit, deck = times["perimetercheck"], times["sky130A_mr.drc"]
    lines = [
        "",
        "## Run time on the hd library",
        "",
        "Both tools ran one after the other in one run of `studies/qa/audit_time.sh`, pinned to two cores. The deck ran "
        "with `feol`, `beol` and `offgrid` on and two threads, on a wrapper cell that places every hd cell once, 5 um apart. "
        "The two do different work: the deck judges the kit's rules inside each cell, and perimetercheck judges tracks, "
        "abstracts and abutment between cells. perimetercheck runs a worker a cell and a worker a rule layer on the cores it is given. "
        "CPU time is user and system time together, and the peak memory is the largest resident set that GNU time gives.",
        "",
        "| tool | wall, s | user, s | system, s | CPU, s | peak memory, MiB | findings |",
        "|---|---|---|---|---|---|---|",
    ]
    for tool, row in [("perimetercheck", audit), ("sky130A_mr.drc", deck)]:
        lines.append(f"| {tool} | {row['wall']:.2f} | {row['user']:.2f} | {row['system']:.2f} | {row['cpu']:.2f} | {row['peak'] / 1024:.0f} | {row['findings']} |")
    wall = ratio(deck["wall"], audit["wall"], "wall times")
    cpu = ratio(deck["cpu"], audit["cpu"], "CPU times")
    lines += [
        "",
        f"The deck's wall time over the audit's is {wall:.1f}, and its CPU time over the audit's is {cpu:.1f}. The deck kept "
        f"{ratio(deck['cpu'], deck['wall'], 'deck times'):.1f} cores busy on average and the audit "
        f"{ratio(audit['cpu'], audit['wall'], 'audit times'):.1f}, each given two cores and the deck two threads. The wall-time "
        "ratio counts how many of those cores each tool keeps busy as well as the work that it does, and the CPU-time ratio "
        "compares the work alone. The goal is a wall-time ratio of at least 10 on two "
        "cores, a benchmark figure of this run and not a test.",
        "",
    ]
    return lines


def report(build):
    audits = {short: load(build / f"{library}.json") for library, short in LIBRARIES}
    times = timing(build / "time/audit_time.txt")
    abutment = {short: abutment_rows(audits[short], library) for library, short in LIBRARIES[1:]}
    minimum = {short: minimum_rows(audits[short], library) for library, short in LIBRARIES[1:]}
    commit = git("rev-parse", "--short", "HEAD")
    dirty = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if not line.endswith("reports/qa_audit.md")]
    if dirty:
        raise ReportError(f"the work tree differs from {commit}, so the run would name no commit: {dirty[0]}")

    lines = [
        "Generated by studies/qa/audit_report.py from `make audit` and `bash studies/qa/audit_time.sh` at commit "
        f"{commit}; rerun both and this script after a change to perimetercheck or a library description.",
        "",
        "# QA audit of aon33, hd and hdll",
        "",
        "perimetercheck ran its `grid`, `lef`, `abutment`, `contacts` and `minimum_edges` checks on each library as "
        "`make audit` runs them. aon33 must have no finding. The kit libraries are read where they lie under `PDK_ROOT`, "
        "and their findings are reported. Each row counts findings and, after the slash, the cells that hold them. "
        "A `minimum_edges` finding of hd and hdll is a row that stands for every pair of edges of one cell, rule and class.",
        "",
        "| library | cells | LEF statements stripped | grid | lef | abutment | contacts | minimum_edges |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for library, short in LIBRARIES:
        audit = audits[short]
        cells = {check: {finding["cell"] for finding in audit["findings"] if finding["check"] == check} for check in CHECKS}
        counts = {check: sum(1 for finding in audit["findings"] if finding["check"] == check) for check in CHECKS}
        columns = " | ".join(f"{counts[check]} / {len(cells[check])}" for check in CHECKS)
        lines.append(f"| {library} | {audit['cells']} | {len(audit['stripped'])} | {columns} |")

    for library, short in LIBRARIES[1:]:
        kinds = collections.Counter(kind(finding) for finding in audits[short]["findings"] if finding["check"] in STANDING)
        lines += [
            "",
            f"## Findings of {library} by kind",
            "",
            "This table counts the findings of `grid`, `lef` and `abutment`. Those of `contacts` and `minimum_edges` have "
            "sections of their own.",
            "",
            "| count | check and finding |",
            "|---|---|",
        ]
        for text, count in kinds.most_common(12):
            lines.append(f"| {count} | {text} |")
        rest = sum(kinds.values()) - sum(count for _, count in kinds.most_common(12))
        if rest:
            lines.append(f"| {rest} | {len(kinds) - 12} other kinds |")

    for library, short in LIBRARIES[1:]:
        rows = abutment[short]
        cells = collections.Counter(finding["cell"] for finding in audits[short]["findings"] if finding["check"] == "abutment")
        lines += [
            "",
            f"## abutment of {library} by layer and rule",
            "",
            "Band layers (wells, implants and npc) are measured in located pairs, each finding with the count of pairs that "
            "share its profiles. The other rule layers are summarised: one row for each cell edge, layer and rule, from the "
            "sum of the two cells' least clearances and from the reach of a partner's unshadowed edge shapes.",
            "",
            "| layer | rule | measure | kind | findings |",
            "|---|---|---|---|---|",
        ]
        for (layer, rule, measure, how), count in sorted(rows.items()):
            lines.append(f"| {layer} | {rule} | {measure} | {how} | {count} |")
        lines += most(cells, "abutment findings")

    for library, short in LIBRARIES[1:]:
        pairs = collections.Counter()
        for finding in audits[short]["findings"]:
            if finding["check"] == "minimum_edges":
                pairs[finding["cell"]] += finding["count"]
        lines += [
            "",
            f"## minimum_edges of {library} by rule and class",
            "",
            "Each cell alone is measured on every rule whose relaxed value lies above its kit minimum, and the bands are "
            "also measured across abutment at their minimums. A row stands for the pairs of edges of one cell, rule and "
            "class, at the kit minimum or below it, and the pairs that only abutting cells make have rows of their own. "
            "A pair of facing edges counts once, and so does each pair of corners.",
            "",
            "| layer | rule | minimum, um | relaxed, um | class | where | pairs | rows |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for (layer, rule, least, relaxed, level, where), (count, entries) in sorted(minimum[short].items()):
            lines.append(f"| {layer} | {rule} | {least} | {relaxed} | {level} | {where} | {count} | {entries} |")
        lines += most(pairs, "minimum_edges pairs")

    for library, short in LIBRARIES[1:]:
        findings = [finding for finding in audits[short]["findings"] if finding["check"] == "contacts"]
        kinds = collections.Counter(kind(finding).split(": ", 1)[1] for finding in findings)
        lines += [
            "",
            f"## contacts of {library} by kind",
            "",
            "Each finding is a connection through one cut that has room for a second at the relaxed values, a cut that is "
            "not of the exact size, or a cut that joins nothing.",
            "",
            "| findings | kind |",
            "|---|---|",
        ]
        for text, count in sorted(kinds.items(), key=lambda item: (-item[1], item[0])):
            lines.append(f"| {count} | {text} |")
        lines += most(collections.Counter(finding["cell"] for finding in findings), "contacts findings")

    lines += run_time(times)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(REPO / "build/qa"))
    parser.add_argument("--out", default=str(REPO / "reports/qa_audit.md"))
    arguments = parser.parse_args()
    try:
        text = report(Path(arguments.build))
    except ReportError as error:
        print(f"audit_report: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
