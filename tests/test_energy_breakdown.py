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


def test_deck_measures_each_part_and_pin_per_read():
    lines = energy_breakdown.deck(Path("build/case"))
    for level in ("awaro", "control", "periphery", "predecoder", "core"):
        assert f".include $ROOT/build/case/{level}.spice" in lines
        assert f".include $ROOT/spice/{level}.spice" not in lines
    assert lines[-1] == ".end"
    assert "bheader_current header_current 0 V=i(v.xdut.vheader)" in lines
    assert ".meas tran header_charge INTEG v(header_current) FROM=160n TO=410n" in lines
    assert ".meas tran header_pj param='header_charge / 5 * vdd * 1e12'" in lines
    assert ".meas tran total_pj param='-total_charge / 5 * vdd * 1e12'" in lines
    assert (".meas tran pin_a0_energy INTEG par('-v(a0_source) * i(va0)') FROM=160n TO=410n") in lines
    assert lines.index(".meas tran total_pj param='-total_charge / 5 * vdd * 1e12'") < lines.index(".end")


def test_drawn_leaves_are_not_split():
    lines = energy_breakdown.deck(Path("build/case"))
    assert "brows_current rows_current 0 V=i(v.xdut.xcore.vrows)" in lines
    assert "bio_current io_current 0 V=i(v.xdut.xcore.vio)" in lines
    for level in ("row_slice", "io_slice", "read_column"):
        assert not any(level in line for line in lines if line.startswith(".include")), level


def test_every_part_once_and_aggregates_are_parts():
    names = [name for name, _label, _sources in energy_breakdown.parts()]
    assert len(names) == len(set(names))
    assert energy_breakdown.AGGREGATES <= set(names)


def test_split_levels_assign_every_supply_pin():
    texts = energy_breakdown.split_levels()
    lines = texts["awaro"].splitlines()
    assert "xheader vdd_header VDDP HDR_N header" in lines
    assert "xdecap0 vddp_decap VSS decap" in lines
    users = [line.split()[0] for line in lines if line[:1] == "x" and " VDDP " in f"{line} "]
    assert users == ["xheader"]
    for level in ("control", "predecoder", "core", "periphery"):
        inside = [line for line in texts[level].splitlines() if line[:1] == "x"]
        assert not any(" VDDP " in f" {line} " for line in inside), level


def test_an_unassigned_instance_fails(monkeypatch):
    text = (ROOT / "spice/core.spice").read_text()
    extra = text.replace(".ends", "xstray a b VDDP VSS inv_1\n.ends")
    monkeypatch.setattr(energy_breakdown.Path, "read_text",
                        lambda self, *args, **kwargs: extra if self.name == "core.spice"
                        else Path.open(self).read())
    with pytest.raises(SystemExit, match="xstray"):
        energy_breakdown.split_levels()


def known_values():
    names = [name for name, _label, _sources in energy_breakdown.parts()]
    values = {f"{name}_pj": 0.0 for name in names}
    values.update({f"{name}_worst_pj": 0.0 for name in names})
    values.update(header_pj=1.2, core_vdd_pj=0.1, array_pj=0.08, sequencer_pj=0.2, periphery_pj=0.3, sample_gate_pj=0.1,
                  release_cells_pj=0.05, total_pj=1.83, read_energy_pj=2.5, energy_read_bits=96,
                  pin_a0_pj=0.02, pin_clk_pj=0.03, core_pj=0.9, columns_pj=0.7, release_row_pj=0.4,
                  header_worst_pj=1.7, columns_worst_pj=1.3, release_row_worst_pj=0.2,
                  sequencer_worst_pj=0.25, io_worst_pj=0.11)
    return values


def test_ranking_known_answer():
    table = energy_breakdown.ranking(known_values(), "pj")
    labels = [label for label, _energy in table]
    assert labels[:3] == ["Precharge and sense, 16 columns", "Write release row", "Sequencer, kit cells"]
    rows = dict(table)
    assert rows["Other periphery VDD pins"] == pytest.approx(0.15)
    assert rows["Total from VDD"] == pytest.approx(1.83)
    assert rows["Not assigned"] == pytest.approx(1.83 - 1.2 - 0.1 - 0.2 - 0.3)
    assert "Header (every VDDP user)" not in rows


def test_worst_ranking_takes_the_worst_read():
    table = energy_breakdown.ranking(known_values())
    assert [label for label, _energy in table[:4]] == [
        "Precharge and sense, 16 columns", "Sequencer, kit cells", "Write release row", "Column I/O slices"]
    rows = dict(table)
    assert rows["Total from VDD"] == pytest.approx(2.5)
    assert rows["Not assigned"] == pytest.approx(2.5 - 1.7 - 0.25)


def test_domains_known_answer():
    rows = dict(energy_breakdown.domains(known_values()))
    assert rows["Header (every VDDP user)"] == pytest.approx(1.2)
    assert rows["    Core"] == pytest.approx(0.9)
    assert rows["    Array cells"] == pytest.approx(0.08)
    assert rows["Input pins' sources"] == pytest.approx(0.05)
    assert "Input pins' sources" not in dict(energy_breakdown.domains(known_values(), "worst_pj"))


def test_summary_names_the_three_largest():
    text = energy_breakdown.summary(known_values(), "tt", "abc")
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line.strip()) for line in text.splitlines())}
    assert rows["Header (every VDDP user)"] == ["1.200 pJ", "1.700 pJ"]
    assert rows["Write release row"] == ["0.200 pJ", "0.400 pJ"]
    assert ("largest parts: Precharge and sense, 16 columns 1.300 pJ, Sequencer, kit cells 0.250 pJ, "
            "Write release row 0.200 pJ") in text
    assert "2.500 pJ at tt" in text and "96 bits" in text and "commit abc" in text


def test_figures_missing_fail(tmp_path):
    values = known_values()
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    assert energy_breakdown.figures(log)["header_pj"] == 1.2
    for missing in ("total_pj", "columns_worst_pj", "read_flag_pj"):
        log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if name != missing))
        with pytest.raises(SystemExit):
            energy_breakdown.figures(log)
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if not name.startswith("pin_")))
    with pytest.raises(SystemExit):
        energy_breakdown.figures(log)
