#!/usr/bin/env python3
"""usage: python3 studies/header/cross_check.py OUT [--judge]

Holds three figures of the wake bench of aon33__header_single to hand figures from DC runs, each at one corner of
the library. With --judge, the logs already in OUT are judged and nothing is run.

The charge and the steady drop are checked at ss, 3.00 V and 100 C. The wake is slowest there, so the 13.2 kohm
load takes its largest share of the charge, and the drop is closest to its limit. The peak is checked at ff, 3.60 V
and -40 C, where the switch is strongest and the inrush limit of the staged header is set.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import wake_skewed
from wake_skewed import ROOT, StudyError

LOAD_PF = 2.0
LEVEL = 0.95
LOAD_MA = 0.25

SCHEMATIC = ROOT / "cells/aon33__header_single.spice"
DC_DECKS = ROOT / "studies/header"


@dataclass(frozen=True)
class Run:
    name: str
    corner: str
    deck: Path
    extracted: bool


RUNS = [
    Run("bench_ss", "ss_100C_3v00", wake_skewed.DECK, True),
    Run("resistance_ss", "ss_100C_3v00", DC_DECKS / "on_resistance.sp", True),
    Run("bench_ff", "ff_n40C_3v60", wake_skewed.DECK, True),
    Run("finger_ff", "ff_n40C_3v60", DC_DECKS / "finger_current.sp", False),
]


@dataclass(frozen=True)
class Check:
    name: str
    low: float
    high: float
    reason: str


# the ratio of the bench's figure to the hand figure must lie within low and high
CHARGE = Check("charge", 0.90, 1.10, "within 10%")
DROP = Check("drop", 0.95, 1.05, "within 5%, the triode curvature at 90 mV being about 2%")
# the hand figure is the bare device at full drive. When the 1 ns gate ramp ends, VVPWR has already risen by
# about a volt, which lowers the current by a few percent, and the extracted contacts and straps (about 35 ohm,
# the drop check's resistance less the devices') take about 0.2 V of drive at 6 mA, some 10% more. The gate's
# own coupling can add a few percent.
PEAK = Check("peak", 0.80, 1.03, "20% under and 3% over, for the gate ramp and the wiring")


def hand_charge(vdd, resistor_pC, gate_pC):
    """pC into the load capacitance up to 95% of VDD, into the load resistor, and from the gate."""
    # the gate's share is a few percent, inside the tolerance, so a wrong sign is caught here
    if resistor_pC <= 0 or gate_pC <= 0:
        raise StudyError(f"the resistor's {resistor_pC:g} pC and the gate's {gate_pC:g} pC must both be positive")
    return LOAD_PF * LEVEL * vdd + resistor_pC + gate_pC


def hand_drop(resistance_ohm):
    """mV across the switch at the load current, from its small-signal resistance."""
    return resistance_ohm * LOAD_MA


def hand_peak(saturated_uA_per_um, width_um):
    """mA of the whole switch, saturated."""
    return saturated_uA_per_um * width_um / 1000


def switch_width(path):
    """um of the schematic's switch, its finger width times its count."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror})") from None
    switches = re.findall(r"(?im)^m\S*\s.*pfet_g5v0d10v5\b(.*)$", text)
    if len(switches) != 1:
        raise StudyError(f"{path} holds {len(switches)} switch devices, expected one")
    sizes = dict(re.findall(r"(?i)\b([wlm])\s*=\s*([0-9.]+)", switches[0]))
    if "w" not in sizes or "m" not in sizes:
        raise StudyError(f"{path}: the switch has no w or no m")
    return float(sizes["w"]) * int(sizes["m"])


def ratio(measured, hand):
    if hand <= 0:
        raise StudyError(f"a hand figure of {hand:g} gives no ratio")
    return measured / hand


def within(check, measured, hand):
    return check.low <= ratio(measured, hand) <= check.high


def corners(config):
    found = {corner["name"]: corner for corner in config.get("corner", [])}
    if missing := sorted({run.corner for run in RUNS} - set(found)):
        raise StudyError(f"the configuration has no corner {', '.join(missing)}")
    return {name: wake_skewed.Point(corner["process"], corner["vdd"], corner["temp"]) for name, corner in found.items()}


def results(folder, points, width_um):
    """[(check, corner, measured, hand)] from the logs of every run."""
    logs, problems = {}, []
    for run in RUNS:
        try:
            logs[run.name] = wake_skewed.read_log(folder / run.name / "run.log")
        except StudyError as error:
            problems.append(f"{run.name}: {error}")
    if problems:
        raise StudyError("; ".join(problems))

    def figure(run, name):
        try:
            return logs[run][name.lower()]
        except KeyError:
            raise StudyError(f"{run}: no figure {name}") from None

    vdd = points["ss_100C_3v00"].vdd
    return [
        (CHARGE, "ss_100C_3v00", figure("bench_ss", "charge_first_pC"),
         hand_charge(vdd, figure("bench_ss", "resistor_charge_first_pC"), figure("bench_ss", "gate_charge_first_pC"))),
        (DROP, "ss_100C_3v00", figure("bench_ss", "drop_mV"), hand_drop(figure("resistance_ss", "resistance_ohm"))),
        (PEAK, "ff_n40C_3v60", figure("bench_ff", "peak_first_mA"),
         hand_peak(figure("finger_ff", "saturated_uA_per_um"), width_um)),
    ]


def judge(folder, points, width_um):
    found = results(folder, points, width_um)
    misses = 0
    print("| check | corner | bench | hand | ratio | allowed |")
    print("|---|---|---|---|---|---|")
    for check, corner, measured, hand in found:
        print(f"| {check.name} | {corner} | {measured:.4g} | {hand:.4g} | {ratio(measured, hand):.3f} | "
              f"{check.low:g} to {check.high:g} |")
    for check, corner, measured, hand in found:
        if not within(check, measured, hand):
            print(f"miss: {check.name} at {corner}: bench {measured:.4g} against hand {hand:.4g}, ratio "
                  f"{ratio(measured, hand):.3f} outside {check.low:g} to {check.high:g} ({check.reason})")
            misses += 1
    print(f"cross_check: {len(found)} checks, {misses} misses")
    return misses


def main():
    parser = argparse.ArgumentParser(description="hand cross-checks of the wake bench")
    parser.add_argument("out", type=Path)
    parser.add_argument("--judge", action="store_true", help="judge the logs in OUT and run nothing")
    parser.add_argument("--config", type=Path, default=wake_skewed.CONFIG)
    parser.add_argument("--netlist", type=Path, default=wake_skewed.NETLIST)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    arguments = parser.parse_args()
    failed = 0
    try:
        config = wake_skewed.load_config(arguments.config)
        points = corners(config)
        if not arguments.judge:
            options = wake_skewed.spice_options(config)
            models = wake_skewed.kit_file()
            wake_skewed.check_sections(models, sorted({points[run.corner].section for run in RUNS}))
            if not arguments.netlist.is_file():
                raise StudyError(f"no extracted netlist {arguments.netlist}")
            out = arguments.out.resolve()
            jobs = [(out / run.name, wake_skewed.deck_text(
                f"aon33__header_single cross-check {run.name}", points[run.corner], models, options, run.deck,
                arguments.netlist.resolve() if run.extracted else None)) for run in RUNS]
            for folder, error in wake_skewed.run_all(jobs).items():
                if error:
                    print(f"cross_check: {folder.name}: {error}", file=sys.stderr)
                    failed += 1
        misses = judge(arguments.out, points, switch_width(arguments.schematic))
    except StudyError as error:
        sys.exit(f"cross_check: {error}")
    return 1 if misses + failed else 0


if __name__ == "__main__":
    sys.exit(main())
