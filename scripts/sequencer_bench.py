#!/usr/bin/env python3
"""Run the sequencer's Icarus testbench on the RTL and on the routed netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_FILES = [ROOT / "tb" / "awaro_seq_tb.sv", ROOT / "tb" / "awaro_seq_ref.sv", ROOT / "tb" / "awaro_always_on.sv"]
FIGURES = ("checks", "failures", "unknown_outputs")
FAIL_LINES_SHOWN = 5


class BenchError(Exception):
    pass


def kit_models():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit cell model {model} not found")
    return models


def run_tool(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} could not run: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def parse_figures(text, source):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{source}: expected one '{name} = N' line, found {len(found)}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError(f"{source}: the bench made no checks")
    return figures


def run_bench(design, work, label, cycles=None):
    """Compile and run the bench on one design file, return its figures."""
    design = Path(design)
    if not design.is_file():
        raise BenchError(f"design {design} not found")
    for path in BENCH_FILES:
        if not path.is_file():
            raise BenchError(f"bench file {path} not found")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{label}.vvp"

    # Compile against the kit cell models
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
               "-s", "awaro_seq_tb", "-o", str(image)]
    command += [str(path) for path in BENCH_FILES] + [str(design)]
    for model in kit_models():
        command += ["-l", str(model)]
    run_tool(command, work / f"{label}_compile.log")

    command = ["vvp", "-n", str(image)]
    if cycles is not None:
        command.append(f"+cycles={cycles}")
    output = run_tool(command, work / f"{label}.log")
    if "$finish called" not in output:
        raise BenchError(f"{label}: the simulation stopped before the end of the bench")
    figures = parse_figures(output, label)
    figures["fail_lines"] = [line for line in output.splitlines()
                             if line.startswith(("FAIL", "BENCH ERROR"))]
    return figures


def print_figures(figures, prefix=""):
    # Failed checks go to stderr, so that nothing in them reads as a figure
    for line in figures["fail_lines"][:FAIL_LINES_SHOWN]:
        print(f"{prefix or 'rtl_'}bench: {line}", file=sys.stderr)
    print(f"{prefix}failures = {figures['failures']}")
    print(f"{prefix}unknown_outputs = {figures['unknown_outputs']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "awaro_seq.sv"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "flow" / "results" / "sky130hd" /
                                                 "awaro_seq" / "base" / "6_final.v"),
                        help="gate-level netlist run as well, figures prefixed routed_")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR",
                                                         str(ROOT / "build" / "sequencer_bench")))
    parser.add_argument("--cycles", type=int, help="random cycles, the bench's own count if unset")
    args = parser.parse_args()

    try:
        rtl = run_bench(args.rtl, args.work, "rtl", args.cycles)
        routed = run_bench(args.netlist, args.work, "routed", args.cycles)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"checks = {rtl['checks']}")
    print_figures(rtl)
    print_figures(routed, "routed_")
    return 0


if __name__ == "__main__":
    sys.exit(main())
