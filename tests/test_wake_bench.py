"""Tests of the wake benches' supply network and their ramp figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench  # noqa: E402
from measure_deck import run_measure_deck  # noqa: E402


def run_deck(tmp_path, lines, stop=40, step=0.01):
    return run_measure_deck(tmp_path, lines, stop, step=step, uic=True, name="ramp")


def pulse(name, node, start, level, width=1):
    """A current of `level` amps drawn from `node` for `width` ns, with 0.1 ns edges."""
    return f"i{name} {node} 0 PWL(0 0 {start}n 0 {start + 0.1}n {level} {start + width}n {level} {start + width + 0.1}n 0)"


def edge(node, start, first, second):
    return f"v{node} {node} 0 PWL(0 {first} {start}n {first} {start + 1}n {second})"


def ideal_fixture(sleep_fall=10, clamp_fall=20, pin=None, loads=()):
    """An ideal 1 V source that feeds `loads`, a pin level and the SLEEP and CLAMP edges."""
    pin = pin or "vpin vdd 0 1"
    return [
        "vsupply supply 0 1",
        "vdecouple spare 0 0",
        *loads,
        pin,
        edge("sleep", sleep_fall, 1, 0),
        edge("clamp", clamp_fall, 1, 0),
        "vvddp vddp 0 PWL(0 0 12n 0 19n 0.6 30n 1)",
    ]


def ramp(start=10.5, **nodes):
    nodes = {"vddp": "vddp", "clamp": "clamp", **nodes}
    return macro_bench.ramp_measures("sleep", "FALL", start, **nodes)


@pytest.mark.parametrize("first, second", [(0.003, 0.008), (0.008, 0.003)])
def test_peak_is_the_largest_draw_in_the_window(tmp_path, first, second):
    loads = [
        pulse("first", "supply", 12, first),
        pulse("second", "supply", 15, second),
        pulse("late", "supply", 25, 0.02),
        pulse("early", "supply", 5, 0.02),
    ]
    values = run_deck(tmp_path, ideal_fixture(loads=loads) + ramp())
    assert values["peak_supply_ma"] == pytest.approx(8, abs=0.05)


def test_dip_is_the_lowest_pin_level_in_the_window(tmp_path):
    pin = "vpin vdd 0 PWL(0 1 5n 0.8 6n 1 14n 1 15n 0.97 16n 1 25n 1 26n 0.9 27n 1)"
    values = run_deck(tmp_path, ideal_fixture(pin=pin) + ramp())
    assert values["vdd_dip_mv"] == pytest.approx(30, abs=0.5)


def test_vddp_is_a_share_of_the_pin_at_the_clamp_fall(tmp_path):
    # the CLAMP ramp crosses half supply at 20.5 ns, where VDDP is 0.6 + 0.4 * 1.5 / 11
    pin = "vpin vdd 0 PWL(0 1 18n 1 19n 0.8 40n 0.8)"
    values = run_deck(tmp_path, ideal_fixture(pin=pin) + ramp())
    assert values["vddp_release_pct"] == pytest.approx((0.6 + 0.4 * 1.5 / 11) / 0.8 * 100, abs=0.1)
    assert values["ramp_ns"] == pytest.approx(10, abs=0.01)


def test_reset_release_opens_on_a_rise(tmp_path):
    lines = [
        "vsupply supply 0 1",
        "vdecouple spare 0 0",
        pulse("before", "supply", 5, 0.02),
        pulse("inside", "supply", 12, 0.004),
        "vpin vdd 0 1",
        edge("rst_n", 10, 0, 1),
        edge("clamp", 20, 1, 0),
        "vvddp vddp 0 1",
    ]
    lines += macro_bench.ramp_measures("rst_n", "RISE", 10.5, vddp="vddp", clamp="clamp")
    values = run_deck(tmp_path, lines)
    assert values["peak_supply_ma"] == pytest.approx(4, abs=0.05)
    assert values["vddp_release_pct"] == pytest.approx(100, abs=0.01)


def test_missing_clamp_fall_fails(tmp_path):
    fixture = ideal_fixture(clamp_fall=50, loads=[pulse("load", "supply", 12, 0.004)])
    values = run_deck(tmp_path, fixture + ramp())
    for name in ("peak_supply_ma", "vdd_dip_mv", "vddp_release_pct"):
        assert name not in values


def test_missing_release_fails(tmp_path):
    fixture = ideal_fixture(sleep_fall=50, loads=[pulse("load", "supply", 12, 0.004)])
    values = run_deck(tmp_path, fixture + ramp())
    for name in ("peak_supply_ma", "vdd_dip_mv", "vddp_release_pct"):
        assert name not in values


def test_clamp_fall_ahead_of_the_release_fails_the_rows(tmp_path):
    values = run_deck(tmp_path, ideal_fixture(sleep_fall=10, clamp_fall=9.6) + ramp(start=10.5))
    assert values["vdd_dip_mv"] > 50
    assert values["vddp_release_pct"] < 95


def test_missing_node_fails(tmp_path):
    values = run_deck(tmp_path, ideal_fixture() + ramp(vddp="nowhere"))
    assert "vddp_release_pct" not in values


# The network itself

def network_run(tmp_path, charge_pc, width_ns):
    """The supply network with `charge_pc` drawn from the pin in `width_ns` at 20 ns."""
    level = charge_pc * 1e-12 / (width_ns * 1e-9)
    lines = macro_bench.supply_network() + [pulse("load", "vdd", 20, level, width=width_ns)]
    lines += [edge("sleep", 19, 1, 0), edge("clamp", 30, 1, 0), "vvddp vddp 0 1"]
    lines += ramp(start=19.5)
    return run_deck(tmp_path, lines, stop=45)


def test_network_dip_follows_the_decoupling(tmp_path):
    # 4.8 pC in 0.2 ns comes almost all from the 100 pF: 48 mV at most
    values = network_run(tmp_path, 4.8, 0.2)
    assert 40 < values["vdd_dip_mv"] < 48
    assert values["vdd_settle_mv"] == pytest.approx(0, abs=0.01)


def test_network_inductor_spreads_a_slow_draw(tmp_path):
    # over 2 ns, a whole period of the 1 nH and 100 pF, the inductor carries most of it
    values = network_run(tmp_path, 4.8, 2)
    assert values["vdd_dip_mv"] < 20


def test_network_source_current_rings_past_the_load(tmp_path):
    # a fast 4.8 pC comes back through the 1 nH in about a quarter period,
    # near 4.8 pC over sqrt(LC) = 15 mA, less the damping of the 1 Ohm
    values = network_run(tmp_path, 4.8, 0.2)
    assert 9 < values["peak_supply_ma"] < 15


def test_network_pin_current_is_the_load(tmp_path):
    values = network_run(tmp_path, 4.8, 0.2)
    assert values["peak_pin_ma"] == pytest.approx(24, abs=0.3)


def test_network_settles_from_a_start_up_step(tmp_path):
    lines = macro_bench.supply_network() + [pulse("start", "vdd", 0, 0.05, width=0.5)]
    lines += [edge("sleep", 39, 1, 0), edge("clamp", 45, 1, 0), "vvddp vddp 0 1"]
    lines += ramp(start=39.5)
    values = run_deck(tmp_path, lines, stop=50)
    assert values["vdd_settle_mv"] < 1


# The decks

WAKE_BENCHES = [macro_bench.wake, macro_bench.wake_reset, macro_bench.wake_cancel]


@pytest.mark.parametrize("bench", WAKE_BENCHES)
def test_only_the_macro_pin_goes_through_the_network(bench):
    lines = bench()
    assert "vdd vdd 0 {vdd}" not in lines
    assert "vsupply supply 0 {vdd}" in lines
    assert "rsupply supply supply_series 1" in lines
    assert "lsupply supply_series vdd 1n" in lines
    assert "cdecouple decouple 0 100p ic={vdd}" in lines
    assert "vdecouple vdd decouple 0" in lines
    assert ".ic v(vdd)={vdd} v(supply_series)={vdd} v(decouple)={vdd}" in lines
    assert "+ ready vdd 0 awaro" in lines
    assert "vload vload 0 {vdd}" in lines
    assert any(line.startswith("vclk clk_source 0 PULSE(0 {vdd}") for line in lines)


@pytest.mark.parametrize("bench, start, edge_name", [
    (macro_bench.wake, macro_bench.rise(2) + macro_bench.LAUNCH_NS, "sleep"),
    (macro_bench.wake_cancel, macro_bench.rise(5) + macro_bench.LAUNCH_NS, "sleep"),
    (macro_bench.wake_reset, macro_bench.rise(1) + macro_bench.LAUNCH_NS, "rst_n"),
])
def test_window_opens_at_the_release(bench, start, edge_name):
    text = "\n".join(bench())
    opens = start - macro_bench.RAMP_NS
    assert f".meas tran ramp_start WHEN v({edge_name})='vdd/2'" in text
    assert f"FROM={opens:g}n" in text
    # the start-up step has 40 ns or more to die out
    assert opens - 20 >= 40


def test_other_macro_benches_keep_the_ideal_supply():
    for bench in (macro_bench.pattern, macro_bench.timing):
        lines = bench()
        assert "vdd vdd 0 {vdd}" in lines
        assert not any(line.startswith("vsupply") for line in lines)
