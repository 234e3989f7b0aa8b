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
        # six reads from address 0: five changes, two points each, plus the start
        assert source.count("n ") == 10


def test_read_count_matches_its_row():
    lines, _cycles = reads()
    assert any(line.startswith(".meas tran energy_read_bits param=") and "part5" in line for line in lines)
    assert not any("part6" in line for line in lines if line.startswith(".meas tran energy_read_bits"))
