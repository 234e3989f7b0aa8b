"""Tests of the whole-macro deck writer."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench  # noqa: E402


def test_clock_edges():
    assert macro_bench.rise(0) == 10.0
    assert macro_bench.rise(3) == 160.0
    assert macro_bench.fall(3) == 175.0


def test_words():
    assert macro_bench.checkerboard(0) == 0x5555
    assert macro_bench.checkerboard(1) == 0xAAAA
    assert macro_bench.checkerboard(2, inverse=True) == 0xAAAA
    assert macro_bench.address_word(3) == 0xC3C3
    assert macro_bench.address_word(10) == 0x5A5A
    assert len({macro_bench.address_word(a) for a in range(16)}) == 16


def test_access_is_launched_after_the_previous_rise():
    stimulus = macro_bench.Stimulus()
    stimulus.access(4, address=0b1010, data=0x0001)
    launch = macro_bench.rise(3) + macro_bench.LAUNCH_NS
    assert stimulus.edges["cen"] == [(launch, 0)]
    assert stimulus.edges["wen"] == [(launch, 0)]
    assert stimulus.edges["a1"] == [(launch, 1)]
    assert stimulus.edges["a0"] == []
    assert stimulus.edges["d0"] == [(launch, 1)]


def test_pwl_ramps_one_ns_around_the_launch():
    stimulus = macro_bench.Stimulus()
    stimulus.set(0, rst_n=1)
    source = [line for line in stimulus.sources() if line.startswith("vrst_n")][0]
    assert source == "vrst_n rst_n_source 0 PWL(0 0 14.5n 0 15.5n {vdd})"


def test_read_check_expects_each_bit():
    stimulus = macro_bench.Stimulus()
    stimulus.read(5, address=1, expected=0x0002)
    lines = macro_bench.read_checks(stimulus)
    terms = re.findall(r"\(r0_q(\d+) ([<>]) vdd/2", "\n".join(lines))
    assert ("0", "<") in terms
    assert ("1", ">") in terms
    assert len(terms) == 16
    assert lines[-1] == ".meas tran correct_bits param='correct_bits_part0'"


def test_energy_takes_the_largest_draw():
    lines = macro_bench.energy()
    energy = [line for line in lines if line.startswith(".meas tran read_energy_pj")][0]
    assert "min(" in energy and "-(" in energy


def test_energy_reports_the_header_drop_over_its_reads():
    lines = macro_bench.energy()
    lowest = [line for line in lines if line.startswith(".meas tran vddp_lowest")][0]
    first_read = macro_bench.rise(2)
    assert f"MIN v(xdut.vddp) FROM={first_read:g}n" in lowest
    assert ".meas tran header_drop_mv param='(vdd - vddp_lowest) * 1e3'" in lines
    assert any(line.startswith(".save") and "v(xdut.vddp)" in line for line in lines)


def test_unknown_bench_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "macro_bench.py"), "--out", str(tmp_path), "no_such_bench"],
        capture_output=True,
    )
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_committed_decks_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "macro_bench.py"), "--out", str(tmp_path)], check=True)
    for deck in tmp_path.iterdir():
        assert deck.read_text() == (ROOT / "benches" / deck.name).read_text(), deck.name


def test_bad_pin_name_fails():
    stimulus = macro_bench.Stimulus()
    with pytest.raises(KeyError):
        stimulus.set(0, no_such_pin=1)


def test_score_counts_matching_bits():
    expression = macro_bench.score_expression(0x0001)
    terms = expression.split(" + ")
    assert len(terms) == 16
    assert terms[0] == "v(q0)"
    assert terms[1] == "({vdd} - v(q1))"
