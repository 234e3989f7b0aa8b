#!/usr/bin/env python3
"""Read energy of the macro, split by supply domain and input pin."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import macro_bench  # noqa: E402
from crossings import head_commit, log_figures  # noqa: E402
from sleep_breakdown import CONTROL_DOMAINS, CONTROL_PATH, TOP_DOMAINS, split_supply  # noqa: E402

BENCH = "energy_breakdown"

# VDDP users below the header; the header's VDD current is their sum
VDDP_DOMAINS = [
    ("decoder", "Row decoder", ["xdecoder"]),
    ("columns", "Precharge and sense, 16 columns", ["xarray*"]),
    ("data_path", "Data latches, write drivers, output registers", ["xdata_*"]),
    ("control_block", "Control and address latches", ["xperiphery"]),
    ("decap", "VDDP decap", ["xdecap*"]),
]

# Table rows: the header carries every VDDP user, the rest of VDD is the
# array and the always-on domain.
GROUPS = [
    ("VDD into the header (VDDP), of which:", ["header"]),
    ("Array cells (VDD)", ["array"]),
    ("Sequencer, kit cells", ["sequencer"]),
    ("Always-on clock buffer", ["clock_buffer"]),
    ("Periphery clock gates, two, and the write clock enable", ["clock_gate"]),
    ("Sample clock gate", ["sample_gate"]),
    ("Release rows, cells", ["release_cells"]),
    ("Q isolation and the Q loads", ["q_isolation"]),
    ("Header and clamp drivers", ["header_driver", "clamp_driver"]),
]


def windows(lines):
    """Read cycles of the energy deck that its energy figure takes, as (start, end) in ns."""
    found = []
    for line in lines:
        match = re.match(r"\.meas tran charge(\d+) INTEG i\(vdd\) FROM=([\d.]+)n TO=([\d.]+)n", line)
        if match:
            found.append((float(match.group(2)), float(match.group(3))))
    if not found:
        raise SystemExit("the energy deck has no charge measure")
    return found


def pins(lines):
    """Input pins of the energy deck, by their sources."""
    names = [match.group(1) for line in lines
             for match in [re.match(r"v(\w+) \1_source 0 ", line)] if match]
    if "clk" not in names:
        raise SystemExit("the energy deck has no clock source")
    return names


def deck(folder):
    """The energy deck with a measure for each domain and each pin, per read."""
    lines = macro_bench.energy()
    cycles = windows(lines)
    start, stop = cycles[0][0], cycles[-1][1]
    reads = len(cycles)
    lines[:2] = [
        "* Read energy by domain",
        "* Written by scripts/energy_breakdown.py from the energy deck of benches/macro_bench.py.",
    ]
    for level in ("awaro", "control"):
        old = f".include $ROOT/spice/{level}.spice"
        if old not in lines:
            raise SystemExit(f"the energy deck has no line '{old}'")
        lines[lines.index(old)] = f".include $ROOT/{folder}/{level}.spice"
    end = lines.index(".end")

    sources = [(name, f"v.xdut.v{name}") for name, _label, _patterns in TOP_DOMAINS + VDDP_DOMAINS]
    sources += [(name, f"v.{CONTROL_PATH}.v{name}") for name, _label, _patterns in CONTROL_DOMAINS]
    added = ["", f"* energy of each domain and pin per read, mean of {reads} reads, in pJ"]
    added.append(".save i(vdd) " + " ".join(f"i({source})" for _name, source in sources))
    added.append(".meas tran total_charge INTEG i(vdd) " f"FROM={start:g}n TO={stop:g}n")
    added.append(f".meas tran total_pj param='-total_charge / {reads} * vdd * 1e12'")
    for name, source in sources:
        added.append(f".meas tran {name}_charge INTEG i({source}) FROM={start:g}n TO={stop:g}n")
        added.append(f".meas tran {name}_pj param='{name}_charge / {reads} * vdd * 1e12'")

    # each domain in the worst read, the one the bench's figure takes
    worst = macro_bench.worst("min", [f"charge{index + 1}" for index in range(reads)])
    for name, source in sources:
        for index, (first, last) in enumerate(cycles):
            added.append(f".meas tran {name}_charge{index + 1} INTEG i({source}) FROM={first:g}n TO={last:g}n")
        terms = [f"({worst} == charge{index + 1} ? {name}_charge{index + 1} : 0)" for index in range(reads)]
        added.append(f".meas tran {name}_worst_pj param='({' + '.join(terms)}) * vdd * 1e12'")
    for pin in pins(lines):
        added.append(f".meas tran pin_{pin}_energy INTEG par('-v({pin}_source) * i(v{pin})') "
                     f"FROM={start:g}n TO={stop:g}n")
        added.append(f".meas tran pin_{pin}_pj param='pin_{pin}_energy / {reads} * 1e12'")
    return lines[:end] + added + lines[end:]


def write_case(out):
    folder = out / "deck"
    folder.mkdir(parents=True, exist_ok=True)
    relative = folder.relative_to(ROOT)
    awaro = (ROOT / "spice/awaro.spice").read_text()
    control = (ROOT / "spice/control.spice").read_text()
    awaro = split_supply(awaro, "awaro", TOP_DOMAINS, True)
    (folder / "awaro.spice").write_text(split_supply(awaro, "awaro", VDDP_DOMAINS, False, supply="VDDP"))
    (folder / "control.spice").write_text(split_supply(control, "control", CONTROL_DOMAINS, False))
    (folder / f"{BENCH}.sp").write_text("\n".join(deck(relative)) + "\n")

    # The sign-off configuration is included whole, so the run sees the same
    # corners, models and extracted column as the energy bench does.
    (folder / "awaro.toml").write_text(
        'include = "signoff/awaro.toml"\n\n'
        f'[[bench]]\nname = "{BENCH}"\ndeck = "{relative}/{BENCH}.sp"\nminutes = 10\n'
    )
    return folder


def run(folder, corner):
    log = folder / f"signoff_sim_{corner}.log"
    out = folder.relative_to(ROOT) / f"sim_{corner}"
    command = ["signoff", "sim", str(folder.relative_to(ROOT) / "awaro.toml"), BENCH,
               "--corner", corner, "--out", str(out), "-j", "1"]
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SystemExit(f"signoff sim failed with {status}; see {log}")
    return figures(ROOT / out / "spec" / BENCH / corner / "run.log")


def figures(run_log):
    values = log_figures(run_log)
    domains = [name for name, _label, _patterns in TOP_DOMAINS + VDDP_DOMAINS + CONTROL_DOMAINS]
    needed = [f"{name}_pj" for name in domains] + [f"{name}_worst_pj" for name in domains]
    needed += ["total_pj", "read_energy_pj", "energy_read_bits"]
    missing = [name for name in needed if name not in values]
    if not any(name.startswith("pin_") and name.endswith("_pj") for name in values):
        missing.append("pin_*_pj")
    if missing:
        raise SystemExit(f"{run_log}: no value for {', '.join(missing)}")
    return values


def rows(values, suffix="pj"):
    """(label, pJ per read) for each group, the pins, the rest and the total.

    `suffix` picks the mean read ("pj") or the worst read ("worst_pj").
    """
    table = []
    for label, names in GROUPS:
        table.append((label, sum(values[f"{name}_{suffix}"] for name in names)))
        if names == ["header"]:
            users = [(f"    {label}", values[f"{name}_{suffix}"]) for name, label, _patterns in VDDP_DOMAINS]
            table += users
    # The periphery's VDD pins are the sample clock gate and the release row
    periphery = values[f"periphery_{suffix}"] - values[f"sample_gate_{suffix}"] - values[f"release_cells_{suffix}"]
    table.append(("Other periphery VDD pins", periphery))
    domains = sum(values[f"{name}_{suffix}"] for name, _label, _patterns in TOP_DOMAINS)
    total = values["total_pj"] if suffix == "pj" else values["read_energy_pj"]
    table.append(("Not assigned", total - domains))
    table.append(("Total from VDD", total))
    if suffix == "pj":
        pins = sum(value for name, value in values.items()
                   if name.startswith("pin_") and name.endswith("_pj"))
        table.append(("Input pins' sources", pins))
    return table


def summary(values, corner, commit):
    mean = rows(values)
    worst = dict(rows(values, "worst_pj"))
    width = max(len(label) for label, _energy in mean + [("Domain", 0)])
    rule = f"{'=' * width}  {'=' * 9}  {'=' * 10}"
    lines = [f"Read energy by domain, {BENCH} at {corner}, commit {commit} (schematic, read columns extracted)",
             "", rule, f"{'Domain':<{width}}  {'Mean read':>9}  {'Worst read':>10}", rule]
    for label, energy in mean:
        other = f"{worst[label]:7.3f} pJ" if label in worst else ""
        lines.append(f"{label:<{width}}  {energy:6.3f} pJ  {other:>10}")
    lines.append(rule)
    lines += ["", f"Worst read from VDD (read_energy_pj): {values['read_energy_pj']:.3f} pJ; "
                  f"words read correctly: {values['energy_read_bits']:.0f} bits."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner to run, tt unless given (repeatable)")
    parser.add_argument("--out", default="build/energy_breakdown")
    parser.add_argument("--write-only", action="store_true", help="write the deck and stop")
    args = parser.parse_args()

    out = (ROOT / args.out).resolve()
    folder = write_case(out)
    if args.write_only:
        return

    commit = head_commit()
    texts = []
    for corner in args.corner or ["tt"]:
        texts.append(summary(run(folder, corner), corner, commit))
    text = "\n".join(texts)
    (out / "summary.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
