import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "write_spice.tcl"
CASES = ROOT / "tests" / "cases" / "sequencer"
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "awaro_seq" / "base" / "6_final.odb"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def block_ports():
    text = (ROOT / "rtl" / "sequencer.mk").read_text()
    found = re.search(r"^SEQ_PORTS := (.+)$", text, re.MULTILINE)
    assert found, "no SEQ_PORTS in rtl/sequencer.mk"
    return found.group(1).split()


def openroad(script, environment=None):
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            env=dict(os.environ, **(environment or {})),
                            capture_output=True, text=True, timeout=300)
    return result


def case_database(tmp_path, case):
    """The DEF case read over the kit's LEFs and written as a database."""
    database = tmp_path / f"{Path(case).stem}.odb"
    script = tmp_path / "read_case.tcl"
    script.write_text(f"read_lef {{{KIT / 'techlef' / 'sky130_fd_sc_hd__nom.tlef'}}}\n"
                      f"read_lef {{{KIT / 'lef' / 'sky130_fd_sc_hd.lef'}}}\n"
                      f"read_def {{{CASES / case}}}\n"
                      f"write_db {{{database}}}\n")
    result = openroad(script)
    assert result.returncode == 0 and database.is_file(), result.stdout + result.stderr
    return database


def write_spice(database, spice):
    return openroad(SCRIPT, {"SEQ_ODB": str(database),
                             "SEQ_CELLS": str(KIT / "spice" / "sky130_fd_sc_hd.spice"),
                             "SEQ_PORTS": " ".join(block_ports()),
                             "SEQ_SPICE": str(spice)})


def check_subcircuit(spice):
    lines = spice.read_text().splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    assert header == [".subckt awaro_seq " + " ".join(block_ports())]

    # Every signal port reaches a cell
    cells = " ".join(line for line in lines if line.startswith(("X", "+")))
    for port in block_ports():
        assert re.search(rf"(^|\s){port}(\s|$)", cells), f"port {port} reaches no cell"


def test_shared_port_net_fails(tmp_path):
    spice = tmp_path / "shared.spice"
    result = write_spice(case_database(tmp_path, "ports_shared.def"), spice)
    # openroad passes the script's stderr to its stdout
    assert result.returncode != 0
    assert "ports CLAMP, HDR_N share net HDR_N" in result.stdout + result.stderr
    assert not spice.exists()


def test_separate_ports_pass(tmp_path):
    spice = tmp_path / "separate.spice"
    result = write_spice(case_database(tmp_path, "ports_separate.def"), spice)
    assert result.returncode == 0, result.stdout + result.stderr
    check_subcircuit(spice)


def test_routed_block_passes(tmp_path):
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing, run make sequencer first")
    spice = tmp_path / "awaro_seq.spice"
    result = write_spice(ROUTED, spice)
    assert result.returncode == 0, result.stdout + result.stderr
    check_subcircuit(spice)


def test_yosys_net_names_renamed(tmp_path):
    # Nets named as Yosys names its own (_0_, _12_) come out as net_0_ and
    # net_12_, so that no extraction of the block can read one as ground
    spice = tmp_path / "names.spice"
    result = write_spice(case_database(tmp_path, "yosys_net_names.def"), spice)
    assert result.returncode == 0, result.stdout + result.stderr
    check_subcircuit(spice)
    words = spice.read_text().split()
    assert "net_0_" in words and "net_12_" in words
    assert not [word for word in words if re.fullmatch(r"_\d+_", word)]
