#!/usr/bin/env python3
"""Settled sleep current of the macro, split by supply domain."""

import argparse
import fnmatch
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import macro_bench  # noqa: E402
from crossings import head_commit, log_figures  # noqa: E402

BENCH = "sleep_breakdown"

# Every top-level instance with a VDD pin must fall in one of these, so that a
# block added later cannot drop out of the sum unnoticed.
TOP_DOMAINS = [
    ("core", "Core on VDD", ["xcore"]),
    ("header", "Header, off", ["xheader"]),
    ("header_driver", "Header gate and driver, oai211, inv_1 and ten inv_4", ["xhdr_*"]),
    ("clock_buffer", "Always-on clock buffer, inv_4 and inv_1", ["xclk_*"]),
    ("sequencer", "Sequencer, kit cells", ["xsequencer"]),
    ("access_enable", "Access enable, three registers and their gates", ["xenable_*"]),
    ("clock_gate", "Periphery clock gates, two, and the write clock enable", ["xclock_gate*"]),
    ("clamp_driver", "Clamp gate and driver, nand2 and inv_4", ["xclamp_*"]),
    ("periphery", "Periphery VDD pins", ["xperiphery"]),
]

# VDD users inside the core, which the summary lists in place of its row
CORE_DOMAINS = [
    ("array", "Array, 256 cells", ["xcolumn*"]),
    ("q_isolation", "Q isolation, 16 NOR2", ["xio*"]),
]

CORE_PATH = "xdut.xcore"

# VDD users inside the control block; the rest of the periphery's VDD current
# is reported on its own row
CONTROL_DOMAINS = [
    ("sample_gate", "Sample clock gate", ["xrep_gate"]),
    ("release_cells", "Release rows, 16 write and 4 read cells", ["xdummy_cell*", "xread_copy_cell*"]),
]

CONTROL_PATH = "xdut.xperiphery.xcontrol"

# Windows of the sleep deck with the clock running, by the level of the inputs
CASES = macro_bench.SLEEP_RUNNING
CASE_LABELS = {"low": "Inputs low", "high": "Inputs high"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supply(text, subckt, domains, require_all, supply="VDD"):
    """One subcircuit with each domain's supply pins fed through its own 0 V source."""
    out = []
    inside = False
    used = set()
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
            out.append(line)
            out += [f"v{name} {supply} {supply.lower()}_{name} 0" for name, _label, _patterns in domains]
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0][0] in "xX" and supply in words[1:]:
            domain = next((name for name, _label, patterns in domains
                           if any(fnmatch.fnmatch(words[0], p) for p in patterns)), None)
            if domain is None and require_all:
                raise SystemExit(f"{subckt}: no domain for {words[0]}")
            if domain is not None:
                words = [words[0]] + [f"{supply.lower()}_{domain}" if w == supply else w for w in words[1:]]
                line = " ".join(words)
                used.add(domain)
        out.append(line)
    missing = {name for name, _label, _patterns in domains} - used
    if missing:
        raise SystemExit(f"{subckt}: no instance found for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def sample_gate_unclocked(text):
    pattern = re.compile(r"^(xrep_gate\s+)CLK_B(\s)", re.MULTILINE)
    text, count = pattern.subn(r"\1VSS\2", text)
    if count != 1:
        raise SystemExit("control: xrep_gate is not clocked by CLK_B")
    return text


def window(lines, case):
    """Start and end of one sleep current window, in ns."""
    pattern = rf"\.meas tran vdd_charge_{case} INTEG i\(vdd\) FROM=([\d.]+)n TO=([\d.]+)n"
    for line in lines:
        found = re.match(pattern, line)
        if found:
            return float(found.group(1)), float(found.group(2))
    raise SystemExit(f"the sleep deck has no vdd_charge_{case} measure")


def deck(folder):
    """The sleep deck up to the end of its windows with the clock running, with
    a measure for each domain in each window."""
    lines = macro_bench.sleep()
    windows = {case: window(lines, case) for case in CASES}
    lines[:2] = [
        "* Sleep current by domain",
        "* Written by scripts/sleep_breakdown.py from the sleep deck of benches/macro_bench.py.",
    ]
    for level in ("awaro", "core", "control"):
        old = f".include $ROOT/spice/{level}.spice"
        if old not in lines:
            raise SystemExit(f"the sleep deck has no line '{old}'")
        lines[lines.index(old)] = f".include $ROOT/{folder}/{level}.spice"

    # The stopped clock, the wake and the read come after these windows and do
    # not bear on them, so the run stops at the last one's end.
    last = f".meas tran current_{CASES[-1]}_ua"
    index = next((index for index, line in enumerate(lines) if line.startswith(last)), None)
    if index is None:
        raise SystemExit(f"the sleep deck has no current_{CASES[-1]}_ua measure")
    lines = lines[:index + 1]

    sources = [(name, f"v.xdut.v{name}") for name, _label, _patterns in TOP_DOMAINS]
    sources += [(name, f"v.{CORE_PATH}.v{name}") for name, _label, _patterns in CORE_DOMAINS]
    sources += [(name, f"v.{CONTROL_PATH}.v{name}") for name, _label, _patterns in CONTROL_DOMAINS]
    lines += ["", "* current of each domain over the same windows, in nA"]
    lines.append(".save i(vdd) " + " ".join(f"i({source})" for _name, source in sources))
    for case in CASES:
        start, stop = windows[case]
        seconds = (stop - start) * 1e-9
        for name, source in sources:
            lines.append(f".meas tran {name}_charge_{case} INTEG i({source}) FROM={start:g}n TO={stop:g}n")
            lines.append(f".meas tran {name}_{case}_na param='{name}_charge_{case} / {seconds:g} * 1e9'")
        total = " + ".join(f"{name}_{case}_na" for name, _label, _patterns in TOP_DOMAINS)
        lines.append(f".meas tran domains_{case}_na param='{total}'")
        lines.append(f".meas tran unassigned_{case}_na param='current_{case}_ua * 1e3 "
                     f"- domains_{case}_na - pins_{case}_na'")
    stop = max(finish for _start, finish in windows.values())
    lines += ["", f".tran {macro_bench.STEP_NS:g}n {stop + 1:g}n", ".end"]
    return lines


def write_case(out, case, clocked):
    folder = out / case
    folder.mkdir(parents=True, exist_ok=True)
    relative = folder.relative_to(ROOT)

    awaro = (ROOT / "spice/awaro.spice").read_text()
    core = (ROOT / "spice/core.spice").read_text()
    control = (ROOT / "spice/control.spice").read_text()
    if not clocked:
        control = sample_gate_unclocked(control)
    (folder / "awaro.spice").write_text(split_supply(awaro, "awaro", TOP_DOMAINS, True))
    (folder / "core.spice").write_text(split_supply(core, "core", CORE_DOMAINS, True))
    (folder / "control.spice").write_text(split_supply(control, "control", CONTROL_DOMAINS, False))
    (folder / f"{BENCH}.sp").write_text("\n".join(deck(relative)) + "\n")

    # The sign-off configuration is included whole, so the run sees the same
    # corners, models and extracted column as the sleep bench does.
    (folder / "awaro.toml").write_text(
        'include = "signoff/awaro.toml"\n\n'
        f'[[bench]]\nname = "{BENCH}"\ndeck = "{relative}/{BENCH}.sp"\nminutes = 20\n'
    )
    return folder


def run(folder, corner):
    log = folder / "signoff_sim.log"
    command = ["signoff", "sim", str(folder.relative_to(ROOT) / "awaro.toml"), BENCH,
               "--corner", corner, "--out", str(folder.relative_to(ROOT) / "sim"), "-j", "1"]
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SystemExit(f"signoff sim failed with {status}; see {log}")
    return figures(folder / "sim" / "spec" / BENCH / corner / "run.log")


def figures(run_log):
    values = log_figures(run_log)
    names = [name for name, _label, _patterns in TOP_DOMAINS + CORE_DOMAINS + CONTROL_DOMAINS]
    needed = []
    for case in CASES:
        needed += [f"{name}_{case}_na" for name in names]
        needed += [f"current_{case}_ua", f"pins_{case}_na", f"unassigned_{case}_na"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SystemExit(f"{run_log}: no value for {', '.join(missing)}")
    return values


def summary(values, unclocked, corner, commit):
    """Table of the domains with one column for each parking of the inputs."""
    def column(case):
        total = values[f"current_{case}_ua"] * 1e3
        rows = []
        for name, _label, _patterns in TOP_DOMAINS:
            if name == "core":
                rows += [values[f"{inner}_{case}_na"] for inner, _label, _patterns in CORE_DOMAINS]
            elif name != "periphery":
                rows.append(values[f"{name}_{case}_na"])
        inner = [values[f"{name}_{case}_na"] for name, _label, _patterns in CONTROL_DOMAINS]
        rows += inner + [values[f"periphery_{case}_na"] - sum(inner)]
        rows += [values[f"pins_{case}_na"], values[f"unassigned_{case}_na"], total]
        return rows, total

    labels = []
    for name, label, _patterns in TOP_DOMAINS:
        if name == "core":
            labels += [inner for _name, inner, _patterns in CORE_DOMAINS]
        elif name != "periphery":
            labels.append(label)
    labels += [label for _name, label, _patterns in CONTROL_DOMAINS]
    labels += ["Other periphery VDD pins", "Input pins, by magnitude", "Not assigned",
               "Total (sleep current)"]
    columns = {case: column(case) for case in CASES}

    width = max(len(label) for label in labels + ["Domain"])
    cell = 19
    rule = f"{'=' * width}" + "".join(f"  {'=' * cell}" for _case in CASES)
    lines = [f"Sleep current by domain, {BENCH} at {corner}, commit {commit} (schematic)", "",
             rule, f"{'Domain':<{width}}" + "".join(f"  {CASE_LABELS[case]:>{cell}}" for case in CASES), rule]
    for index, label in enumerate(labels):
        text = f"{label:<{width}}"
        for case in CASES:
            rows, total = columns[case]
            text += f"  {rows[index]:8.1f} nA  {rows[index] / total:6.1%}"
        lines.append(text)
    lines.append(rule)
    if unclocked is not None:
        for case in CASES:
            total = columns[case][1]
            quiet = unclocked[f"current_{case}_ua"] * 1e3
            lines += ["", f"With the sample clock gate's CLK pin on VSS and the {CASE_LABELS[case].lower()}, "
                          f"the total is {quiet:.1f} nA ({total - quiet:.1f} nA less)."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--out", default="build/sleep_breakdown")
    parser.add_argument("--write-only", action="store_true", help="write the decks and stop")
    parser.add_argument("--no-variant", action="store_true",
                        help="skip the second run with the sample clock gate unclocked")
    args = parser.parse_args()

    out = (ROOT / args.out).resolve()
    cases = {"clocked": write_case(out, "clocked", True)}
    if not args.no_variant:
        cases["unclocked"] = write_case(out, "unclocked", False)
    if args.write_only:
        return

    commit = head_commit()

    # Two runs at most, one thread each, since each holds about 3.2 GB
    with ThreadPoolExecutor(2) as pool:
        jobs = {case: pool.submit(run, folder, args.corner) for case, folder in cases.items()}
        results = {case: job.result() for case, job in jobs.items()}

    text = summary(results["clocked"], results.get("unclocked"), args.corner, commit)
    (out / "summary.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
