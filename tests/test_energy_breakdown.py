"""Tests of the read energy breakdown."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import energy_breakdown  # noqa: E402
from energy_breakdown import macro_bench  # noqa: E402


def test_windows_are_the_bench_read_cycles():
    cycles = energy_breakdown.windows(macro_bench.energy())
    assert cycles[0] == (160.0, 210.0)
    assert cycles[-1] == (360.0, 410.0)
    assert len(cycles) == 5
    with pytest.raises(SystemExit):
        energy_breakdown.windows([".meas tran charge1 INTEG i(vload) FROM=1n TO=2n"])


def test_pins_are_every_input_source():
    names = energy_breakdown.pins(macro_bench.energy())
    assert names[0] == "clk"
    assert {"a0", "a3", "cen", "wen", "d15", "rst_n", "sleep"} <= set(names)
    assert "load" not in names and "dd" not in names
    with pytest.raises(SystemExit):
        energy_breakdown.pins(["va0 a0_source 0 PWL(0 0)"])


def test_deck_measures_each_domain_and_pin_per_read():
    lines = energy_breakdown.deck(Path("build/case"))
    assert ".include $ROOT/build/case/awaro.spice" in lines
    assert ".include $ROOT/spice/awaro.spice" not in lines
    assert lines[-1] == ".end"
    assert ".meas tran header_charge INTEG i(v.xdut.vheader) FROM=160n TO=410n" in lines
    assert ".meas tran header_pj param='header_charge / 5 * vdd * 1e12'" in lines
    assert ".meas tran total_pj param='-total_charge / 5 * vdd * 1e12'" in lines
    assert (".meas tran pin_a0_energy INTEG par('-v(a0_source) * i(va0)') FROM=160n TO=410n") in lines
    assert any(line.startswith(".meas tran read_energy_pj") for line in lines)
    assert lines.index(".meas tran total_pj param='-total_charge / 5 * vdd * 1e12'") < lines.index(".end")


def test_groups_cover_every_domain_once():
    grouped = [name for _label, names in energy_breakdown.GROUPS for name in names]
    domains = [name for name, _label, _patterns in energy_breakdown.TOP_DOMAINS + energy_breakdown.CONTROL_DOMAINS]
    assert sorted(grouped + ["periphery"]) == sorted(domains)


def known_values():
    values = {f"{name}_pj": 0.0 for name, _label, _patterns in
              energy_breakdown.TOP_DOMAINS + energy_breakdown.CONTROL_DOMAINS}
    values.update(header_pj=1.2, array_pj=0.1, sequencer_pj=0.2, periphery_pj=0.3, sample_gate_pj=0.1,
                  release_cells_pj=0.05, header_driver_pj=0.01, clamp_driver_pj=0.02, unassigned_pj=0.0,
                  total_pj=1.83, read_energy_pj=1.9, energy_read_bits=96, pin_a0_pj=0.02, pin_clk_pj=0.03)
    return values


def test_rows_known_answer():
    table = dict(energy_breakdown.rows(known_values()))
    assert table["Periphery through the header (VDDP)"] == pytest.approx(1.2)
    assert table["Other periphery VDD pins"] == pytest.approx(0.15)
    assert table["Header and clamp drivers"] == pytest.approx(0.03)
    assert table["Input pins' sources"] == pytest.approx(0.05)
    assert table["Total from VDD (mean read)"] == pytest.approx(1.83)


def test_summary_shares():
    text = energy_breakdown.summary(known_values(), "tt", "abc")
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line.strip()) for line in text.splitlines())}
    assert rows["Periphery through the header (VDDP)"] == ["1.200 pJ", "65.6%"]
    assert "1.900 pJ" in text and "96 bits" in text


def test_figures_missing_fail(tmp_path):
    values = known_values()
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    assert energy_breakdown.figures(log)["header_pj"] == 1.2
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if name != "total_pj"))
    with pytest.raises(SystemExit):
        energy_breakdown.figures(log)
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if not name.startswith("pin_")))
    with pytest.raises(SystemExit):
        energy_breakdown.figures(log)
