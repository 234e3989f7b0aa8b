#!/usr/bin/env python3
"""Wiring capacitance of the self-timed copies in control, from the drawn leaves' extraction."""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ROWS = 16
COLUMNS = 16
LINES = 4
TAPS = ROWS // LINES

# Run of every predecode line from the predecoders to the core's edge, not
# drawn yet, as in spice/predecoder.spice
RUN_FF = 4.6

# Each copy node and its twin in the core: a predecode line of a group, a net
# of the row slice, or a word line (the slice's part and 16 columns' parts).
# The scale is the copy's share of its twin's gate load on that node, so a
# copy stage and its twin keep one delay ratio as the wiring changes. The read
# release copy carries a quarter of a row (one of four rows on its line, an
# inv_1 in place of the word-line driver and the RWLB gate, four cells), and
# its select output drives the same inv_1 as its twin. The dummy write row is
# a whole row. The sample replica has half of its line's other rows and the
# same gates as its twin behind the line.
COPIES = [
    ("read release copy", [
        ("copy_read_low", "read_copy_low_n", ("line", "read_low"), 0.25),
        ("copy_read_select", "read_copy_select", ("net", "read_select"), 1.0),
        ("copy_read_pre", "read_copy_n", ("net", "rwl_n"), 0.25),
        ("copy_read_wl", "read_copy_wl", ("word_line", "RWL"), 0.25),
    ]),
    ("dummy write row", [
        ("copy_dummy_low", "dummy_low_n", ("line", "write_low"), 1.0),
        ("copy_dummy_select", "dummy_select", ("net", "write_select"), 1.0),
        ("copy_dummy_pre", "dummy_n", ("net", "wwl_n"), 1.0),
        ("copy_dummy_wl", "dummy_wl", ("word_line", "WWL"), 1.0),
    ]),
    ("sample replica", [
        ("copy_rep_low", "rep_low_n", ("line", "read_low"), 0.5),
        ("copy_rep_select", "rep_select", ("net", "read_select"), 1.0),
        ("copy_rep_pre", "rep_n", ("net", "rwl_n"), 1.0),
    ]),
]

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[suffix[:1]]


def capacitors(path):
    """Every C element of an extracted netlist, as (net, net, fF)."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            found.append((words[1], words[2], farads(words[3]) * 1e15))
    if not found:
        raise SystemExit(f"{path}: no capacitor")
    return found


class Extraction:
    """Capacitance of each net and of each pair of nets in one leaf."""

    def __init__(self, path):
        self.path = path
        self.nets = {}
        self.pairs = {}
        for first, second, value in capacitors(path):
            for net in (first, second):
                self.nets[net] = self.nets.get(net, 0.0) + value
            key = frozenset((first, second))
            self.pairs[key] = self.pairs.get(key, 0.0) + value

    def net(self, name):
        if name not in self.nets:
            raise SystemExit(f"{self.path}: no capacitance on {name}")
        return self.nets[name]

    def coupling(self, first, second):
        return self.pairs.get(frozenset((first, second)), 0.0)


def predecode_line(row_slice, group):
    """The heaviest line of a group, as (fF, text).

    A line is its segment in every slice, the stubs of the rows that tap it,
    and the run to the core's edge. A tapped stub and its line become one net,
    so the coupling between them, which both sums hold, is taken out twice.
    """
    stub = f"{group}_n"
    lines = []
    for index in range(LINES):
        line = f"{group}{index}_n"
        segment = row_slice.net(line)
        tap = row_slice.net(stub) - 2 * row_slice.coupling(stub, line)
        total = ROWS * segment + TAPS * tap + RUN_FF
        text = (f"{line}: {ROWS} segments x {segment:.3f} + {TAPS} taps x {tap:.3f} "
                f"+ {RUN_FF:g} run = {total:.2f} fF")
        lines.append((total, text))
    return max(lines)


def word_line(row_slice, column, name):
    """The heaviest row's word line, as (fF, text)."""
    rows = [(column.net(f"{name}{row}"), row) for row in range(ROWS)]
    part, row = max(rows)
    total = row_slice.net(name) + COLUMNS * part
    text = f"{name}{row}: row slice {row_slice.net(name):.3f} + {COLUMNS} columns x {part:.3f} = {total:.2f} fF"
    return total, text


def twin_load(row_slice, column, twin):
    kind, name = twin
    if kind == "line":
        return predecode_line(row_slice, name)
    if kind == "word_line":
        return word_line(row_slice, column, name)
    value = row_slice.net(name)
    return value, f"{name}: row slice {value:.3f} fF"


def include(row_slice, column):
    lines = [
        "* Copy loads: the wiring of each copy node in control, from its twin in the drawn core",
        "* Generated by scripts/copy_loads.py from the extraction of row_slice and read_column (make copy-loads);",
        "* edit the generator, not this file.",
        "",
        "* Each value is the twin's extracted capacitance, coupling included, times the",
        "* copy's scale. A line or word line is the heaviest of its kind.",
    ]
    for title, nodes in COPIES:
        lines += ["", f"* {title}"]
        for parameter, node, twin, scale in nodes:
            value, text = twin_load(row_slice, column, twin)
            lines.append(f"* {node}, {text}, x {scale:g}")
            lines.append(f".param {parameter} = {value * scale:.3f}f")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/extracted", help="folder of the leaves' extraction")
    parser.add_argument("--out", default="spice/copy_loads.spice")
    args = parser.parse_args()
    folder = Path(args.extracted)
    row_slice = Extraction(folder / "row_slice.spice")
    column = Extraction(folder / "read_column.spice")
    Path(args.out).write_text(include(row_slice, column))


if __name__ == "__main__":
    main()
