"""Tap ratios and total resistance of an extracted rppd ladder at one operating point.

Run by signoff as a bench command: python3 -m piers.bench.ladder CELL UNITS TAP[,TAP...]
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from piers.bench.cap_ratio import BenchError, subckt_ports

VALUE = re.compile(r"^\s*(v_n\d+|i_top)\s*=\s*(\S+)\s*$", re.I)


def parse_taps(text, units):
    """Tap node numbers from '2,6,10'."""
    try:
        taps = [int(item) for item in text.split(",")]
    except ValueError as error:
        raise BenchError(f"taps must be node numbers such as 2,6,10, not {text!r}") from error
    if any(not 0 < tap < units for tap in taps) or taps != sorted(set(taps)):
        raise BenchError(f"taps {text!r} are not rising node numbers between 1 and {units - 1}")
    return taps


def deck(cell, ports, units, taps, vdd, header, netlist):
    """N<units> at vdd, N0 and VSS at 0 V, one operating point, each tap voltage and the supply current printed."""
    nodes = [0, *taps, units]
    missing = [port for port in [*(f"N{node}" for node in nodes), "VSS"] if port not in ports]
    if missing:
        raise BenchError(f"{cell} lacks the ports {', '.join(missing)}")
    lines = [f"* tap ratios of {cell}", f'.include "{header}"', f'.include "{netlist}"',
             f"Vtop N{units} 0 dc {vdd:g}", "Vbottom N0 0 dc 0", "Vvss VSS 0 dc 0",
             f"Xdut {' '.join(ports)} {cell}", ".control", "op"]
    for node in nodes:
        lines += [f"let v_n{node} = v(N{node})", f"print v_n{node}"]
    lines += ["let i_top = -i(vtop)", "print i_top", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, nodes):
    """{'N<k>': volts} and the supply current from the ngspice log; every value must appear once."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable value in line {line.strip()!r}") from error
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite in line {line.strip()!r}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = value
    wanted = [f"v_n{node}" for node in nodes] + ["i_top"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    if found["i_top"] <= 0:
        raise BenchError(f"the supply current {found['i_top']:g} A is not positive")
    return {f"N{node}": found[f"v_n{node}"] for node in nodes}, found["i_top"]


def tap_errors(voltages, units, taps):
    """Each tap's error as a fraction of the ladder voltage: (V(N<k>) - V(N0)) / (V(top) - V(N0)) - k / units."""
    span = voltages[f"N{units}"] - voltages["N0"]
    if span <= 0:
        raise BenchError(f"the ladder voltage {span:g} V is not positive")
    return {tap: (voltages[f"N{tap}"] - voltages["N0"]) / span - tap / units for tap in taps}


def total_resistance(voltages, current, units):
    """N0 to N<units> resistance in ohm."""
    return (voltages[f"N{units}"] - voltages["N0"]) / current


def worst(errors):
    """The tap with the largest |error|, and that error."""
    if not errors:
        raise BenchError("no tap errors to judge")
    tap = max(errors, key=lambda key: abs(errors[key]))
    return tap, errors[tap]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m piers.bench.ladder CELL UNITS TAP[,TAP...]")
    cell = argv[0]
    try:
        units = int(argv[1])
    except ValueError as error:
        raise SystemExit(f"ladder: units must be an integer, not {argv[1]!r}") from error
    taps = parse_taps(argv[2], units)
    try:
        header, netlist, folder, vdd = (os.environ[name] for name in
                                        ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except KeyError as error:
        raise SystemExit(f"ladder runs under signoff: {error} is not set")
    ports = subckt_ports(Path(netlist).read_text(), cell)
    path = Path(folder) / f"ladder_{cell}.sp"
    path.write_text(deck(cell, ports, units, taps, float(vdd), header, netlist))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    (Path(folder) / f"ladder_{cell}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed ({done.returncode}) on {path}")

    voltages, current = parse(done.stdout, [0, *taps, units])
    errors = tap_errors(voltages, units, taps)
    tap, error = worst(errors)
    for node, value in errors.items():
        print(f"error_n{node} = {value:.6g}")
    print(f"worst_tap = {tap}")
    print(f"tap_error = {abs(error):.6g}")
    print(f"total_kohm = {total_resistance(voltages, current, units) / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ladder: {error}", file=sys.stderr)
        sys.exit(1)
