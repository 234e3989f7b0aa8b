#!/usr/bin/env python3
"""Clock energy and clock pin load of the 16 output registers, this tree's against an older revision."""

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/opt/pdk/sky130A/libs.tech/combined"
XSCHEMRC = "/opt/pdk/sky130A/libs.tech/xschem/xschemrc"

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.1, 27, "nom", "typical"),
    "ss_cold": ("ss", 1.0, 0, "high", "high"),
    "ff_hot": ("ff", 1.2, 70, "low", "low"),
    "sf_cold": ("sf", 1.0, 0, "nom", "typical"),
    "fs_hot": ("fs", 1.0, 70, "nom", "typical"),
}

# Sample edges every 50 ns from 20 ns. The reads return 1, 0, 1, 1, 0, 0, so
# the last one moves no data at all.
PERIOD = 50
RBL = ("0 {vdd} 10n {vdd} 10.5n 0 21n 0 23n {vdd} 110n {vdd} 110.5n 0 121n 0 123n {vdd}"
       " 160n {vdd} 160.5n 0 171n 0 173n {vdd}")
# window name and the read it holds, counted from 0
WINDOWS = {"clock_only": 5, "q_falls": 1, "q_rises": 2}


def old_register(revision, folder):
    """The revision's out_reg, netlisted and renamed out_reg_old."""
    schematic = folder / "out_reg.sch"
    schematic.write_text(subprocess.run(["git", "show", f"{revision}:xschem/out_reg.sch"], cwd=ROOT,
                                        capture_output=True, text=True, check=True).stdout)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
                    "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(folder), str(schematic)],
                   capture_output=True, check=True)
    netlist = (folder / "out_reg.spice").read_text().replace(".subckt out_reg ", ".subckt out_reg_old ")
    (folder / "out_reg_old.spice").write_text(netlist)
    return netlist


def header(corner, folder):
    process, vdd, temp, rc, rescap = CORNERS[corner]
    files = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{rc}",
             f"continuous/parameters_cap_{rc}", "continuous/models_global", "continuous/models_fet",
             "continuous/models_bjt", "continuous/models_diodes", "continuous/models_resistors",
             "continuous/models_capacitors", f"corners/{process}", f"corners/{process}/specialized_cells",
             f"rescap/res_{rescap}__cap_{rescap}", f"rescap/res_{rescap}__cap_{rescap}__lin"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {MODELS}/{name}.spice" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT}/build/xschem/{cell}.spice"
              for cell in ("out_reg", "inv_1", "wl_driver", "nor2", "sense", "q_iso")]
    lines.append(f".include {folder}/out_reg_old.spice")
    return lines


def deck(corner, register, shared_phase, folder):
    lines = [f"* Output register clock, {register} at {corner}"] + header(corner, folder)
    lines += [
        "",
        "* separate supplies: SCK driver, second phase, registers and sense, isolation",
        "vdriver driver 0 {vdd}",
        "vphase phase 0 {vdd}",
        "vregister register 0 {vdd}",
        "visolation isolation 0 {vdd}",
        "",
        "* SCK as in the control block: two wl_driver, the wire and the precharge hold gate",
        f"vsample sample_in 0 PULSE(0 {{vdd}} 20n 0.3n 0.3n 30n {PERIOD}n)",
        "xsample_pre sample_in sample_n driver 0 inv_1",
        "xsample_driver0 sample_n sck driver 0 wl_driver",
        "xsample_driver1 sample_n sck driver 0 wl_driver",
        "cwire_sck sck 0 18.2f",
        "xpre_hold sck 0 pre_hold driver 0 nor2",
        "",
        f"vrbl rbl 0 PWL({RBL})",
        "xsense rbl so register 0 sense",
    ]
    for half in range(2):
        lines.append("")
        if shared_phase:
            lines += [f"xsck_b{half}_0 sck sck_b{half} phase 0 inv_1",
                      f"xsck_b{half}_1 sck sck_b{half} phase 0 inv_1",
                      f"cwire_sck_b{half} sck_b{half} 0 9.1f"]
        for bit in range(8 * half, 8 * half + 8):
            clock = "sck"
            phase = f"sck_b{half}"
            if bit == 0:
                # ammeters on the clock pins of register 0
                lines.append("vpin sck pin 0")
                clock = "pin"
                if shared_phase:
                    lines.append("vpin_b sck_b0 pin_b 0")
                    phase = "pin_b"
            pins = f"so {clock} {phase}" if shared_phase else f"so {clock}"
            lines.append(f"xout_reg{bit} {pins} q{bit} qb{bit} register 0 {register}")
            lines.append(f"xq_iso{bit} qb{bit} 0 out{bit} isolation 0 q_iso")
            lines.append(f"cload{bit} out{bit} 0 10f")
    lines += ["", f".tran 0.02n {20 + 6 * PERIOD - 10}n"]
    for name, read in WINDOWS.items():
        start, stop = 5 + read * PERIOD, 5 + (read + 1) * PERIOD
        for supply in ("driver", "phase", "register", "isolation"):
            lines.append(f".meas tran {name}_{supply} INTEG i(v{supply}) FROM={start}n TO={stop}n")
    sample = 20 + 5 * PERIOD
    lines.append(f".meas tran pin_charge INTEG i(vpin) FROM={sample - 5}n TO={sample + 20}n")
    if shared_phase:
        lines.append(f".meas tran pin_b_charge INTEG i(vpin_b) FROM={sample - 5}n TO={sample + 20}n")
    lines += [
        ".meas tran edge_rise WHEN v(sck)='vdd/2' RISE=3",
        ".meas tran q_rise WHEN v(q0)='vdd/2' RISE=1 TD=115n",
        ".meas tran edge_fall WHEN v(sck)='vdd/2' RISE=5",
        ".meas tran q_fall WHEN v(q0)='vdd/2' FALL=1 TD=215n",
    ]
    lines += [f".meas tran q_read{read} FIND v(q0) AT={20 + read * PERIOD + 25}n" for read in range(6)]
    lines.append(".end")
    return lines


def simulate(corner, register, shared_phase, folder):
    path = folder / f"{register}_{corner}.sp"
    path.write_text("\n".join(deck(corner, register, shared_phase, folder)) + "\n")
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder).stdout
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.e]+)", output, re.M)}
    expected = [1, 0, 1, 1, 0, 0]
    vdd = CORNERS[corner][1]
    bits = [figures.get(f"q_read{read}", -1) > vdd / 2 for read in range(6)]
    if bits != [bool(bit) for bit in expected] or "q_fall" not in figures:
        raise SystemExit(f"{register} at {corner}: wrong data or a failed measure, see {path}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--against", default="13b9a20", help="revision of the older register")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        old_ports = old_register(args.against, folder).split("\n")[1].split()
        old_shared = "CKB" in old_ports
        vdd = CORNERS[args.corner][1]
        print(f"| Register | {' | '.join(WINDOWS)} (pJ, 16 registers) | CK pin (fF) | CKB pin (fF) | CK to Q rise, fall (ns) |")
        print("|---|---|---|---|---|---|---|")
        for register, label, shared in (("out_reg_old", args.against, old_shared), ("out_reg", "this tree", True)):
            figures = simulate(args.corner, register, shared, folder)
            energies = []
            for window in WINDOWS:
                charge = sum(figures[f"{window}_{supply}"] for supply in ("driver", "phase", "register", "isolation"))
                energies.append(f"{-charge * vdd * 1e12:.3f}")
            pin = figures["pin_charge"] / vdd * 1e15
            pin_b = -figures["pin_b_charge"] / vdd * 1e15 if shared else 0
            rise = (figures["q_rise"] - figures["edge_rise"]) * 1e9
            fall = (figures["q_fall"] - figures["edge_fall"]) * 1e9
            print(f"| {label} | {' | '.join(energies)} | {pin:.2f} | {pin_b:.2f} | {rise:.2f}, {fall:.2f} |")


if __name__ == "__main__":
    main()
