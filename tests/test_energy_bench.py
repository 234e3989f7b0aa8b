"""Tests of the energy deck's reads."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench  # noqa: E402


def reads():
    lines = macro_bench.energy()
    cycles = [line for line in lines if line.startswith(".meas tran r") and "_q0 FIND" in line]
    return lines, cycles


def test_every_address_bit_and_every_q_toggles_between_reads():
    first, second = macro_bench.ENERGY_ADDRESSES
    assert first ^ second == macro_bench.WORDS - 1
    contents = [0xFFFF if address % 2 == 0 else 0x0000 for address in range(macro_bench.WORDS)]
    assert contents[first] ^ contents[second] == 0xFFFF
    assert 0xFFFF in (contents[first], contents[second])


def test_address_pins_toggle_in_every_read():
    lines, _cycles = reads()
    for bit in range(4):
        source = next(line for line in lines if line.startswith(f"va{bit} "))
        # reads of 0, 15, 0, 15, 0, 15, two idle cycles, 0 and 15, then
        # writes of 0 and 15: nine changes, two points each, plus the start
        assert source.count("n ") == 18


def launches(lines, pin):
    """Times (ns) at which a pin's source starts to change."""
    source = next(line for line in lines if line.startswith(f"v{pin} "))
    points = source.split("PWL(")[1].rstrip(")").split()
    return [float(points[index].rstrip("n")) for index in range(2, len(points), 4)]


def window(lines, name):
    line = next(line for line in lines if line.startswith(f".meas tran {name} INTEG"))
    start, stop = (float(word.split("=")[1].rstrip("n")) for word in line.split()[-2:])
    return start, stop


def test_idle_window_has_no_input_change():
    lines = macro_bench.energy()
    start, stop = window(lines, "idle_charge")
    assert stop - start == macro_bench.PERIOD_NS
    for pin in ["cen", "wen", "a0", "a3", "d0", "d15"]:
        assert not any(start < when < stop for when in launches(lines, pin)), pin
    # CEN is high over the whole window
    cen = launches(lines, "cen")
    assert any(when < start for when in cen)


def test_every_d_bit_toggles_into_the_toggled_reads():
    lines = macro_bench.energy()
    first, _stop = window(lines, "toggle_charge0")
    write, _stop = window(lines, "write_charge")
    for bit in range(macro_bench.BITS):
        # D changes at the launch of the two reads and of the measured write
        assert launches(lines, f"d{bit}") == [first - 50 + 4.5, first + 4.5, write - 50 + 4.5]


def test_measured_write_flips_every_cell_of_its_word():
    lines = macro_bench.energy()
    start, stop = window(lines, "write_charge")
    assert stop - start == macro_bench.PERIOD_NS
    for bit in range(4):
        assert launches(lines, f"a{bit}")[-1] == start - 50 + 4.5
    # address 15 held 0x0000 and is written 0xFFFF; address 0 was written 0x0000 before
    checks = [line for line in lines if line.startswith(".meas tran written_cells_15_")]
    assert len(checks) == macro_bench.BITS
    terms = next(line for line in lines if line.startswith(".meas tran written_cells_part15 "))
    assert terms.count("> vdd/2") == macro_bench.BITS
    terms = next(line for line in lines if line.startswith(".meas tran written_cells_part0 "))
    assert terms.count("< vdd/2") == macro_bench.BITS


def test_toggled_reads_have_their_own_count():
    lines = macro_bench.energy()
    count = next(line for line in lines if line.startswith(".meas tran toggle_read_bits param="))
    assert "part1" in count and "part2" not in count
    assert any(line.startswith(".meas tran toggle_read_energy_pj") and "toggle_charge1" in line for line in lines)


def test_read_count_matches_its_row():
    lines, _cycles = reads()
    assert any(line.startswith(".meas tran energy_read_bits param=") and "part5" in line for line in lines)
    assert not any("part6" in line for line in lines if line.startswith(".meas tran energy_read_bits"))
