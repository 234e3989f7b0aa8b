#!/usr/bin/env python3
"""Latest SLEEP edge after CLK rise at which the routed sequencer still steps at that cycle's fall."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "awaro.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# The bench edge is 5 ns after the rise at 160 ns, and the fall under test is
# at 175 ns. A step at the next fall shows at 225 ns or later.
SPECIFIED_NS = 5.0
RISE_NS = 160.0
LATE_NS = 215.0
STEP_NS = 0.25

# READY edge at the step, and SLEEP before its edge
CASES = {
    "entry": ("fall", 0),
    "wake": ("rise", 1),
}


class MarginError(Exception):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {MODELS}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
        "models_capacitors")]
    lines += [f".include {MODELS}/corners/{process}.spice",
              f".include {MODELS}/corners/{process}/specialized_cells.spice",
              f".include {MODELS}/rescap/{rescap}.spice",
              f".include {MODELS}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}"]
    return lines


def deck(corner, netlist, case, offset):
    """Reset released after the first rise, SLEEP held until its edge at RISE_NS + offset."""
    vdd = corner["vdd"]
    edge, sleep_before = CASES[case]
    before, after = (vdd, 0) if sleep_before else (0, vdd)
    start = RISE_NS + offset - 0.5
    lines = [f"* sequencer alone at {corner['name']}, {case} with SLEEP {offset} ns after the rise"]
    lines += header(corner)
    lines += [
        f".include {CELLS}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)",
        "rclk clk_source clk 1k",
        f"vrst_n rst_n_source 0 PWL(0 0 14.5n 0 15.5n {vdd})",
        "rrst_n rst_n_source rst_n 1k",
        f"vsleep sleep_source 0 PWL(0 {before} {start}n {before} {start + 1}n {after})",
        "rsleep sleep_source sleep 1k",
        "xsequencer clk rst_n sleep hdr_n clamp clk_en ready vdd vss awaro_seq",
        "chdr_n hdr_n 0 20f",
        "cclk_en clk_en 0 20f",
        "cclamp clamp 0 5f",
        "cready ready 0 10f",
        # A SLEEP edge near the fall can leave a flop slow to resolve, and
        # without a step limit ngspice then stopped on a too small timestep.
        ".tran 0.02n 240n 0 0.05n",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran ready_step when v(ready)={vdd / 2} {edge}=1 td={RISE_NS}n",
        f"meas tran ready_start find v(ready) at={RISE_NS}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def steps_at_fall(corner, netlist, case, offset, work):
    """True if READY moves at the fall of the cycle in which SLEEP changed."""
    name = f"{corner['name']}_{case}_{offset:.2f}"
    path = work / f"{name}.sp"
    path.write_text(deck(corner, netlist, case, offset))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True,
                                timeout=600, env=environment, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MarginError(f"ngspice could not run {path}: {error}")
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MarginError(f"ngspice exited with {result.returncode}, see {log}")

    # READY must rest at its old level before the edge, or the deck is wrong
    start = re.search(r"^ready_start\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if not start:
        raise MarginError(f"no ready_start in {log}")
    awake_before = float(start.group(1)) > corner["vdd"] / 2
    if awake_before != (case == "entry"):
        raise MarginError(f"READY is not at its level before the SLEEP edge, see {log}")

    step = re.search(r"^ready_step\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    return bool(step) and float(step.group(1)) * 1e9 < LATE_NS


def latest_offset(corner, netlist, case, work):
    """Bisect between the specified edge and 5 ns after the fall, to STEP_NS."""
    if not steps_at_fall(corner, netlist, case, SPECIFIED_NS, work):
        raise MarginError(f"{corner['name']} {case}: no step at the fall with SLEEP "
                          f"{SPECIFIED_NS} ns after the rise")
    good, bad = SPECIFIED_NS, SPECIFIED_NS + 15.0
    if steps_at_fall(corner, netlist, case, bad, work):
        raise MarginError(f"{corner['name']} {case}: steps even with SLEEP 5 ns after the fall")
    while bad - good > STEP_NS:
        middle = (good + bad) / 2
        if steps_at_fall(corner, netlist, case, middle, work):
            good = middle
        else:
            bad = middle
    return good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "awaro_seq.spice"))
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "sf_cold", "fs_hot"])
    parser.add_argument("--work", default=str(ROOT / "build" / "sequencer_margin"))
    args = parser.parse_args()
    netlist = Path(args.netlist).resolve()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not netlist.is_file():
            raise MarginError(f"netlist {netlist} not found")
        table = corners()
        for name in args.corners:
            if name not in table:
                raise MarginError(f"no corner {name} in {LIMITS}")
            for case in CASES:
                latest = latest_offset(table[name], netlist, case, work)
                print(f"sleep_{case}_margin_{name}_ns = {latest - SPECIFIED_NS:.2f}")
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
