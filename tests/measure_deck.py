"""Runs a short ngspice deck of measures on known signals and reads what it printed."""

import re
import subprocess


def run_measure_deck(tmp_path, lines, stop, step=0.01, uic=False, name="measure"):
    """Figures printed by a deck of `lines` run to `stop` ns, by lower-case name."""
    deck = [f"* {name} test", ".param vdd=1", *lines, f".tran {step:g}n {stop:g}n{' uic' if uic else ''}", ".end"]
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values
