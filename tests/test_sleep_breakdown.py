"""Tests of the sleep current breakdown."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sleep_breakdown  # noqa: E402
from sleep_breakdown import macro_bench  # noqa: E402

DOMAINS = [("cells", "Cells", ["xcell*"]), ("buffer", "Buffer", ["xbuf"])]

NETLIST = """* top
.subckt top A Y VDD VSS
xcell0 A n1 VDD VSS bitcell
xcell1 A n2
+ VDD VSS bitcell
xbuf A Y VDD VSS inv_1
xgate A Y VDDP VSS inv_1
.ends top
"""


def test_split_supply_moves_each_domain_to_its_own_source():
    text = sleep_breakdown.split_supply(NETLIST, "top", DOMAINS, False)
    lines = text.splitlines()
    assert "vcells VDD vdd_cells 0" in lines
    assert "vbuffer VDD vdd_buffer 0" in lines
    assert "xcell0 A n1 vdd_cells VSS bitcell" in lines
    assert "xcell1 A n2 vdd_cells VSS bitcell" in lines
    assert "xbuf A Y vdd_buffer VSS inv_1" in lines
    assert "xgate A Y VDDP VSS inv_1" in lines
    assert lines[1] == ".subckt top A Y VDD VSS"


def test_split_supply_fails_on_an_instance_without_a_domain():
    with pytest.raises(SystemExit):
        sleep_breakdown.split_supply(NETLIST, "top", DOMAINS[:1], True)


def test_split_supply_fails_on_a_domain_without_an_instance():
    domains = DOMAINS + [("clamp", "Clamp", ["xclamp_*"])]
    with pytest.raises(SystemExit):
        sleep_breakdown.split_supply(NETLIST, "top", domains, False)


def test_sample_gate_unclocked():
    line = "xrep_gate CLK_B ACCEPTED rep_gclk VDD VSS clock_gate\n"
    assert sleep_breakdown.sample_gate_unclocked(line).split()[1] == "VSS"
    with pytest.raises(SystemExit):
        sleep_breakdown.sample_gate_unclocked(line.replace("CLK_B", "CLK_I"))


def test_macro_netlists_keep_no_instance_on_vdd():
    awaro = (ROOT / "spice/awaro.spice").read_text()
    core = (ROOT / "spice/core.spice").read_text()
    control = (ROOT / "spice/control.spice").read_text()
    top = sleep_breakdown.split_supply(awaro, "awaro", sleep_breakdown.TOP_DOMAINS, True)
    array = sleep_breakdown.split_supply(core, "core", sleep_breakdown.CORE_DOMAINS, True)
    inner = sleep_breakdown.split_supply(control, "control", sleep_breakdown.CONTROL_DOMAINS, False)
    for text in (top, array, inner):
        instances = [line.split() for line in text.splitlines() if line[:1] in "xX"]
        assert instances
        assert not [words[0] for words in instances if "VDD" in words[1:]]


def test_deck_stops_at_the_end_of_the_running_windows():
    lines = sleep_breakdown.deck(Path("build/case"))
    assert ".include $ROOT/build/case/awaro.spice" in lines
    assert ".include $ROOT/build/case/control.spice" in lines
    assert ".include $ROOT/build/case/core.spice" in lines
    assert ".include $ROOT/spice/awaro.spice" not in lines
    assert lines[-2:] == [".tran 1n 1811n", ".end"]
    assert ".meas tran array_charge_low INTEG i(v.xdut.xcore.varray) FROM=210n TO=1210n" in lines
    assert ".meas tran array_charge_high INTEG i(v.xdut.xcore.varray) FROM=1310n TO=1810n" in lines
    assert (".meas tran sample_gate_charge_high INTEG i(v.xdut.xperiphery.xcontrol.vsample_gate) "
            "FROM=1310n TO=1810n") in lines
    assert ".meas tran array_low_na param='array_charge_low / 1e-06 * 1e9'" in lines
    assert ".meas tran array_high_na param='array_charge_high / 5e-07 * 1e9'" in lines
    assert (".meas tran unassigned_high_na param='current_high_ua * 1e3 - domains_high_na - pins_high_na'"
            in lines)
    assert not any(line.startswith(".meas tran retained_bits") for line in lines)
    assert not any("stopped" in line for line in lines if line.startswith(".meas"))


def test_window_of_a_missing_case_fails():
    with pytest.raises(SystemExit):
        sleep_breakdown.window(macro_bench.sleep(), "sideways")


def log_text(skip=None):
    names = [name for name, _label, _patterns in sleep_breakdown.TOP_DOMAINS + sleep_breakdown.CORE_DOMAINS
             + sleep_breakdown.CONTROL_DOMAINS]
    text = ""
    for case in sleep_breakdown.CASES:
        text += "".join(f"{name}_{case}_na = {index + 1}.5e+01\n" for index, name in enumerate(names))
        text += f"current_{case}_ua    =  1.02805e+00\npins_{case}_na = 2.0\nunassigned_{case}_na = 0\n"
    if skip:
        text = "".join(line + "\n" for line in text.splitlines() if not line.startswith(skip))
    return text


def test_figures_read_and_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text())
    values = sleep_breakdown.figures(log)
    assert values["core_low_na"] == 15.0
    assert values["current_high_ua"] == pytest.approx(1.02805)

    for skip in ("array_high_na", "pins_low_na"):
        log.write_text(log_text(skip))
        with pytest.raises(SystemExit):
            sleep_breakdown.figures(log)


def summary_values():
    values = {}
    for case, scale in (("low", 1.0), ("high", 2.0)):
        values.update({f"{name}_{case}_na": 0.0 for name, _label, _patterns in sleep_breakdown.TOP_DOMAINS
                       + sleep_breakdown.CORE_DOMAINS})
        values.update({f"array_{case}_na": 300.0 * scale, f"periphery_{case}_na": 150.0 * scale,
                       f"sample_gate_{case}_na": 100.0 * scale, f"release_cells_{case}_na": 20.0 * scale,
                       f"pins_{case}_na": 30.0 * scale, f"unassigned_{case}_na": 0.0,
                       f"current_{case}_ua": 0.6 * scale})
    return values


def test_summary_takes_the_control_domains_out_of_the_periphery():
    text = sleep_breakdown.summary(summary_values(), None, "ff_hot", "abc")
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line.strip()) for line in text.splitlines())}
    assert rows["Array, 256 cells"] == ["300.0 nA", "50.0%", "600.0 nA", "50.0%"]
    assert rows["Other periphery VDD pins"] == ["30.0 nA", "5.0%", "60.0 nA", "5.0%"]
    assert rows["Sample clock gate"] == ["100.0 nA", "16.7%", "200.0 nA", "16.7%"]
    assert rows["Input pins, by magnitude"] == ["30.0 nA", "5.0%", "60.0 nA", "5.0%"]
    assert rows["Total (sleep current)"] == ["600.0 nA", "100.0%", "1200.0 nA", "100.0%"]
    assert rows["Domain"] == ["Inputs low", "Inputs high"]
