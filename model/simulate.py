"""Decks for the block and column simulations of the model, and readers of their output."""

import re
import subprocess
from pathlib import Path

import numpy as np

from separation import READ_ROW, SAMPLE_TIME, neighbour_patterns

SAMPLES = 40
PROBE_FREQUENCY = 1e6
READ_NODE_BIASES = 5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
option klu
"""

# ngspice reports these and still exits 0. A warning that one operating-point
# method failed is followed by the next method, and by an error if all fail.
FAILURES = re.compile(r"^\s*(error|(?!warning).*\bfailed\b|.*timestep too small|.*singular matrix)",
                      re.IGNORECASE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# Header and netlist

def mismatch_header(header):
    """The corner's header with device mismatch switched on."""
    text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header)
    if count != 1:
        raise SimulationError("the header has no single '.param MC_MM_SWITCH=0' line to switch")
    return text


def subckt_text(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", netlist)
    if not found:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def column_nodes(netlist):
    """Names of RBL and of each row's X, Q and QB inside read_column.

    The schematic names them through its bitcell instances. In an extraction
    they are found from the devices, because the nets keep their schematic
    names only while the layout matches the schematic.
    """
    lines = logical_lines(subckt_text(netlist, "read_column"))
    if any(re.match(r"(?i)^x\S*\s.*\sbitcell$", line) for line in lines):
        rows = [{name: f"xcell{row}.{name}" for name in ("x", "q", "qb")} for row in range(16)]
        return {"rbl": "rbl", "rows": rows}

    devices = []
    for line in lines[1:-1]:
        fields = line.lower().split()
        models = [field for field in fields[5:] if "fet" in field and "=" not in field]
        if fields[0][0] in "xm" and models:
            drain, gate, source = fields[1:4]
            devices.append((gate, {drain, source}, models[0]))

    def single(found, what):
        if len(found) != 1:
            raise SimulationError(f"read_column: {len(found)} devices where one {what} was expected")
        return found[0]

    def other(terminals, known):
        rest = terminals - {known}
        if len(rest) != 1:
            raise SimulationError(f"read_column: a device has {known} on both sides")
        return rest.pop()

    read_access = [single([terminals for gate, terminals, model in devices
                           if gate == f"rwl{row}" and model.endswith("lvt")], f"M7 of row {row}")
                   for row in range(16)]
    common = set.intersection(*read_access)
    if len(common) != 1:
        raise SimulationError("read_column: the 16 read devices share no single RBL")
    rbl = common.pop()
    rows = []
    for row, terminals in enumerate(read_access):
        x = other(terminals, rbl)
        q = single([gate for gate, sides, model in devices
                    if model.endswith("lvt") and sides == {x, "vss"} and gate != f"rwlb{row}"],
                   f"M8 of row {row}")
        qb = single([other(sides, "vss") for gate, sides, model in devices
                     if gate == q and "vss" in sides and model.endswith("nfet_01v8")],
                    f"pull-down gated by Q of row {row}")
        rows.append({"x": x, "q": q, "qb": qb})
    return {"rbl": rbl, "rows": rows}


def column_ports(rwl, rwlb, pre_n, so):
    """Ports of read_column in order, from lists of 16 RWL and RWLB nets."""
    wwl = " ".join(["0"] * 16)
    return f"{' '.join(rwl)} {' '.join(rwlb)} {wwl} vdd vdd {pre_n} {so} vdd vdd 0"


# Decks

def cells_deck(header, netlist_path):
    """Read current, off current and leakage with the equalizer and with RWLB held low, and the sense trip.

    Every instance is its own mismatch sample.
    """
    lines = ["* Bitcell currents and sense trip, every instance its own mismatch sample",
             mismatch_header(header), f".include {netlist_path}",
             "vdd vdd 0 {vdd}", "vrwl rwl 0 {vdd}"]
    saves, measures, initial = [], [], []

    # RWL, RWLB and stored value of each case; RBL held at the supply. An
    # unselected cell has RWLB high under the equalizer and low without it.
    for variant, idle_rwlb in (("eq", "vdd"), ("noeq", "0")):
        cases = {"read": ("rwl", "0", 1), "off": ("rwl", "0", 0),
                 "leak1": ("0", idle_rwlb, 1), "leak0": ("0", idle_rwlb, 0)}
        for case, (rwl, rwlb, stored) in cases.items():
            for k in range(SAMPLES):
                name = f"{variant}_{case}_{k}"
                lines.append(f"v{name} rbl_{name} 0 {{vdd}}")
                lines.append(f"x{name} 0 {rwl} {rwlb} vdd vdd rbl_{name} vdd 0 bitcell")
                q, qb = ("{vdd}", "0") if stored else ("0", "{vdd}")
                initial.append(f".ic v(x{name}.q)={q} v(x{name}.qb)={qb}")
                saves.append(f"i(v{name})")
                measures.append(f".meas tran i_{name} AVG i(v{name}) FROM=1n TO=2n")

    # X of an unselected cell storing 0 with RWLB low floats to where M7 and M8 leak alike
    for k in range(SAMPLES):
        saves.append(f"v(xnoeq_leak0_{k}.x)")
        measures.append(f".meas tran x_noeq_{k} AVG v(xnoeq_leak0_{k}.x) FROM=1n TO=2n")

    # Sense stage with its input tied to its output
    for k in range(SAMPLES):
        lines.append(f"xtrip_{k} trip_{k} trip_{k} vdd 0 sense")
        saves.append(f"v(trip_{k})")
        measures.append(f".meas tran trip_{k} AVG v(trip_{k}) FROM=1n TO=2n")

    lines += initial + [".save " + " ".join(saves), ".tran 10p 2n"] + measures + [".end"]
    return "\n".join(lines) + "\n"


def floor_deck(header, netlist_path):
    """A selected cell storing 1 on RBL with the precharge off and the sense input.

    RBL settles where the read stack's current meets the off precharge
    device's, and 15 ns is many time constants of the stack on RBL, so this
    level is the floor of the low level.
    """
    lines = ["* Lowest RBL level: the read stack against the precharge device's off current",
             header, f".include {netlist_path}",
             "vdd vdd 0 {vdd}", "vrwl rwl 0 {vdd}",
             "xcell 0 rwl 0 vdd vdd rbl vdd 0 bitcell",
             "xprecharge vdd rbl vdd precharge",
             "xsense rbl so vdd 0 sense",
             ".ic v(xcell.q)={vdd} v(xcell.qb)=0",
             ".save v(rbl)", ".tran 10p 2n",
             ".meas tran floor AVG v(rbl) FROM=1n TO=2n", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist_path, nodes):
    """RBL and X of the read row from the small-signal current of a probe source on each.

    RBL is probed at the supply with every cell unselected and the precharge
    off. X is probed with its cell's three read devices off and RBL held by the
    precharge, at five biases from 0 to the supply, since X swings that far,
    and so is X of a lone schematic bitcell. The probe takes in the device
    junctions and overlaps at the read's bias, which the extracted capacitors
    alone leave out.
    """
    high = ["vdd"] * 16
    low = ["0"] * 16
    lines = ["* Extracted RBL and X capacitance, .ac at the read's biases",
             header, f".include {netlist_path}", "vdd vdd 0 {vdd}",
             f"xrbl {column_ports(low, high, 'vdd', 'so_rbl')} read_column",
             f"vprobe_rbl xrbl.{nodes['rbl']} 0 DC {{vdd}} AC 1"]
    nodesets = stored_zero(nodes, "xrbl")
    for k in range(READ_NODE_BIASES):
        rwlb = list(high)
        rwlb[READ_ROW] = "0"
        lines.append(f"xnode{k} {column_ports(low, rwlb, '0', f'so_node{k}')} read_column")
        lines.append(f"vprobe_node{k} xnode{k}.{nodes['rows'][READ_ROW]['x']} 0 "
                     f"DC {{vdd*{k}/{READ_NODE_BIASES - 1}}} AC 1")
        nodesets += stored_zero(nodes, f"xnode{k}")

    # the schematic cell's X at the same biases, so the drawn wiring on X is known
    for k in range(READ_NODE_BIASES):
        lines.append(f"xcell_node{k} 0 0 0 vdd vdd vdd vdd 0 bitcell")
        lines.append(f"vprobe_cell_node{k} xcell_node{k}.x 0 DC {{vdd*{k}/{READ_NODE_BIASES - 1}}} AC 1")
        nodesets.append(f".nodeset v(xcell_node{k}.q)=0 v(xcell_node{k}.qb)={{vdd}}")

    omega = f"{2 * np.pi * PROBE_FREQUENCY:.9e}"
    prints = ["let rbl_capacitance = -imag(i(vprobe_rbl)) / " + omega]
    names = ["rbl_capacitance"]
    for k in range(READ_NODE_BIASES):
        prints.append(f"let node_capacitance_{k} = -imag(i(vprobe_node{k})) / {omega}")
        prints.append(f"let cell_node_capacitance_{k} = -imag(i(vprobe_cell_node{k})) / {omega}")
        names += [f"node_capacitance_{k}", f"cell_node_capacitance_{k}"]
    lines += nodesets + [".control", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"] + prints
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stored_zero(nodes, instance):
    """Starting guesses that hold every cell of a column at 0, so no latch sits midway."""
    return [f".nodeset v({instance}.{cell['q']})=0 v({instance}.{cell['qb']})={{vdd}}"
            for cell in nodes["rows"]]


def column_names():
    """Instance names of the six columns: each pattern, reading a stored 0 and a stored 1."""
    return [(pattern, read, f"x{pattern}_read{read}")
            for pattern in neighbour_patterns() for read in (0, 1)]


def read_edges(equalized=True):
    """Precharge released at 9 ns, RWL of the read row from 10 ns, through 1 kOhm with 1 ns ramps.

    With the equalizer the read row's RWLB falls with RWL; without it every
    RWLB stays low.
    """
    rwlb = "PWL(0 {vdd} 10n {vdd} 11n 0)" if equalized else "0"
    return ["vpre pre_source 0 PWL(0 0 9n 0 10n {vdd})", "rpre pre_source pre_n 1k",
            "vrwl rwl_source 0 PWL(0 0 10n 0 11n {vdd})", f"rrwl{READ_ROW} rwl_source rwl{READ_ROW} 1k",
            f"vrwlb rwlb_source 0 {rwlb}", f"rrwlb{READ_ROW} rwlb_source rwlb{READ_ROW} 1k"]


def select_deck(header, netlist_path, vdd, read_node_extra, rbl_capacitance, stop):
    """The read row's own charge and the precharge release, one mismatch sample an instance.

    Each selected cell stores 0 and reads under the column's edges with RBL
    held at the supply by its own source, whose charge is what the cell takes
    from RBL. X carries the drawn column's wiring beyond the schematic cell.
    Each precharge device releases an RBL of the extracted capacitance.
    """
    lines = ["* Read row's charge from RBL and the precharge release, every instance its own sample",
             mismatch_header(header), f".include {netlist_path}",
             "vdd vdd 0 {vdd}", "vrwlb_low rwlb_low 0 0"] + read_edges()
    initial, measures = [], []
    for variant, rwlb in (("eq", f"rwlb{READ_ROW}"), ("noeq", "rwlb_low")):
        for k in range(SAMPLES):
            name = f"{variant}_{k}"
            lines += [f"vselect_{name} rbl_select_{name} 0 {{vdd}}",
                      f"xselect_{name} 0 rwl{READ_ROW} {rwlb} vdd vdd rbl_select_{name} vdd 0 bitcell",
                      f"cwire_select_{name} xselect_{name}.x 0 {read_node_extra:.6e}"]
            initial.append(f".ic v(xselect_{name}.q)=0 v(xselect_{name}.qb)={{vdd}}")
            measures += [f"meas tran q_select_{name} INTEG i(vselect_{name}) FROM=9n TO=$&sample_time",
                         f"meas tran x_select_{name} FIND v(xselect_{name}.x) AT=$&sample_time"]
    for k in range(SAMPLES):
        lines += [f"xprecharge_{k} pre_n rbl_precharge_{k} vdd precharge",
                  f"crbl_precharge_{k} rbl_precharge_{k} 0 {rbl_capacitance:.6e}"]
        measures += [f"let lift_{k} = v(rbl_precharge_{k}) - v(vdd)",
                     f"meas tran release_lift_{k} FIND lift_{k} AT=$&sample_time"]
    lines += initial + [".control", f"tran 0.05n {stop * 1e9:.3f}n",
                        f"meas tran rwl_rise WHEN v(rwl{READ_ROW})={vdd / 2:.6g} RISE=1",
                        f"let sample_time = rwl_rise + {SAMPLE_TIME:g}"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_deck(header, netlist_path, nodes, stop, equalized=True):
    """The extracted column read as column_alone does, under every neighbour pattern.

    Without the equalizer every RWLB is held low, so M9 never clamps X.
    """
    table = "column.txt" if equalized else "column_noeq.txt"
    lines = ["* Extracted read column: a stored 0 and a stored 1 read under each neighbour pattern",
             header, f".include {netlist_path}", "vdd vdd 0 {vdd}"]
    rwl = [f"rwl{row}" for row in range(16)]
    rwlb = [f"rwlb{row}" for row in range(16)]
    initial, saves = [], [f"v(rwl{READ_ROW})"]
    for pattern, read, instance in column_names():
        so = f"so_{instance[1:]}"
        lines.append(f"{instance} {column_ports(rwl, rwlb, 'pre_n', so)} read_column")
        lines.append(f"xload_{instance[1:]} 0 {so} 0 0 vdd vdd q_{instance[1:]} sky130_fd_sc_hd__dfxtp_1")
        values = list(neighbour_patterns()[pattern])
        values[READ_ROW] = read
        for row, value in enumerate(values):
            q, qb = ("{vdd}", "0") if value else ("0", "{vdd}")
            cell = nodes["rows"][row]
            initial.append(f".ic v({instance}.{cell['q']})={q} v({instance}.{cell['qb']})={qb}")
        saves.append(f"v({instance}.{nodes['rbl']})")

    lines += read_edges(equalized) + ["vhigh high 0 {vdd}", "vlow low 0 0"]
    unselected_rwlb = "high" if equalized else "low"
    for row in range(16):
        if row != READ_ROW:
            lines.append(f"rrwl{row} low rwl{row} 1k")
            lines.append(f"rrwlb{row} {unselected_rwlb} rwlb{row} 1k")

    lines += initial + [".save " + " ".join(saves), f".tran 0.05n {stop * 1e9:.3f}n",
                        ".control", "run", "set wr_singlescale", "set wr_vecnames",
                        f"wrdata {table} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def coupling_capacitances(netlist, rbl):
    """Drawn capacitors from RBL to the read row's PRE_N, RWL and RWLB, in farads.

    A schematic column has none, so it gives zeros.
    """
    wanted = {"pre_n": "pre_n", f"rwl{READ_ROW}": "rwl", f"rwlb{READ_ROW}": "rwlb"}
    found = {"pre_n": 0.0, "rwl": 0.0, "rwlb": 0.0}
    for line in logical_lines(subckt_text(netlist, "read_column"))[1:-1]:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise SimulationError(f"read_column: a capacitor without nodes and value: {line}")
        ends = {fields[1].lower(), fields[2].lower()}
        if rbl.lower() not in ends:
            continue
        other = (ends - {rbl.lower()}).pop() if len(ends) == 2 else None
        if other in wanted:
            found[wanted[other]] += spice_number(fields[3])
    return found


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value with an optional scale letter (4.2e-17, 42f, 1.5meg); anything else raises."""
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise SimulationError(f"not a SPICE number: {text}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


# Running and reading

def run(deck, folder, name):
    """Run one deck in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice exited {status} on {name}.sp (see {log})")
    check_log(text, name)
    return text


def check_log(text, name):
    for line in text.splitlines():
        if FAILURES.match(line):
            raise SimulationError(f"{name}: {line.strip()}")


def read_values(text, names):
    """Values printed as 'name = number' for every one of names; anything missing or garbled raises."""
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        found = re.match(rf"^\s*(\w+)\s*=\s*(\S+)", line)
        if not found or found.group(1) not in wanted:
            continue
        if not re.fullmatch(NUMBER, found.group(2).rstrip(",")):
            raise SimulationError(f"{found.group(1)} is not a number: {line.strip()}")
        value = float(found.group(2).rstrip(","))
        if not np.isfinite(value):
            raise SimulationError(f"{found.group(1)} is not finite: {line.strip()}")
        if found.group(1) in values and values[found.group(1)] != value:
            raise SimulationError(f"{found.group(1)} printed twice with different values")
        values[found.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing from the output: {', '.join(missing[:5])}"
                              + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return values


def read_table(path, names):
    """A wrdata table with a header line, as a dict of columns; the first column is time."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no table {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise SimulationError(f"{path} has columns {header}, not time and {list(names)}")
    try:
        data = np.array([[float(cell) for cell in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise SimulationError(f"{path} holds no complete table")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def rising_crossing(time, signal, level):
    """First time that signal rises through level, linearly interpolated."""
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    if index.size == 0:
        raise SimulationError(f"the signal never rises through {level:g}")
    i = index[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise SimulationError(f"{when:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, signal))


def column_levels(table, vdd, wordline="v(rwl7)"):
    """RBL of every column at t_s after the read row's RWL crosses half supply."""
    sample = rising_crossing(table["time"], table[wordline], vdd / 2) + SAMPLE_TIME
    return {name: value_at(table["time"], values, sample)
            for name, values in table.items() if name not in ("time", wordline)}


def pattern_highs(levels, rbl="rbl"):
    """High level of RBL (a stored 0 read) under each neighbour pattern."""
    return {pattern: levels[f"v({instance}.{rbl})"] for pattern, read, instance in column_names() if read == 0}


def column_separation(levels, rbl="rbl"):
    """Lowest high level over the patterns less the highest low level, with both levels."""
    highs = [levels[f"v({instance}.{rbl})"] for _, read, instance in column_names() if read == 0]
    lows = [levels[f"v({instance}.{rbl})"] for _, read, instance in column_names() if read == 1]
    return min(highs) - max(lows), min(highs), max(lows)
