#!/usr/bin/env python3
"""Read energy of the macro, split by supply domain and by part of each block."""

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
from sleep_breakdown import split_supply  # noqa: E402

BENCH = "energy_breakdown"

# Parts, as (name, label, instance patterns). Each split feeds the supply pin of
# its parts through 0 V sources inside one subcircuit. Where every instance
# must belong to a part, a block added later cannot drop out of the sum.
TOP_PARTS = [
    ("core_vdd", "Core on VDD", ["xcore"]),
    ("header", "Header (every VDDP user)", ["xheader"]),
    ("header_driver", "Header gate and driver", ["xhdr_*"]),
    ("clock_buffer", "Clock buffer", ["xclk_*"]),
    ("sequencer", "Sequencer, kit cells", ["xsequencer"]),
    ("access_enable", "Access enable registers and drivers", ["xenable_*"]),
    ("clock_gate_write", "PCLK0 clock gate and its enable", ["xclock_gate", "xclock_gate_enable*"]),
    ("clock_gate_read", "PCLK_READ clock gate", ["xclock_gate_read"]),
    ("clamp_driver", "Clamp gate and driver", ["xclamp_*"]),
    ("periphery", "Periphery VDD pins", ["xperiphery"]),
]

CORE_VDD_PARTS = [
    ("array", "Array cells", ["xcolumn*"]),
    ("q_isolation", "Q isolation and the Q loads", ["xio*"]),
]

HEADER_PARTS = [
    ("predecoder", "Predecoders", ["xpredecoder"]),
    ("core", "Core", ["xcore"]),
    ("control_block", "Control and address latches", ["xperiphery"]),
    ("decap", "VDDP decap", ["xdecap*"]),
]

PERIPHERY_PARTS = [
    ("address_latches", "Address latches", ["xaddress_latch*"]),
    ("control", "Control block", ["xcontrol"]),
]

CONTROL_PARTS = [
    ("access_type", "Access type latches and enables", ["xclamp_inv", "xcen_latch", "xwen_latch",
                                                        "xread_enable*", "xwrite_enable*"]),
    ("release_row", "Write release row", ["xdummy_*"]),
    ("read_release", "Read release row", ["xread_copy_*", "xread_delay*", "xrelease"]),
    ("latch_clock", "Latch clock (LCLK)", ["xlclk_*"]),
    ("data_clock", "Data latch clock (DCLK)", ["xdclk_*"]),
    ("write_enable", "Write enable (WE)", ["xwe_*"]),
    ("read_flag", "Read flag", ["xread_clock", "xread_flag"]),
    ("sample_replica", "Sample replica to SCK", ["xrep_low0", "xrep_low1", "xrep_select", "xrep_pre",
                                                  "xrep_driver*"]),
    ("replica_loads", "Sample replica's dummy loads", ["xrep_*_load*"]),
    ("precharge_control", "Precharge control (PRE_N)", ["xpre_*"]),
]

CONTROL_VDD_PARTS = [
    ("sample_gate", "Sample clock gate", ["xrep_gate"]),
    ("release_cells", "Write release row cells", ["xdummy_cell*"]),
    ("read_release_cells", "Read release row cells", ["xread_copy_cell*"]),
]

PREDECODER_PARTS = [
    ("decoder_clamp", "Decoder CLAMP inverter", ["xclamp_inv"]),
    ("address_predecode", "Unclocked predecoders", ["xpredecode_*"]),
    ("read_predecode", "Read predecode (READ_EN)", ["xread_pre*"]),
    ("read_low", "Clocked read predecoders", ["xread_low*"]),
    ("write_predecode", "Write predecode (WRITE_EN)", ["xwrite_pre*"]),
    ("write_low", "Clocked write predecoders", ["xwrite_low*"]),
]

CORE_PARTS = [
    ("rows", "Row slices", ["xrow*"]),
    ("columns", "Precharge and sense, 16 columns", ["xcolumn*"]),
    ("io", "Column I/O slices", ["xio*"]),
]

# (file, subcircuit, supply, instance paths in the deck, parts, every instance assigned)
SPLITS = [
    ("awaro", "awaro", "VDD", ["xdut"], TOP_PARTS, True),
    ("awaro", "awaro", "VDDP", ["xdut"], HEADER_PARTS, False),
    ("periphery", "periphery", "VDDP", ["xdut.xperiphery"], PERIPHERY_PARTS, True),
    ("control", "control", "VDDP", ["xdut.xperiphery.xcontrol"], CONTROL_PARTS, True),
    ("control", "control", "VDD", ["xdut.xperiphery.xcontrol"], CONTROL_VDD_PARTS, True),
    ("predecoder", "predecoder", "VDDP", ["xdut.xpredecoder"], PREDECODER_PARTS, True),
    ("core", "core", "VDD", ["xdut.xcore"], CORE_VDD_PARTS, True),
    ("core", "core", "VDDP", ["xdut.xcore"], CORE_PARTS, True),
]

NETLIST = "columns, row slices and I/O slices extracted, the rest schematic"

# Parts whose charge is split again below them, so they are left out of the ranking
AGGREGATES = {"header", "periphery", "core_vdd", "predecoder", "core", "control_block", "control"}


def parts():
    """Every part once, as (name, label, sources)."""
    found = []
    for _file, _subckt, _supply, paths, split, _every in SPLITS:
        for name, label, _patterns in split:
            found.append((name, label, [f"v.{path}.v{name}" for path in paths]))
    names = [name for name, _label, _sources in found]
    if len(set(names)) != len(names):
        raise SystemExit("two parts share a name")
    return found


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
    """The energy deck with a measure for each part and each pin, per read."""
    lines = macro_bench.energy()
    cycles = windows(lines)
    start, stop = cycles[0][0], cycles[-1][1]
    reads = len(cycles)
    lines[:2] = [
        "* Read energy by part",
        "* Written by scripts/energy_breakdown.py from the energy deck of benches/macro_bench.py.",
    ]
    for level in sorted({file for file, *_rest in SPLITS}):
        old = f".include $ROOT/spice/{level}.spice"
        if old not in lines:
            raise SystemExit(f"the energy deck has no line '{old}'")
        lines[lines.index(old)] = f".include $ROOT/{folder}/{level}.spice"
    end = lines.index(".end")

    every = parts()
    added = ["", f"* energy of each part and pin per read, mean of {reads} reads, in pJ"]
    added.append(".save i(vdd) " + " ".join(f"i({source})" for _name, _label, sources in every
                                            for source in sources))
    added.append(".meas tran total_charge INTEG i(vdd) " f"FROM={start:g}n TO={stop:g}n")
    added.append(f".meas tran total_pj param='-total_charge / {reads} * vdd * 1e12'")
    worst = macro_bench.worst("min", [f"charge{index + 1}" for index in range(reads)])
    for name, _label, sources in every:
        current = " + ".join(f"i({source})" for source in sources)
        added.append(f"b{name}_current {name}_current 0 V={current}")
        added.append(f".meas tran {name}_charge INTEG v({name}_current) FROM={start:g}n TO={stop:g}n")
        added.append(f".meas tran {name}_pj param='{name}_charge / {reads} * vdd * 1e12'")

        # the same part in the worst read, the one the bench's figure takes
        for index, (first, last) in enumerate(cycles):
            added.append(f".meas tran {name}_charge{index + 1} INTEG v({name}_current) "
                         f"FROM={first:g}n TO={last:g}n")
        terms = [f"({worst} == charge{index + 1} ? {name}_charge{index + 1} : 0)" for index in range(reads)]
        added.append(f".meas tran {name}_worst_pj param='({' + '.join(terms)}) * vdd * 1e12'")
    for pin in pins(lines):
        added.append(f".meas tran pin_{pin}_energy INTEG par('-v({pin}_source) * i(v{pin})') "
                     f"FROM={start:g}n TO={stop:g}n")
        added.append(f".meas tran pin_{pin}_pj param='pin_{pin}_energy / {reads} * 1e12'")
    return lines[:end] + added + lines[end:]


def split_levels():
    """The levels of the macro with every split applied, by file name."""
    texts = {}
    for file, subckt, supply, _paths, split, every in SPLITS:
        text = texts.get(file) or (ROOT / "spice" / f"{file}.spice").read_text()
        texts[file] = split_supply(text, subckt, split, every, supply=supply)
    return texts


def write_case(out):
    folder = out / "deck"
    folder.mkdir(parents=True, exist_ok=True)
    relative = folder.relative_to(ROOT)
    for file, text in split_levels().items():
        (folder / f"{file}.spice").write_text(text)
    (folder / f"{BENCH}.sp").write_text("\n".join(deck(relative)) + "\n")

    # The sign-off configuration is included whole, so the run sees the same
    # corners, models and extracted column as the energy bench does.
    (folder / "awaro.toml").write_text(
        'include = "signoff/awaro.toml"\n\n'
        f'[[bench]]\nname = "{BENCH}"\ndeck = "{relative}/{BENCH}.sp"\nminutes = 30\n'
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
    names = [name for name, _label, _sources in parts()]
    needed = [f"{name}_pj" for name in names] + [f"{name}_worst_pj" for name in names]
    needed += ["total_pj", "read_energy_pj", "energy_read_bits"]
    missing = [name for name in needed if name not in values]
    if not any(name.startswith("pin_") and name.endswith("_pj") for name in values):
        missing.append("pin_*_pj")
    if missing:
        raise SystemExit(f"{run_log}: no value for {', '.join(missing)}")
    return values


def total(values, suffix):
    return values["total_pj"] if suffix == "pj" else values["read_energy_pj"]


def ranking(values, suffix="worst_pj"):
    """(label, pJ) of every part that is not split further, largest first, then
    what no part takes and the total.

    `suffix` picks the worst read ("worst_pj") or the mean read ("pj").
    """
    labels = {name: label for name, label, _sources in parts()}
    leaves = [(labels[name], values[f"{name}_{suffix}"]) for name in labels if name not in AGGREGATES]

    # The periphery's VDD pins outside the two named parts
    inner = sum(values[f"{name}_{suffix}"] for name, _label, _patterns in CONTROL_VDD_PARTS)
    leaves.append(("Other periphery VDD pins", values[f"periphery_{suffix}"] - inner))
    leaves.sort(key=lambda row: -row[1])

    assigned = sum(values[f"{name}_{suffix}"] for name, _label, _patterns in TOP_PARTS)
    return leaves + [("Not assigned", total(values, suffix) - assigned), ("Total from VDD", total(values, suffix))]


def domains(values, suffix="pj"):
    """(label, pJ) of the supply domains, with the header's users below it."""
    table = []
    for name, label, _patterns in TOP_PARTS:
        table.append((label, values[f"{name}_{suffix}"]))
        inner_parts = {"header": HEADER_PARTS, "core_vdd": CORE_VDD_PARTS}.get(name, [])
        table += [(f"    {inner}", values[f"{part}_{suffix}"]) for part, inner, _patterns in inner_parts]
    assigned = sum(values[f"{name}_{suffix}"] for name, _label, _patterns in TOP_PARTS)
    table.append(("Not assigned", total(values, suffix) - assigned))
    table.append(("Total from VDD", total(values, suffix)))
    if suffix == "pj":
        pins_total = sum(value for name, value in values.items() if name.startswith("pin_") and name.endswith("_pj"))
        table.append(("Input pins' sources", pins_total))
    return table


def largest(values, count=3):
    """The `count` largest parts of the worst read."""
    return [row for row in ranking(values) if row[0] not in ("Not assigned", "Total from VDD")][:count]


def table(title, header, rows):
    width = max(len(label) for label, *_cells in rows + [(header[0],)])
    rule = f"{'=' * width}" + "".join(f"  {'=' * 10}" for _cell in header[1:])
    lines = [title, "", rule, f"{header[0]:<{width}}" + "".join(f"  {cell:>10}" for cell in header[1:]), rule]
    for label, *cells in rows:
        lines.append(f"{label:<{width}}" + "".join(f"  {cell:>10}" for cell in cells))
    return lines + [rule]


def summary(values, corner, commit):
    worst = dict(domains(values, "worst_pj"))
    rows = [(label, f"{energy:.3f} pJ", f"{worst[label]:.3f} pJ" if label in worst else "")
            for label, energy in domains(values)]
    where = f"{BENCH} at {corner}, commit {commit} ({NETLIST})"
    lines = table(f"Read energy by domain, {where}", ["Domain", "Mean read", "Worst read"], rows)
    mean = dict(ranking(values, "pj"))
    rows = [(label, f"{energy:.3f} pJ", f"{mean[label]:.3f} pJ") for label, energy in ranking(values)]
    lines += [""] + table(f"Parts ranked by their share of the worst read, {where}",
                          ["Part", "Worst read", "Mean read"], rows)
    three = ", ".join(f"{label} {energy:.3f} pJ" for label, energy in largest(values))
    lines += ["", f"Worst read from VDD (read_energy_pj): {values['read_energy_pj']:.3f} pJ at {corner}; "
                  f"largest parts: {three}; words read correctly: {values['energy_read_bits']:.0f} bits."]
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
