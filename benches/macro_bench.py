#!/usr/bin/env python3
"""Writes the whole-macro testbenches and the column read testbench."""

import argparse
from pathlib import Path

PERIOD_NS = 50.0
HIGH_NS = 15.0
RAMP_NS = 1.0
LAUNCH_NS = 5.0
FIRST_RISE_NS = 10.0

# The transient step is also the largest step ngspice takes. At 1 ns it strides
# through the quiet low phase, and edges are still cut fine by the truncation
# error control.
STEP_NS = 1.0
WORDS = 16
BITS = 16

LEVELS = [
    "core", "clock_gate", "predecoder", "copy_loads", "control", "periphery", "awaro",
]


def rise(cycle):
    """Time of the CLK rise of a cycle, at half supply."""
    return FIRST_RISE_NS + cycle * PERIOD_NS


def fall(cycle):
    return rise(cycle) + HIGH_NS


def checkerboard(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def address_word(address):
    """Address in the low nibble of each byte and its complement in the high one."""
    nibble = address & 0xF
    byte = nibble | ((~nibble & 0xF) << 4)
    return byte | (byte << 8)


class Stimulus:
    """Levels of the macro's input pins, cycle by cycle.

    Every input changes LAUNCH_NS after a CLK rise, so an access at rise k is
    launched after rise k - 1.
    """

    def __init__(self, rst_n=0, sleep=0):
        self.pins = {"rst_n": rst_n, "sleep": sleep, "cen": 1, "wen": 1}
        self.pins.update({f"a{i}": 0 for i in range(4)})
        self.pins.update({f"d{i}": 0 for i in range(BITS)})
        self.initial = dict(self.pins)
        self.edges = {name: [] for name in self.pins}
        self.reads = []
        self.clock_holds = []

    def set(self, cycle, **levels):
        """Change pins after the rise of `cycle`."""
        when = rise(cycle) + LAUNCH_NS
        for name, level in levels.items():
            if self.pins[name] != level:
                self.edges[name].append((when, level))
                self.pins[name] = level

    def access(self, cycle, address, data=None):
        """A write (data given) or a read at the rise of `cycle`."""
        levels = {"cen": 0, "wen": 0 if data is not None else 1}
        levels.update({f"a{i}": (address >> i) & 1 for i in range(4)})
        if data is not None:
            levels.update({f"d{i}": (data >> i) & 1 for i in range(BITS)})
        self.set(cycle - 1, **levels)

    def read(self, cycle, address, expected):
        self.access(cycle, address)
        self.reads.append((cycle, address, expected))

    def idle(self, cycle):
        self.set(cycle - 1, cen=1)

    def hold_clock(self, cycle, cycles, level):
        """Stop the clock at `level` for `cycles` cycles from `cycle` on.

        Held low, the rises of those cycles are left out. Held high, CLK rises
        at the rise of `cycle` and falls again at the fall of `cycle + cycles`.
        """
        self.clock_holds.append((cycle, cycle + cycles, level))

    def clock_levels(self, stop):
        """CLK edges up to `stop` ns as (time, level), each edge centred on its time."""
        def held(cycle, level):
            return any(first <= cycle < last and held == level for first, last, held in self.clock_holds)

        edges = []
        level = 0
        cycle = 0
        while rise(cycle) < stop:
            for when, new in ((rise(cycle), 0 if held(cycle, 0) else 1),
                              (fall(cycle), 1 if held(cycle, 1) else 0)):
                if new != level and when < stop:
                    edges.append((when, new))
                    level = new
            cycle += 1
        return edges

    def clock_source(self, stop):
        if not self.clock_holds:
            return (f"vclk clk_source 0 PULSE(0 {{vdd}} {FIRST_RISE_NS - RAMP_NS / 2:g}n "
                    f"{RAMP_NS:g}n {RAMP_NS:g}n {HIGH_NS - RAMP_NS:g}n {PERIOD_NS:g}n)")
        if stop is None:
            raise ValueError("a clock with held cycles needs the stop time")
        return f"vclk clk_source 0 {pwl(0, self.clock_levels(stop))}"

    def sources(self, stop=None):
        lines = [
            "* clock, 15 ns high phase",
            self.clock_source(stop),
            "rclk clk_source clk 1k",
            "",
            "* inputs through 1 kOhm, 1 ns ramps",
        ]
        for name, edges in self.edges.items():
            lines.append(f"v{name} {name}_source 0 {pwl(self.initial[name], edges)}")
            lines.append(f"r{name} {name}_source {name} 1k")
        return lines


def pwl(level, edges):
    """PWL source from a start level and (time, level) edges with 1 ns ramps."""
    points = [f"0 {volts(level)}"]
    for when, new in edges:
        start = when - RAMP_NS / 2
        points.append(f"{start:g}n {volts(level)} {start + RAMP_NS:g}n {volts(new)}")
        level = new
    return f"PWL({' '.join(points)})"


def volts(level):
    return "{vdd}" if level else "0"


def header(title, supply=None):
    """Title, the macro's levels and its VDD: the ideal source unless `supply` gives the lines."""
    lines = [f"* {title}", "* Written by benches/macro_bench.py; edit the generator, not this file.", ""]
    # The drawn leaves and the routed sequencer come from signoff, as their extraction
    lines += [f".include $ROOT/spice/{level}.spice" for level in LEVELS] + [""]
    lines += supply if supply is not None else ["vdd vdd 0 {vdd}"]
    return lines + [""]


def macro_instance():
    data = " ".join(f"d{i}" for i in range(BITS))
    q = " ".join(f"q{i}" for i in range(BITS))
    lines = [
        "* macro",
        "xdut clk rst_n sleep cen wen a0 a1 a2 a3",
        f"+ {data}",
        f"+ {q}",
        "+ ready vdd 0 awaro",
        "",
    ]
    return lines + output_loads() + ["cready ready 0 10f", ""]


def output_loads():
    lines = [
        "* Output loads: 10 fF and a kit inverter on every Q. The inverters have",
        "* their own supply, so the macro's energy leaves out their crowbar current.",
        "vload vload 0 {vdd}",
    ]
    for bit in range(BITS):
        lines.append(f"cq{bit} q{bit} 0 10f")
        lines.append(f"xqload{bit} q{bit} 0 0 vload vload qload{bit} sky130_fd_sc_hd__inv_2")
    return lines


def powered_start():
    """Initial levels for a run that starts from uic, asleep in reset.

    The operating point of the whole macro takes minutes of gmin stepping, so
    most testbenches skip it. Every node starts at 0 V except these and the
    cells set by .ic, so the access enable, the header and the clamps are
    held as reset has them and VDDP starts fully discharged, which is the
    slowest wake.
    """
    return [
        "* asleep in reset: access disabled, header off, clamps on",
        ".ic v(xdut.awake_b)={vdd} v(xdut.released_b)={vdd} v(xdut.accepted_b)={vdd} v(xdut.idle)={vdd}",
        ".ic v(xdut.hdr_n_seq)={vdd} v(xdut.hdr_on)=0 v(xdut.hdr_off)={vdd} v(xdut.hdr_b)=0 v(xdut.hdr_n)={vdd}",
        ".ic v(xdut.clamp_seq)={vdd} v(xdut.clamp_b)=0 v(xdut.clamp)={vdd}",
    ]


def transient(stop):
    return powered_start() + ["", f".tran {STEP_NS:g}n {stop:g}n uic"]


def cell_node(address, bit):
    """Stored node Q of one cell, named as in the extracted column.

    signoff simulates the column from its extraction, where the bitcells are
    flattened and a cell's Q is the net xcellN_q (QB is xcellN_qb). It renames
    probes only in a cell that the deck holds itself, and the macro reaches
    its columns through the core, so these decks use the flat names.
    """
    return f"xdut.xcore.xcolumn{bit}.xcell{address}_q"


def cell_initial_conditions(contents):
    """.ic lines that store contents[address] in every cell."""
    lines = []
    for address, word in enumerate(contents):
        for bit in range(BITS):
            stored = (word >> bit) & 1
            node = cell_node(address, bit)
            lines.append(f".ic v({node})={volts(stored)} v({node}b)={volts(1 - stored)}")
    return lines


def read_checks(stimulus, name="correct_bits", reads=None):
    """Measures of Q one cycle after each read, summed into a count of correct bits.

    `reads` picks some of the stimulus's reads by index; every read unless given.
    """
    lines = ["* Q sampled 5 ns after the rise that follows each read"]
    terms = []
    for index, (cycle, _address, expected) in enumerate(stimulus.reads):
        if reads is not None and index not in reads:
            continue
        lines += q_word_measures(f"r{index}", expected, rise(cycle + 1) + LAUNCH_NS, terms)
    lines += sum_measure(name, terms)
    return lines


def q_word_measures(prefix, word, when, terms):
    """Measures of every Q bit at `when`; appends to `terms` a 0/1 term for each bit that matches `word`."""
    lines = []
    for bit in range(BITS):
        label = f"{prefix}_q{bit}"
        lines.append(f".meas tran {label} FIND v(q{bit}) AT={when:g}n")
        test = ">" if (word >> bit) & 1 else "<"
        terms.append(f"({label} {test} vdd/2 ? 1 : 0)")
    return lines


def cell_checks(contents, when, name):
    """Measures of every cell's stored node at `when`, summed into a count."""
    lines = [f"* every cell at {when:g} ns"]
    terms = []
    for address, word in enumerate(contents):
        for bit in range(BITS):
            label = f"{name}_{address}_{bit}"
            lines.append(f".meas tran {label} FIND v({cell_node(address, bit)}) AT={when:g}n")
            test = ">" if (word >> bit) & 1 else "<"
            terms.append(f"({label} {test} vdd/2 ? 1 : 0)")
    lines += sum_measure(name, terms)
    return lines


def sum_measure(name, terms, chunk=16):
    """A sum of many terms, in partial sums short enough for the parser."""
    lines = []
    partials = []
    for start in range(0, len(terms), chunk):
        partial = f"{name}_part{start // chunk}"
        lines.append(f".meas tran {partial} param='{' + '.join(terms[start:start + chunk])}'")
        partials.append(partial)
    lines.append(f".meas tran {name} param='{' + '.join(partials)}'")
    return lines


def score_expression(word):
    """Sum of the Q levels that match `word`, in volts (vdd for each matching bit)."""
    terms = [f"v(q{bit})" if (word >> bit) & 1 else f"({{vdd}} - v(q{bit}))" for bit in range(BITS)]
    return " + ".join(terms)


def wake_read_measures(word, release):
    """SLEEP release edge and the time the read after it has put `word` on Q.

    `release` is the cycle after whose rise SLEEP falls.
    """
    release_time = rise(release) + LAUNCH_NS
    return [
        "* Score: the number of Q bits that match the word read, times vdd. The measure",
        "* looks only after CLAMP has fallen, so a stale register bit that happens to",
        "* match is not taken for the read.",
        "bscore score 0 V=" + score_expression(word),
        f".meas tran release WHEN v(sleep)='vdd/2' FALL=1 TD={release_time - 2:g}n",
        f".meas tran last_q WHEN v(score)='{BITS - 0.5:g} * vdd' RISE=LAST FROM={fall(release) + 5:g}n",
    ]


# Supply network of the wake testbenches, which the datasheet states as the
# condition of the wake figures
SUPPLY_OHMS = 1.0
SUPPLY_NH = 1.0
DECOUPLING_PF = 100.0


def supply_network():
    """VDD from the ideal source through the board's resistance and inductance."""
    return [
        "* VDD through 1 Ohm and 1 nH, with 100 pF of board decoupling at the pin",
        "vsupply supply 0 {vdd}",
        f"rsupply supply supply_series {SUPPLY_OHMS:g}",
        f"lsupply supply_series vdd {SUPPLY_NH:g}n",
        f"cdecouple decouple 0 {DECOUPLING_PF:g}p ic={{vdd}}",
        "vdecouple vdd decouple 0",
        ".ic v(vdd)={vdd} v(supply_series)={vdd} v(decouple)={vdd}",
    ]


def ramp_measures(start_node, start_edge, start_ns, pin="vdd", vddp="xdut.vddp", clamp="xdut.clamp",
                  source="vsupply", decoupling="vdecouple"):
    """Supply figures over the VDDP ramp, from the `start_node` edge at `start_ns` to the CLAMP fall.

    Prints the peak current drawn from `source` and the peak into the macro's
    pin, which the decoupling helps to supply (mA), the lowest `pin` level as a
    dip below vdd (mV) and VDDP at the CLAMP fall as a share of the pin (%).
    """
    sense = "<" if start_edge == "FALL" else ">"
    window = f"v({start_node}) {sense} {{vdd}}/2 && v({clamp}) > {{vdd}}/2"
    opens = start_ns - RAMP_NS
    clamp_fall = f"WHEN v({clamp})='vdd/2' FALL=1 FROM={opens:g}n"
    return [
        f"* VDDP ramp: {start_node} {start_edge.lower()} to the CLAMP fall",
        f".meas tran ramp_start WHEN v({start_node})='vdd/2' {start_edge}=1 FROM={opens:g}n",
        f".meas tran ramp_end {clamp_fall}",
        f"bramp_current ramp_current 0 V=({window}) ? -i({source}) : 0",
        f"bramp_pin_current ramp_pin_current 0 V=({window}) ? -i({source}) - i({decoupling}) : 0",
        f"bramp_pin ramp_pin 0 V=({window}) ? v({pin}) : {{vdd}}",
        f".meas tran ramp_current_max MAX v(ramp_current) FROM={opens:g}n",
        f".meas tran ramp_pin_current_max MAX v(ramp_pin_current) FROM={opens:g}n",
        f".meas tran ramp_pin_min MIN v(ramp_pin) FROM={opens:g}n",
        f".meas tran vddp_at_release FIND v({vddp}) {clamp_fall}",
        f".meas tran pin_at_release FIND v({pin}) {clamp_fall}",
        "",
        "* VDD at the pin before the ramp, to show the start-up step has died out",
        f"bpin_error pin_error 0 V=abs(v({pin}) - {{vdd}})",
        f".meas tran pin_error_max MAX v(pin_error) FROM={opens - 20:g}n TO={opens:g}n",
        ".meas tran vdd_settle_mv param='pin_error_max * 1e3'",
        "",
        "* Both window edges enter every figure, so a missing edge voids the run",
        "* and a swapped pair reports an impossible value.",
        ".meas tran ramp_ns param='(ramp_end - ramp_start) * 1e9'",
        ".meas tran peak_supply_ma param='ramp_ns > 0 ? ramp_current_max * 1e3 : 1e6'",
        ".meas tran peak_pin_ma param='ramp_ns > 0 ? ramp_pin_current_max * 1e3 : 1e6'",
        ".meas tran vdd_dip_mv param='ramp_ns > 0 ? (vdd - ramp_pin_min) * 1e3 : 1e6'",
        ".meas tran vddp_release_pct param='ramp_ns > 0 ? vddp_at_release / pin_at_release * 100 : 0'",
    ]


def supply_saves(start_node, pin="vdd", vddp="xdut.vddp", clamp="xdut.clamp"):
    return save([start_node, pin, vddp, clamp, "ramp_current", "ramp_pin_current", "ramp_pin", "pin_error"])


def save(nodes):
    return [".save " + " ".join(f"v({node})" for node in nodes)]


def wake_from_reset(stimulus):
    """Reset is released after rise 0; the first access is accepted at rise 2."""
    stimulus.set(0, rst_n=1)
    return 2


def pattern():
    stimulus = Stimulus()
    cycle = wake_from_reset(stimulus)
    for inverse in (False, True):
        for address in range(WORDS):
            stimulus.access(cycle, address, checkerboard(address, inverse))
            cycle += 1
        for address in range(WORDS):
            stimulus.read(cycle, address, checkerboard(address, inverse))
            cycle += 1
    stimulus.idle(cycle)
    stop = rise(cycle) + LAUNCH_NS + 1

    first_read = stimulus.reads[0][0]
    lines = header("Pattern: checkerboard and its inverse through all 16 words")
    lines += stimulus.sources() + [""] + macro_instance()
    nodes = [f"q{bit}" for bit in range(BITS)]
    nodes += ["xdut.xcore.rwl0", "xdut.sck", "xdut.vddp"]
    lines += save(nodes)
    lines += read_checks(stimulus)
    lines += [
        "",
        "* header drop: lowest VDDP over the accesses",
        f".meas tran vddp_lowest MIN v(xdut.vddp) FROM={rise(2):g}n TO={stop - 1:g}n",
        ".meas tran header_drop_mv param='(vdd - vddp_lowest) * 1e3'",
        "",
        "* Sample clock against the first read's wordline (RWL0, address 0)",
        "* Both edges must fall in the read cycle, or the measures fail and void the run.",
        f".meas tran rwl_rise WHEN v(xdut.xcore.rwl0)='vdd/2' RISE=1 FROM={rise(first_read) - 5:g}n TO={fall(first_read):g}n",
        f".meas tran sample_rise WHEN v(xdut.sck)='vdd/2' RISE=1 FROM={rise(first_read):g}n TO={rise(first_read + 1):g}n",
        ".meas tran sample_delay_ns param='(sample_rise - rwl_rise) * 1e9'",
        "",
        *transient(stop),
        ".end",
    ]
    return lines


def address_map():
    stimulus = Stimulus()
    cycle = wake_from_reset(stimulus)
    for address in range(WORDS):
        stimulus.access(cycle, address, address_word(address))
        cycle += 1
    for address in reversed(range(WORDS)):
        stimulus.read(cycle, address, address_word(address))
        cycle += 1
    stimulus.idle(cycle)
    stop = rise(cycle) + LAUNCH_NS + 1

    lines = header("Address map: a distinct word in every address, written up and read down")
    lines += stimulus.sources() + [""] + macro_instance()
    lines += save([f"q{bit}" for bit in range(BITS)])
    lines += read_checks(stimulus)
    lines += [""] + transient(stop) + [".end"]
    return lines


def retention_contents():
    return [checkerboard(address) for address in range(WORDS)]


# Word 5 holds 0xAAAA. The output registers power up with all bits alike, so at
# least eight Q bits change when the wake read arrives.
WAKE_ADDRESS = 5


# Sleep current cases: name, first and last cycle of the window, and what
# the window shows
SLEEP_CASES = [
    ("low", 4, 24, "inputs low, clock running"),
    ("high", 26, 36, "inputs high, clock running"),
    ("stopped_low", 38, 48, "inputs high, clock stopped low"),
    ("stopped_high", 50, 60, "inputs high, clock stopped high"),
]
SLEEP_RUNNING = ["low", "high"]
SLEEP_STOPPED = ["stopped_low", "stopped_high"]


def input_pins(stimulus):
    return ["clk"] + list(stimulus.pins)


def sleep_current_measures(case, start, stop, pins):
    """Charge of VDD and of every input pin's source over one window.

    The macro's current is VDD's plus the pins', each pin by its magnitude,
    so a pin that sinks current cannot hide one that sources it.
    """
    seconds = (stop - start) * 1e-9
    lines = [f".meas tran vdd_charge_{case} INTEG i(vdd) FROM={start:g}n TO={stop:g}n"]
    for pin in pins:
        lines.append(f".meas tran {pin}_charge_{case} INTEG i(v{pin}) FROM={start:g}n TO={stop:g}n")
    lines += sum_measure(f"pin_charge_{case}", [f"abs({pin}_charge_{case})" for pin in pins])
    lines += [
        f".meas tran vdd_{case}_na param='-vdd_charge_{case} / {seconds:g} * 1e9'",
        f".meas tran pins_{case}_na param='pin_charge_{case} / {seconds:g} * 1e9'",
        f".meas tran current_{case}_ua param='(vdd_{case}_na + pins_{case}_na) * 1e-3'",
    ]
    return lines


def drift_measures(case, start, stop):
    """Largest move of VDDP and the bitlines over one window, and VDDP at its end."""
    lines = []
    for name, node in (("vddp", "xdut.vddp"), ("wbl", "xdut.xcore.wbl0"), ("rbl", "xdut.xcore.xcolumn0.rbl")):
        lines.append(f".meas tran {name}_start_{case} FIND v({node}) AT={start:g}n")
        lines.append(f".meas tran {name}_stop_{case} FIND v({node}) AT={stop:g}n")
    lines += [
        f".meas tran drift_{case}_mv param='max(abs(vddp_stop_{case} - vddp_start_{case}), "
        f"max(abs(wbl_stop_{case} - wbl_start_{case}), abs(rbl_stop_{case} - rbl_start_{case}))) * 1e3'",
        f".meas tran vddp_{case}_mv param='vddp_stop_{case} * 1e3'",
    ]
    return lines


def sleep():
    contents = retention_contents()

    # Settled sleep first: the operating point is taken in reset with SLEEP
    # high and every input low, so VDDP and the bitlines start at their
    # leakage balance.
    stimulus = Stimulus(rst_n=0, sleep=1)
    for name in ("cen", "wen"):
        stimulus.pins[name] = stimulus.initial[name] = 0
    stimulus.set(0, rst_n=1)
    windows = {case: (rise(first), rise(last)) for case, first, last, _label in SLEEP_CASES}

    # every input high, then the clock held low and held high
    high = SLEEP_CASES[1][1] - 2
    stimulus.set(high, **{name: 1 for name in stimulus.pins if name not in ("rst_n", "sleep")})
    stimulus.hold_clock(SLEEP_CASES[2][1] - 1, SLEEP_CASES[2][2] - SLEEP_CASES[2][1] + 2, 0)
    stimulus.hold_clock(SLEEP_CASES[3][1] - 1, SLEEP_CASES[3][2] - SLEEP_CASES[3][1] + 1, 1)

    # Wake, then a read issued with the sleep request
    release = SLEEP_CASES[3][2] + 1
    stimulus.set(release, sleep=0)
    read_cycle = release + 1
    stimulus.read(read_cycle, WAKE_ADDRESS, contents[WAKE_ADDRESS])
    stimulus.set(read_cycle, sleep=1)
    stimulus.idle(read_cycle + 1)
    # CLAMP rises after the second rise after the request's fall and the
    # header turns off after the fourth, so the cells are read a cycle later
    asleep = read_cycle + 5
    end = asleep + 20
    stop = rise(end) + 1

    pins = input_pins(stimulus)
    lines = header("Sleep: sleep current with the inputs low and high and the clock running and "
                   "stopped, then a read at the sleep request and 1 us of retention")
    lines += stimulus.sources(stop) + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)] + ["xdut.vddp", "xdut.xcore.wbl0", "xdut.xcore.xcolumn0.rbl",
                                                      "clk", "xdut.clamp", "xdut.hdr_n"]
                  + [cell_node(address, bit) for address in range(WORDS) for bit in range(BITS)])
    lines.append(".save i(vdd) " + " ".join(f"i(v{pin})" for pin in pins))

    # Sleep entry: CLAMP and the header after the fall that samples SLEEP high
    request_fall = fall(read_cycle)
    lines += [
        "",
        "* sleep entry, from the fall that samples SLEEP high",
        edge_time("entry_fall", "clk", "FALL", request_fall - 2, request_fall + 2),
        edge_time("entry_clamp", "xdut.clamp", "RISE", request_fall, rise(end)),
        edge_time("entry_header_off", "xdut.hdr_n", "RISE", request_fall, rise(end)),
        ".meas tran entry_clamp_ns param='(entry_clamp - entry_fall) * 1e9'",
        ".meas tran entry_header_off_ns param='(entry_header_off - entry_fall) * 1e9'",
    ]

    for case, _first, _last, label in SLEEP_CASES:
        start, finish = windows[case]
        lines += ["", f"* settled sleep, {label}"]
        lines += drift_measures(case, start, finish)
        lines += sleep_current_measures(case, start, finish, pins)

    lines += ["", "* every cell after each stopped-clock window"]
    for case in SLEEP_STOPPED:
        lines += cell_checks(contents, windows[case][1], f"{case}_bits")
    drifts = worst("max", [f"drift_{case}_mv" for case, *_rest in SLEEP_CASES])
    lines += [
        "",
        "* Worst parking with the clock running. A stopped-clock case that lost a cell",
        "* reports 1000 uA, so its row fails.",
        f".meas tran sleep_current_ua param='max(current_low_ua, current_high_ua)'",
        f".meas tran sleep_pin_current_na param='max(pins_low_na, pins_high_na)'",
        *[f".meas tran {case}_current_ua param='{case}_bits == {WORDS * BITS} ? current_{case}_ua : 1000'"
          for case in SLEEP_STOPPED],
        f".meas tran sleep_drift_mv param='{drifts}'",
        "",
    ]
    lines += read_checks(stimulus, name="request_read_bits")
    lines += cell_checks(contents, rise(asleep), "sleep_entry_bits")
    lines += cell_checks(contents, rise(end), "retained_bits")
    lines += [
        f".meas tran vddp_end FIND v(xdut.vddp) AT={rise(end):g}n",
        ".meas tran sleep_vddp_mv param='vddp_end * 1e3'",
        "",
        f".tran {STEP_NS:g}n {stop:g}n",
        ".end",
    ]
    return lines


def wake():
    contents = retention_contents()
    stimulus = Stimulus(rst_n=0, sleep=1)
    stimulus.set(0, rst_n=1)
    release = 2
    stimulus.set(release, sleep=0)
    read_cycle = release + 1
    stimulus.read(read_cycle, WAKE_ADDRESS, contents[WAKE_ADDRESS])
    stimulus.idle(read_cycle + 1)
    stop = rise(read_cycle + 1) + LAUNCH_NS + 1

    lines = header("Wake: SLEEP released 5 ns after a rise, a read at the next rise, every cell checked",
                   supply=supply_network())
    lines += stimulus.sources() + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)] + ["sleep", "score", "clk", "ready", "xdut.clk_en"]
                  + [cell_node(address, bit) for address in range(WORDS) for bit in range(BITS)])
    lines += supply_saves("sleep")
    lines += read_checks(stimulus, name="wake_word_bits")
    lines += cell_checks(contents, stop - 1, "wake_cells")
    lines += [""] + ramp_measures("sleep", "FALL", rise(release) + LAUNCH_NS)
    lines += ["", "* CLK_EN and READY after the fall that samples SLEEP low, against the next rise"]
    lines += sequencer_output_measures(fall(release), rise(read_cycle))
    lines += [
        "",
        *wake_read_measures(contents[WAKE_ADDRESS], release),
        "* A wrong word or a lost cell reports 1000 ns, so the row fails.",
        ".meas tran wake_ns param='(wake_word_bits == 16 && wake_cells == 256) ? (last_q - release) * 1e9 : 1000'",
        "",
        *transient(stop),
        ".end",
    ]
    return lines


def wake_cancel():
    """SLEEP sampled high, then low again once CLAMP has risen, before the header turns off.

    CLAMP rises after the second rise that follows the fall that samples
    SLEEP high, and the header turns off after the fourth, so SLEEP falls
    5 ns after the third.
    """
    contents = retention_contents()
    stimulus = Stimulus()
    awake = wake_from_reset(stimulus)
    stimulus.set(awake, sleep=1)
    release = awake + 3
    stimulus.set(release, sleep=0)
    read_cycle = release + 1
    stimulus.read(read_cycle, WAKE_ADDRESS, contents[WAKE_ADDRESS])
    stimulus.idle(read_cycle + 1)
    stop = rise(read_cycle + 1) + LAUNCH_NS + 1

    release_time = rise(release) + LAUNCH_NS
    lines = header("Cancelled sleep: SLEEP low again after CLAMP rose, a read in the second cycle",
                   supply=supply_network())
    lines += stimulus.sources() + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)] + ["sleep", "score", "xdut.clamp"]
                  + [cell_node(address, bit) for address in range(WORDS) for bit in range(BITS)])
    lines += supply_saves("sleep")
    lines += read_checks(stimulus, name="cancel_word_bits")
    lines += cell_checks(contents, stop - 1, "cancel_cells")
    lines += [""] + ramp_measures("sleep", "FALL", release_time)
    lines += [
        "",
        "* CLAMP must have risen, or the case is a plain wake",
        f".meas tran clamp_high FIND v(xdut.clamp) AT={release_time:g}n",
        "",
        *wake_read_measures(contents[WAKE_ADDRESS], release),
        "* A wrong word, a lost cell or a missing clamp reports 1000 ns.",
        ".meas tran cancel_ns param='(cancel_word_bits == 16 && cancel_cells == 256 && clamp_high > vdd/2) "
        "? (last_q - release) * 1e9 : 1000'",
        "",
        *transient(stop),
        ".end",
    ]
    return lines


def wake_reset():
    contents = retention_contents()
    stimulus = Stimulus(rst_n=0, sleep=0)

    # Reset is held one cycle longer than in the other benches, so the supply
    # network has long settled from the start-up step when the header turns on.
    release = 1
    stimulus.set(release, rst_n=1)
    first = release + 2
    stimulus.read(first, WAKE_ADDRESS, contents[WAKE_ADDRESS])
    stimulus.idle(first + 1)
    stop = rise(first + 1) + LAUNCH_NS + 1

    lines = header("Wake from reset with SLEEP low: the clamps hold until VDDP has settled",
                   supply=supply_network())
    lines += stimulus.sources() + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)]
                  + [cell_node(address, bit) for address in range(WORDS) for bit in range(BITS)])
    lines += supply_saves("rst_n")
    lines += read_checks(stimulus, name="reset_word_bits")
    lines += cell_checks(contents, stop - 1, "reset_cells")
    lines += [""] + ramp_measures("rst_n", "RISE", rise(release) + LAUNCH_NS)
    lines += [""] + transient(stop) + [".end"]
    return lines


# Reads alternate between two addresses that differ in every bit, one holding
# ones (every RBL discharged) and one zeros, so every address line and every
# Q toggles in each read.
ENERGY_ADDRESSES = (0, WORDS - 1)
IDLE_CYCLES = 2
WRITES = 2


def energy():
    contents = [0xFFFF if address % 2 == 0 else 0x0000 for address in range(WORDS)]
    stimulus = Stimulus()
    cycle = wake_from_reset(stimulus)
    reads = 6
    for index in range(reads):
        address = ENERGY_ADDRESSES[index % 2]
        stimulus.read(cycle + index, address, contents[address])

    # Two idle cycles (CEN high), then the same two reads with every D bit
    # toggling at their launch. The data latches are open in a read, so D
    # reaches 16 latches and the write driver inputs.
    idle = cycle + reads
    stimulus.idle(idle)
    toggled = idle + IDLE_CYCLES
    for index, address in enumerate(ENERGY_ADDRESSES):
        stimulus.read(toggled + index, address, contents[address])
        data = 0xFFFF if index % 2 == 0 else 0x0000
        stimulus.set(toggled + index - 1, **{f"d{bit}": (data >> bit) & 1 for bit in range(BITS)})

    # Writes on the worst data change. Addresses 0 and 15 hold complementary
    # words, so the second write flips every bit of its word, every address
    # bit and every D pin. The first sets D up and follows a read, so it is
    # not measured.
    writes = toggled + len(ENERGY_ADDRESSES)
    written = list(contents)
    for index in range(WRITES):
        address = ENERGY_ADDRESSES[index % 2]
        written[address] ^= 0xFFFF
        stimulus.access(writes + index, address, written[address])
    last = writes + WRITES
    stimulus.idle(last)
    stop = rise(last) + LAUNCH_NS + 1

    lines = header("Read energy: back-to-back reads of all-ones and all-zeros words at addresses 0 and 15, "
                   "an idle cycle, the reads again with D toggling, then writes that flip every bit")
    lines += stimulus.sources() + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)] + ["xdut.vddp"])
    lines += read_checks(stimulus, name="energy_read_bits", reads=range(reads))
    lines += read_checks(stimulus, name="toggle_read_bits", reads=range(reads, reads + len(ENERGY_ADDRESSES)))
    lines += [
        "",
        "* header drop: lowest VDDP over the accesses",
        f".meas tran vddp_lowest MIN v(xdut.vddp) FROM={rise(cycle):g}n TO={stop - 1:g}n",
        ".meas tran header_drop_mv param='(vdd - vddp_lowest) * 1e3'",
    ]
    lines += ["", "* supply energy of each read cycle after the first, rise to rise"]
    names = []
    for index in range(1, reads):
        start, end = rise(cycle + index), rise(cycle + index + 1)
        lines.append(f".meas tran charge{index} INTEG i(vdd) FROM={start:g}n TO={end:g}n")
        names.append(f"charge{index}")
    mean = " + ".join(names)
    lines += [
        f".meas tran read_energy_pj param='-({worst('min', names)}) * vdd * 1e12'",
        f".meas tran read_energy_mean_pj param='-({mean}) / {len(names)} * vdd * 1e12'",
        "",
        "* The first idle cycle, whose launch changes no input, and the worse of the",
        "* two reads with D toggling",
        f".meas tran idle_charge INTEG i(vdd) FROM={rise(idle):g}n TO={rise(idle + 1):g}n",
        ".meas tran idle_energy_pj param='-idle_charge * vdd * 1e12'",
    ]
    toggles = []
    for index in range(len(ENERGY_ADDRESSES)):
        start, end = rise(toggled + index), rise(toggled + index + 1)
        lines.append(f".meas tran toggle_charge{index} INTEG i(vdd) FROM={start:g}n TO={end:g}n")
        toggles.append(f"toggle_charge{index}")
    lines += [
        f".meas tran toggle_read_energy_pj param='-({worst('min', toggles)}) * vdd * 1e12'",
        "",
        "* the second write",
        f".meas tran write_charge INTEG i(vdd) FROM={rise(writes + 1):g}n TO={rise(writes + 2):g}n",
        ".meas tran write_energy_pj param='-write_charge * vdd * 1e12'",
        "",
    ]
    lines += cell_checks(written, stop - 1, "written_cells")
    lines += [
        "",
        *transient(stop),
        ".end",
    ]
    return lines


# Column read: eight cases on the read row 7, repeated so that every row
# carries 16 cells like the macro's. Each case is the stored bit and the
# pattern of the 15 neighbours.
COLUMN_ROW = 7
NEIGHBOURS = {
    "zeros": lambda row: 0,
    "ones": lambda row: 1,
    "checker": lambda row: row % 2,
    "checker_inverse": lambda row: 1 - row % 2,
}
COLUMN_CASES = [(stored, pattern) for stored in (0, 1) for pattern in NEIGHBOURS]


def column_case(column):
    return COLUMN_CASES[column % len(COLUMN_CASES)]


def column_contents(column):
    stored, pattern = column_case(column)
    return [stored if row == COLUMN_ROW else NEIGHBOURS[pattern](row) for row in range(WORDS)]


def worst(function, names):
    """Nested min() or max() of measure names, for a .meas param."""
    expression = names[0]
    for name in names[1:]:
        expression = f"{function}({expression}, {name})"
    return expression


def column_read():
    columns = range(BITS)
    rows = range(WORDS)
    read = 1
    read_rise = rise(read)

    def bus(name):
        return " ".join(f"{name}{row}" for row in rows)

    lines = [
        "* Column read: RBL separation, access time and sense margin under the macro's own timing",
        "* Written by benches/macro_bench.py; edit the generator, not this file.",
        "",
        ".include $ROOT/spice/clock_gate.spice",
        ".include $ROOT/spice/predecoder.spice",
        ".include $ROOT/spice/copy_loads.spice",
        ".include $ROOT/spice/control.spice",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* clock, 15 ns high phase, through the macro's CLK buffer and clock gate",
        f"vclk clk_source 0 PULSE(0 {{vdd}} {FIRST_RISE_NS - RAMP_NS / 2:g}n "
        f"{RAMP_NS:g}n {RAMP_NS:g}n {HIGH_NS - RAMP_NS:g}n {PERIOD_NS:g}n)",
        "rclk clk_source clk 1k",
        "xclk_in clk clk_b vdd 0 inv_4",
        "xclk_buf clk_b clk_i vdd 0 inv_1",
        "xclock_gate clk write_clock_en pclk0 vdd 0 clock_gate",
        "xclock_gate_read clk vdd pclk_read vdd 0 clock_gate",
        "",
        "* PCLK0 in write cycles only, as in the macro",
        "xwrite_clock_gate vdd write_en vdd write_clock_en_b vdd 0 nand3",
        "xwrite_clock_inv write_clock_en_b write_clock_en vdd 0 inv_1",
        "",
        f"* a read of row {COLUMN_ROW} in every cycle",
    ]
    levels = {"cen": 0, "wen": 1, "clamp": 0}
    levels.update({f"a{bit}": (COLUMN_ROW >> bit) & 1 for bit in range(4)})
    for name, level in levels.items():
        lines.append(f"v{name} {name}_source 0 {volts(level)}")
        lines.append(f"r{name} {name}_source {name} 1k")
    lines += [
        "",
        "* timing, address latches and row drivers of the macro",
        "xcontrol pclk0 pclk_read clk_i clk_b vdd cen wen clamp lclk dclk read_en write_en we pre_n sck vdd vdd 0 control",
    ]
    lines += [f"xaddress{bit} a{bit} lclk a_l{bit} a_lb{bit} vdd 0 in_latch" for bit in range(4)]
    predecode = " ".join([f"read_low{line}_n" for line in range(4)] + [f"write_low{line}_n" for line in range(4)]
                         + [f"low{line}_n" for line in range(4)] + [f"high{line}_n" for line in range(4)])
    lines += [
        "xpredecoder a_l0 a_l1 a_l2 a_l3 a_lb0 a_lb1 a_lb2 a_lb3 pclk_read pclk0 read_en write_en clamp",
        f"+ {predecode} clamp_n vdd 0 predecoder",
    ]
    for row in rows:
        low, high = row % 4, row // 4
        lines += [
            f"xrow{row} rwl{row} rwlb{row} wwl{row} read_low{low}_n write_low{low}_n low{low}_n high{high}_n",
            f"+ {predecode} clamp_n clamp vdd 0 row_slice",
        ]
    lines += ["", "* 16 columns"]
    for column in columns:
        lines += [
            f"xcolumn{column} {bus('rwl')}",
            f"+ {bus('rwlb')}",
            f"+ {bus('wwl')}",
            f"+ wbl{column} wblb{column} pre_n so{column} vdd vdd 0 read_column",
        ]
    lines += ["", "* I/O slices, every D held low through 1 kOhm"]
    for column in columns:
        lines += [
            f"rd{column} 0 d{column} 1k",
            f"xio{column} d{column} q{column} wbl{column} wblb{column} so{column} dclk we sck clamp vdd vdd 0 io_slice",
        ]
    lines += [""] + output_loads()
    lines += [
        "",
        "* sense trip point: one more sense stage with its input tied to its output",
        "xtrip trip trip vdd 0 sense",
        "",
        "* Column contents. Columns 0 to 3 read a stored 0 and 4 to 7 a stored 1, with",
        "* neighbours all 0, all 1, checkerboard and inverse checkerboard; 8 to 15 repeat them.",
    ]
    for column in columns:
        for row, stored in enumerate(column_contents(column)):
            cell = f"xcolumn{column}.xcell{row}"
            lines.append(f".ic v({cell}_q)={volts(stored)} v({cell}_qb)={volts(1 - stored)}")

    highs = [column for column in columns if column_case(column)[0] == 0]
    lows = [column for column in columns if column_case(column)[0] == 1]
    lines += [
        "",
        f".save v(rwl{COLUMN_ROW}) v(sck) v(trip) v(pre_n)",
        "+ " + " ".join(f"v(so{column}) v(q{column}) v(xcolumn{column}.rbl)" for column in columns),
        "",
        f"* the read at the second rise ({read_rise:g} ns)",
        f".meas tran rwl_rise WHEN v(rwl{COLUMN_ROW})='vdd/2' RISE=1 TD={read_rise - 5:g}n",
        f".meas tran latch_edge WHEN v(sck)='vdd/2' RISE=1 TD={read_rise:g}n",
        ".meas tran sample_delay_ns param='(latch_edge - rwl_rise) * 1e9'",
        "",
        "* access: RWL at half supply to SO at half supply, slowest of the stored-1 cases",
    ]
    lines += [f".meas tran so{column}_rise WHEN v(so{column})='vdd/2' RISE=1 TD={read_rise - 5:g}n" for column in lows]
    lines += [
        f".meas tran access_ns param='({worst('max', [f'so{column}_rise' for column in lows])} - rwl_rise) * 1e9'",
        "",
        "* RBL at the latch edge: lowest high level less highest low level",
    ]
    for column in columns:
        lines.append(f".meas tran rbl{column} FIND v(xcolumn{column}.rbl) WHEN v(sck)='vdd/2' RISE=1 TD={read_rise:g}n")
    lines += [
        f".meas tran high_lowest param='{worst('min', [f'rbl{column}' for column in highs])}'",
        f".meas tran low_highest param='{worst('max', [f'rbl{column}' for column in lows])}'",
        ".meas tran separation_mv param='(high_lowest - low_highest) * 1e3'",
        f".meas tran trip_level FIND v(trip) AT={read_rise:g}n",
        ".meas tran sense_margin_mv param='(high_lowest - trip_level) * 1e3'",
        "",
        "* register outputs after the read",
    ]
    check = rise(read + 1) - LAUNCH_NS
    terms = []
    for column in columns:
        lines.append(f".meas tran q{column}_read FIND v(q{column}) AT={check:g}n")
        test = ">" if column_case(column)[0] else "<"
        terms.append(f"(q{column}_read {test} vdd/2 ? 1 : 0)")
    lines += sum_measure("column_read_bits", terms)
    lines += ["", f".tran 0.1n {check + 5:g}n", ".end"]
    return lines


def edge_time(name, node, edge, start, stop):
    """Time of the first `edge` (RISE or FALL) of `node` at half supply in a window (ns)."""
    return f".meas tran {name} WHEN v({node})='vdd/2' {edge}=1 FROM={start:g}n TO={stop:g}n"


def edge_margin(name, early, late):
    """Lines for `name` in ns, from the `early` edge to the `late` one.

    Each edge is (node, RISE or FALL, window start, window stop). The margin is
    negative when the order is swapped.
    """
    return [
        edge_time(f"{name}_early", *early),
        edge_time(f"{name}_late", *late),
        f".meas tran {name} param='({name}_late - {name}_early) * 1e9'",
    ]


def overlap_disturbance(name, condition, rbl, start, stop):
    """RBL movement in mV while `condition` holds, summed over a window.

    Every change of RBL during the overlap counts, whichever its direction, so
    the figure is an upper bound on the charge that the overlap costs. The
    slope is the current of a 1 pF capacitor on a copy of RBL, which the
    integrator steps with the circuit. A B-source's ddt() gave a single
    9.6e10 V/s spike at the start of an overlap at sf_cold, where RBL moved
    by 2 mV, and the sum came out at 45 V.
    """
    return [
        f"b{name}_copy {name}_copy 0 V=v({rbl})",
        f"c{name}_slope {name}_copy {name}_slope 1p",
        f"v{name}_slope {name}_slope 0 0",
        f"b{name} {name} 0 V=({condition}) ? abs(i(v{name}_slope)) * 1e12 : 0",
        f".meas tran {name}_volts INTEG v({name}) FROM={start:g}n TO={stop:g}n",
        f".meas tran {name}_mv param='{name}_volts * 1e3'",
    ]


def clamped_maximum(name, clamp, lines_high, start_ns=0):
    """Highest of `lines_high` in mV while `clamp` is above half supply, from `start_ns` on."""
    highest = worst("max", [f"v({node})" for node in lines_high])
    return [
        f"b{name} {name} 0 V=(v({clamp}) > {{vdd}}/2) ? {highest} : 0",
        f".meas tran {name}_volts MAX v({name}) FROM={start_ns:g}n",
        f".meas tran {name}_mv param='{name}_volts * 1e3'",
    ]


def sequencer_output_measures(fall_ns, next_rise_ns, clock="clk", enable="xdut.clk_en", ready="ready"):
    """CLK fall to CLK_EN and READY at half supply, and CLK_EN at 90 % before the next rise (ns).

    The edges are looked for up to a period past the next rise, so a late
    edge gives a negative settle figure rather than a void run.
    """
    start, stop = fall_ns - 2, next_rise_ns + PERIOD_NS
    return [
        edge_time("sequencer_clk_fall", clock, "FALL", start, fall_ns + 2),
        edge_time("clk_en_half", enable, "RISE", start, stop),
        f".meas tran clk_en_settled WHEN v({enable})='0.9 * vdd' RISE=1 FROM={start:g}n TO={stop:g}n",
        edge_time("ready_half", ready, "RISE", start, stop),
        edge_time("sequencer_next_rise", clock, "RISE", next_rise_ns - 2, next_rise_ns + 2),
        ".meas tran clk_fall_to_clk_en_ns param='(clk_en_half - sequencer_clk_fall) * 1e9'",
        ".meas tran clk_fall_to_ready_ns param='(ready_half - sequencer_clk_fall) * 1e9'",
        ".meas tran clk_en_settle_ns param='(sequencer_next_rise - clk_en_settled) * 1e9'",
    ]


def above(node, share):
    return f"v({node}) > {share:g} * {{vdd}}"


def below(node, share):
    return f"v({node}) < {share:g} * {{vdd}}"


# Access sequence of the timing bench: (kind, address, data). Each access is
# named by its kind and the kind before it, so every transition between reads,
# writes and idle cycles appears at least once. Every word read holds a 1 in
# bit 0 and, but for the ones, a 0 in bit 1, which the overlap figures watch.
TIMING_SEQUENCE = [
    ("write", 3, 0xFFFF),
    ("read", 3, None),
    ("read", 0, None),
    ("write", 9, 0x5555),
    ("idle", None, None),
    ("read", 9, None),
    ("idle", None, None),
    ("write", 11, 0x5555),
    ("read", 11, None),
]

def timing_accesses(stimulus, first, contents):
    """Issues TIMING_SEQUENCE from `first` on.

    Returns (cycle, kind, address, transition, word) for each access, where
    word is the data written or the word expected from a read.
    """
    words = list(contents)
    previous = "reset"
    accesses = []
    for offset, (kind, address, data) in enumerate(TIMING_SEQUENCE):
        cycle = first + offset
        word = None
        if kind == "write":
            stimulus.access(cycle, address, data)
            words[address] = word = data
        elif kind == "read":
            word = words[address]
            stimulus.read(cycle, address, word)
        else:
            stimulus.idle(cycle)
        accesses.append((cycle, kind, address, f"{kind}_after_{previous}", word))
        previous = kind
    return accesses


def launched_pin(stimulus, cycle):
    """A pin that changes at the launch after the rise of `cycle`, and its edge."""
    when = rise(cycle) + LAUNCH_NS
    for name in ("cen", "wen", "a0", "a1", "a2", "a3") + tuple(f"d{bit}" for bit in range(BITS)):
        for time, level in stimulus.edges[name]:
            if abs(time - when) < 1e-9:
                return name, "RISE" if level else "FALL"
    raise ValueError(f"no input changes after the rise of cycle {cycle}")


def deviation(names, target):
    """The one of `names` farthest from `target`, as nested conditionals."""
    expression = names[0]
    for name in names[1:]:
        expression = f"(abs({name} - {target}) > abs({expression} - {target}) ? {name} : {expression})"
    return expression


def timing():
    """Reset release and every transition between reads, writes and idle cycles."""
    contents = retention_contents()
    stimulus = Stimulus()
    first = wake_from_reset(stimulus)
    accesses = timing_accesses(stimulus, first, contents)
    last = accesses[-1][0] + 1
    stimulus.idle(last)
    stop = rise(last) + LAUNCH_NS + 1

    # bit 0 of every word read is a stored 1 and bit 1 a stored 0, but for the ones
    rbl_one = "xdut.xcore.xcolumn0.rbl"
    rbl_zero = "xdut.xcore.xcolumn1.rbl"
    # The I/O slice is its flat extraction, where the register's inner clock
    # x1/cki is the net x1_cki
    register_clock = "xdut.xcore.xio0.xout_reg_cki"
    reads = [(cycle, address, word) for cycle, kind, address, _name, word in accesses if kind == "read"]

    lines = header("Timing: orderings, interlocks and row delay from reset release through every "
                   "transition between reads, writes and idle cycles")
    lines += stimulus.sources() + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)] + ["clk", "cen", "wen", "a0", "a1", "a2", "a3"]
                  + ["ready", "xdut.clk_en"]
                  + ["xdut.lclk", "xdut.dclk", "xdut.we", "xdut.sck", "xdut.pre_n", "xdut.clamp", "xdut.vddp",
                     "xdut.pclk0", "xdut.pclk_read", "xdut.xperiphery.xcontrol.release",
                     "xdut.xperiphery.xcontrol.read_clock", "xdut.xperiphery.xcontrol.read_en_b",
                     rbl_one, rbl_zero, register_clock]
                  + [f"xdut.xcore.{line}{row}" for line in ("rwl", "rwlb", "wwl") for row in range(WORDS)])
    lines += read_checks(stimulus, name="timing_read_bits")

    # Q must keep the last word read through write and idle cycles
    lines += ["", "* Q held through the write and idle cycles after a read"]
    held_terms = []
    for cycle, kind, _address, _name, _word in accesses:
        reads_before = [word for read_cycle, _read_address, word in reads if read_cycle < cycle]
        if kind == "read" or not reads_before:
            continue
        lines += q_word_measures(f"held{cycle}", reads_before[-1], rise(cycle + 1) + LAUNCH_NS, held_terms)
    lines += sum_measure("held_q_bits", held_terms)

    # An idle cycle ends at the CLK fall, so the next read's enable comes soon
    # after PCLK_READ falls, and the read flag must have closed by then.
    lines += ["", "* read flag closed before the read enable of the access after an idle cycle"]
    flag_holds = []
    for cycle, kind, _address, _name, _word in accesses:
        following = [next_kind for next_cycle, next_kind, *_rest in accesses if next_cycle == cycle + 1]
        if kind != "idle" or following != ["read"]:
            continue
        name = f"flag_hold{cycle}"
        lines += edge_margin(name, ("xdut.xperiphery.xcontrol.read_clock", "RISE", fall(cycle) - 2, rise(cycle + 1)),
                             ("xdut.xperiphery.xcontrol.read_en_b", "FALL", fall(cycle) - 2, rise(cycle + 1)))
        flag_holds.append(name)
    lines.append(f".meas tran flag_hold_ns param='{worst('min', flag_holds)}'")

    lines += ["", "* CLK_EN and READY after the CLK fall that raises them, against the next rise"]
    lines += sequencer_output_measures(fall(first - 1), rise(first))

    by_transition = {}

    def note(figure, transition, name):
        by_transition.setdefault((figure, transition), []).append(name)

    lines += ["", "* input hold: latch clock rise to the input change 5 ns after CLK rise"]
    holds = []
    for cycle, kind, _address, transition, _word in accesses:
        pin, edge = launched_pin(stimulus, cycle)
        name = f"hold{cycle}"
        lines += edge_margin(name, ("xdut.lclk", "RISE", rise(cycle) - 2, rise(cycle) + LAUNCH_NS),
                             (pin, edge, rise(cycle), rise(cycle) + 2 * LAUNCH_NS))
        holds.append(name)
        note("hold", transition, name)
        if kind == "write":
            # the data latches close on their own clock, in write cycles only
            name = f"hold_data{cycle}"
            lines += edge_margin(name, ("xdut.dclk", "RISE", rise(cycle) - 2, rise(cycle) + LAUNCH_NS),
                                 (pin, edge, rise(cycle), rise(cycle) + 2 * LAUNCH_NS))
            holds.append(name)
            note("hold", transition, name)
    lines.append(f".meas tran hold_margin_ns param='{worst('min', holds)}'")

    lines += ["", "* write release: WWL fall to WE fall"]
    releases = []
    for cycle, kind, address, transition, word in accesses:
        if kind != "write":
            continue
        name = f"write_release{cycle}"
        lines += edge_margin(name, (f"xdut.xcore.wwl{address}", "FALL", fall(cycle), rise(cycle + 1)),
                             ("xdut.we", "FALL", fall(cycle), rise(cycle + 1)))
        releases.append(name)
        note("write_release", transition, name)
    lines.append(f".meas tran write_release_ns param='{worst('min', releases)}'")

    lines += ["", "* latch reopen: wordline fall to latch clock fall, every read and write"]
    reopens = []
    for cycle, kind, address, transition, word in accesses:
        if kind == "idle":
            continue
        line = f"xdut.xcore.{'wwl' if kind == 'write' else 'rwl'}{address}"
        name = f"reopen{cycle}"
        lines += edge_margin(name, (line, "FALL", fall(cycle), rise(cycle + 1)),
                             ("xdut.lclk", "FALL", fall(cycle), rise(cycle + 1)))
        reopens.append(name)
        note("latch_reopen", transition, name)
    lines.append(f".meas tran latch_reopen_ns param='{worst('min', reopens)}'")

    lines += ["", "* CLK to RWL and RWL to the sample edge, every read"]
    delays, samples = [], []
    for cycle, address, _word in reads:
        line = f"xdut.xcore.rwl{address}"
        lines += edge_margin(f"rwl_delay{cycle}", ("clk", "RISE", rise(cycle) - 2, rise(cycle) + 2),
                             (line, "RISE", rise(cycle), fall(cycle)))
        lines += edge_margin(f"sample{cycle}", (line, "RISE", rise(cycle), fall(cycle)),
                             ("xdut.sck", "RISE", fall(cycle), rise(cycle + 1)))
        delays.append(f"rwl_delay{cycle}")
        samples.append(f"sample{cycle}")
    lines.append(f".meas tran clk_to_rwl_ns param='{worst('max', delays)}'")
    lines.append(f".meas tran sample_delay_ns param='{deviation(samples, 15)}'")

    lines += ["", "* RBL disturbance of the interlocked pairs, each read in its own cycle"]
    for cycle, kind, address, transition, word in accesses:
        if kind != "read":
            continue
        rwl, rwlb = f"xdut.xcore.rwl{address}", f"xdut.xcore.rwlb{address}"
        if not (word >> 1) & 1:
            name = f"rwlb_overlap{cycle}"
            lines += overlap_disturbance(name, f"{above(rwl, 0.1)} && {above(rwlb, 0.1)}",
                                         rbl_zero, rise(cycle), rise(cycle + 1))
            note("rwlb_overlap", transition, f"{name}_mv")
        name = f"precharge_overlap{cycle}"
        lines += overlap_disturbance(name, f"{above(rwl, 0.1)} && {below('xdut.pre_n', 0.9)}",
                                     rbl_one, rise(cycle), rise(cycle + 1))
        note("precharge_overlap", transition, f"{name}_mv")
        name = f"sample_overlap{cycle}"
        lines += overlap_disturbance(name, f"{below('xdut.pre_n', 0.9)} && {below(register_clock, 0.5)}",
                                     rbl_one, fall(cycle), rise(cycle + 1))
        note("sample_overlap", transition, f"{name}_mv")

    lines += ["", "* each figure by transition, and the worst over all"]
    worst_overall = {"rwlb_overlap": [], "precharge_overlap": [], "sample_overlap": []}
    for (figure, transition), names in by_transition.items():
        function = "max" if figure.endswith("overlap") else "min"
        unit = "mv" if figure.endswith("overlap") else "ns"
        name = f"{figure}_{transition}_{unit}"
        lines.append(f".meas tran {name} param='{worst(function, names)}'")
        if figure in worst_overall:
            worst_overall[figure].append(name)
    for figure, names in worst_overall.items():
        lines.append(f".meas tran {figure}_mv param='{worst('max', names)}'")

    # The deck starts from uic with every node at 0 V under the full supply, and
    # that first step couples up to 170 mV into the lines before any gate has
    # settled, so the maximum is taken from 2 ns on.
    lines += ["", "* highest wordline while CLAMP is high, after the start-up step"]
    lines += clamped_maximum("clamp_wordline", "xdut.clamp",
                             [f"xdut.xcore.{line}{row}" for line in ("rwl", "rwlb", "wwl") for row in range(WORDS)],
                             start_ns=2)
    lines += ["", *transient(stop), ".end"]
    return lines



# Word read in the one awake cycle between two sleeps
PULSE_WAKE_ADDRESS = 10


def sleep_pulse():
    """SLEEP pulses of one cycle: high while awake, and low while asleep.

    A write is issued into the cycle that the high pulse gates, and reads
    come after it and in the one awake cycle of the low pulse.
    """
    contents = retention_contents()
    stimulus = Stimulus()
    read_before = wake_from_reset(stimulus)
    stimulus.read(read_before, 0, contents[0])

    # SLEEP is sampled high at the fall of the read, so the next rise has no
    # PCLK. The write issued at that rise must leave the array unchanged.
    gated = read_before + 1
    stimulus.set(read_before, sleep=1)
    stimulus.access(gated, WAKE_ADDRESS, contents[WAKE_ADDRESS] ^ 0xFFFF)
    stimulus.set(gated, sleep=0)
    read_after = gated + 1
    stimulus.read(read_after, WAKE_ADDRESS, contents[WAKE_ADDRESS])

    # Asleep from the read on, then awake for the one rise of a read, with
    # SLEEP high again as that read runs. SLEEP falls 5 ns after the rise
    # after which the entry turns the header off, so close to that turn-off
    # (3.3 ns after the rise at ff_hot), and the header and the clamps must
    # come back for the read and hold through it.
    stimulus.set(read_after, sleep=1)
    wake = read_after + 4
    stimulus.set(wake, sleep=0)
    stimulus.read(wake + 1, PULSE_WAKE_ADDRESS, contents[PULSE_WAKE_ADDRESS])
    stimulus.set(wake + 1, sleep=1)
    stimulus.idle(wake + 2)
    stop = rise(wake + 2) + LAUNCH_NS + 1

    lines = header("Sleep pulses: SLEEP high for one cycle with a write issued into the gated cycle, then a read; "
                   "SLEEP low for one cycle in sleep, with a read")
    lines += stimulus.sources() + [""] + macro_instance()
    lines += cell_initial_conditions(contents)
    lines += [""]
    lines += save([f"q{bit}" for bit in range(BITS)] + ["xdut.pclk0", "xdut.pclk_read", "xdut.pre_n", "xdut.sck"]
                  + [cell_node(address, bit) for address in range(WORDS) for bit in range(BITS)])
    lines += read_checks(stimulus, name="pulse_before_bits", reads=[0])
    lines += read_checks(stimulus, name="pulse_word_bits", reads=[1])
    lines += read_checks(stimulus, name="pulse_wake_bits", reads=[2])
    lines += [""]
    lines += cell_checks(contents, stop - 1, "pulse_cells")
    lines += ["", *transient(stop), ".end"]
    return lines


BENCHES = {
    "pattern": pattern,
    "address": address_map,
    "sleep": sleep,
    "wake": wake,
    "wake_reset": wake_reset,
    "wake_cancel": wake_cancel,
    "energy": energy,
    "column_read": column_read,
    "timing": timing,
    "sleep_pulse": sleep_pulse,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).parent), help="folder for the decks")
    parser.add_argument("benches", nargs="*", default=sorted(BENCHES))
    args = parser.parse_args()
    for name in args.benches:
        path = Path(args.out) / f"{name}.sp"
        path.write_text("\n".join(BENCHES[name]()) + "\n")


if __name__ == "__main__":
    main()
