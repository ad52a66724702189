"""usage: python3 tests/sdf_delay.py WORK [--sdf SDF]

Times the inv_1, buf_2, inv_1 chain of tests/cases/sdf in OpenSTA at tt, writes its SDF into WORK, annotates that
SDF (or the one given) onto the chain in Icarus and compares the two delays of each output edge.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

LIMIT = 2.0  # ps
LIBERTY = "lib/aon33__tt_025C_3v30.lib"
NETLIST = "tests/cases/sdf/chain.v"
BENCH = "tests/cases/sdf/chain_bench.v"
MODELS = ["verilog/aon33__inv_1.v", "verilog/aon33__buf_2.v"]

TIMING = """\
read_liberty {liberty}
read_verilog {netlist}
link_design chain
set_input_transition 0.3 [get_ports a]
set_load 0.01 [get_ports y]
report_checks -unconstrained -rise_to y -digits 4
report_checks -unconstrained -fall_to y -digits 4
write_sdf -divider . -no_timestamp -digits 4 {sdf}
"""

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def fail(message):
    print(f"sdf_delay: {message}", file=sys.stderr)
    sys.exit(1)


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not on PATH")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        fail(f"{command[0]} failed with status {result.returncode}:\n{output}")
    return output


def opensta(work):
    script = work / "chain.tcl"
    script.write_text(TIMING.format(liberty=Path(LIBERTY).resolve(), netlist=Path(NETLIST).resolve(),
                                    sdf=work / "chain.sdf"))
    report = run(["sta", "-no_init", "-no_splash", "-exit", str(script)])

    # the output port's line of each path, in ns
    delays = {}
    for line in report.splitlines():
        match = re.fullmatch(r"\s*-?[0-9.]+\s+([0-9.]+) ([v^]) y \(out\)", line)
        if match:
            edge = "rise" if match[2] == "^" else "fall"
            if edge in delays:
                fail(f"the OpenSTA report has two {edge} paths to y")
            delays[edge] = float(match[1]) * 1000
    for edge in ("rise", "fall"):
        if edge not in delays:
            fail(f"the OpenSTA report has no {edge} path to y:\n{report}")
    return delays


def unit(text, source):
    match = re.fullmatch(r"([0-9.]+)\s*([munpf]?s)", text.strip())
    if not match:
        fail(f"{source}: unreadable time unit {text.strip()}")
    return float(match[1]) * UNITS[match[2]]


def check_units(sdf):
    # Icarus reads every SDF value in the time unit of the cell's module and ignores the TIMESCALE entry
    try:
        text = Path(sdf).read_text()
    except OSError:
        fail(f"cannot read SDF {sdf}")
    timescale = re.search(r"\(TIMESCALE\s+([^)]*)\)", text)
    stated = timescale[1].strip() if timescale else "1ns by default"
    sdf_unit = unit(timescale[1], sdf) if timescale else 1e-9
    for model in MODELS:
        declared = re.search(r"`timescale\s+([^/]+)/", Path(model).read_text())
        if not declared:
            fail(f"{model}: no `timescale")
        if not math.isclose(unit(declared[1], model), sdf_unit):
            fail(f"the SDF time unit is {stated}, the unit of {model} is {declared[1].strip()}")


def compile_bench(work):
    image = work / "chain.vvp"

    # OpenSTA leaves the typical value of each triple empty, so the maximum is taken
    run(["iverilog", "-gspecify", "-ginterconnect", "-Tmax", "-o", str(image), BENCH, NETLIST, *MODELS])
    return image


def simulate(image, sdf):
    arguments = [f"+sdf={Path(sdf).resolve()}"] if sdf else []
    output = run(["vvp", "-n", str(image), "-sdf-warn", *arguments])

    complaints = [line for line in output.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)]
    if complaints:
        fail(f"Icarus did not annotate {sdf} cleanly:\n" + "\n".join(complaints))
    found = re.findall(r"^delay rise ([0-9.]+) fall ([0-9.]+) ps$", output, re.MULTILINE)
    if len(found) != 1:
        fail(f"the testbench printed {len(found)} delay lines:\n{output}")
    return {"rise": float(found[0][0]), "fall": float(found[0][1])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path)
    parser.add_argument("--sdf", type=Path)
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    reference = opensta(work)
    sdf = arguments.sdf or work / "chain.sdf"
    check_units(sdf)
    image = compile_bench(work)
    annotated = simulate(image, sdf)
    unannotated = simulate(image, None)

    for name, delays in (("OpenSTA", reference), ("Icarus with SDF", annotated), ("Icarus specify only", unannotated)):
        print(f"{name:20} rise {delays['rise']:6.1f} fall {delays['fall']:6.1f} ps")

    # rounded to the 0.1 ps that both tools print, so that a difference of exactly 2 ps passes
    misses = []
    for edge in ("rise", "fall"):
        apart = round(abs(annotated[edge] - reference[edge]), 1)
        if apart > LIMIT:
            misses.append(f"{edge}: Icarus {annotated[edge]:.1f} ps, OpenSTA {reference[edge]:.1f} ps, "
                          f"{apart:.1f} ps apart")
    if misses:
        fail(f"{sdf} gives delays more than {LIMIT:g} ps from OpenSTA's\n" + "\n".join(misses))
    print(f"sdf_delay: rise and fall within {LIMIT:g} ps of OpenSTA")


if __name__ == "__main__":
    main()
