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


def test_vddp_users_are_split_below_the_header():
    text = (ROOT / "spice/awaro.spice").read_text()
    top = energy_breakdown.split_supply(text, "awaro", energy_breakdown.TOP_DOMAINS, True)
    both = energy_breakdown.split_supply(top, "awaro", energy_breakdown.VDDP_DOMAINS, False, supply="VDDP")
    lines = both.splitlines()
    assert "xheader vdd_header VDDP HDR_N header" in lines
    assert "xdecap0 vddp_decap VSS decap" in lines
    users = [line.split()[0] for line in lines if line[:1] == "x" and " VDDP " in f"{line} "]
    assert users == ["xheader"]


def known_values():
    names = [name for name, _label, _patterns in energy_breakdown.TOP_DOMAINS + energy_breakdown.VDDP_DOMAINS
             + energy_breakdown.CONTROL_DOMAINS]
    values = {f"{name}_pj": 0.0 for name in names}
    values.update({f"{name}_worst_pj": 0.0 for name in names})
    values.update(header_pj=1.2, array_pj=0.1, sequencer_pj=0.2, periphery_pj=0.3, sample_gate_pj=0.1,
                  release_cells_pj=0.05, header_driver_pj=0.01, clamp_driver_pj=0.02, decoder_pj=0.4,
                  columns_pj=0.8, total_pj=1.83, read_energy_pj=2.5, energy_read_bits=96, pin_a0_pj=0.02,
                  pin_clk_pj=0.03, header_worst_pj=1.7, columns_worst_pj=1.3, sequencer_worst_pj=0.2)
    return values


def test_rows_known_answer():
    table = dict(energy_breakdown.rows(known_values()))
    assert table["VDD into the header (VDDP), of which:"] == pytest.approx(1.2)
    assert table["    Row decoder"] == pytest.approx(0.4)
    assert table["Other periphery VDD pins"] == pytest.approx(0.15)
    assert table["Header and clamp drivers"] == pytest.approx(0.03)
    assert table["Input pins' sources"] == pytest.approx(0.05)
    assert table["Total from VDD"] == pytest.approx(1.83)
    assert table["Not assigned"] == pytest.approx(1.83 - 1.2 - 0.1 - 0.2 - 0.3 - 0.03)


def test_worst_rows_take_the_worst_read():
    table = dict(energy_breakdown.rows(known_values(), "worst_pj"))
    assert table["    Precharge and sense, 16 columns"] == pytest.approx(1.3)
    assert table["Total from VDD"] == pytest.approx(2.5)
    assert table["Not assigned"] == pytest.approx(2.5 - 1.7 - 0.2)
    assert "Input pins' sources" not in table


def test_summary_columns():
    text = energy_breakdown.summary(known_values(), "tt", "abc")
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line.strip()) for line in text.splitlines())}
    assert rows["VDD into the header (VDDP), of which:"] == ["1.200 pJ", "1.700 pJ"]
    assert rows["Input pins' sources"] == ["0.050 pJ"]
    assert "2.500 pJ" in text and "96 bits" in text


def test_figures_missing_fail(tmp_path):
    values = known_values()
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    assert energy_breakdown.figures(log)["header_pj"] == 1.2
    for missing in ("total_pj", "columns_worst_pj"):
        log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if name != missing))
        with pytest.raises(SystemExit):
            energy_breakdown.figures(log)
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if not name.startswith("pin_")))
    with pytest.raises(SystemExit):
        energy_breakdown.figures(log)
