"""Bank capacitances of an extracted capacitor array and their ratio errors against the unit counts.

Run by signoff as a bench command: python3 -m piers.bench.cap_ratio CELL BITS
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from piers.primitives.banks import bank_names, unit_counts

FREQUENCY = 1e6
MIM_AREA_DENSITY = 1.5  # fF/um2, the kit's cap_cmim
MIM_PERIMETER_DENSITY = 0.04  # fF/um
VALUE = re.compile(r"^\s*c_(b\d+|bt)\s*=\s*(\S+)\s*$", re.I)


class BenchError(RuntimeError):
    """The bench cannot give a figure."""


def hand_unit_capacitance(width_um, length_um):
    """cap_cmim capacitance in fF from the kit's area and perimeter densities."""
    return MIM_AREA_DENSITY * width_um * length_um + MIM_PERIMETER_DENSITY * 2 * (width_um + length_um)


def subckt_ports(netlist_text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return match.group(1).replace("\n+", " ").split()


def deck(cell, ports, banks, header, netlist):
    """One deck: TOP held at 0 V, each bank driven with 1 V AC in turn, the TOP current read each time."""
    missing = [port for port in ["TOP", "VSS", *banks] if port not in ports]
    if missing:
        raise BenchError(f"{cell} lacks the ports {', '.join(missing)}")
    lines = [f"* bank capacitances of {cell}", f'.include "{header}"', f'.include "{netlist}"',
             "Vtop TOP 0 dc 0", "Vvss VSS 0 dc 0"]
    lines += [f"Vb_{bank} {bank} 0 dc 0 ac 0" for bank in banks]
    lines.append(f"Xdut {' '.join(ports)} {cell}")
    lines += [".control", "set wr_singlescale"]
    for bank in banks:
        lines += [f"alter vb_{bank} acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{bank.lower()} = imag(i(vtop))/(2*pi*{FREQUENCY:g})", f"print c_{bank.lower()}",
                  f"alter vb_{bank} acmag=0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, banks):
    """Bank capacitances in F from the ngspice log; every bank must appear once with a positive value."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name = match.group(1).upper()
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable capacitance in line {line.strip()!r}") from error
            if name in found:
                raise BenchError(f"capacitance of {name} printed twice")
            found[name] = value
    missing = [bank for bank in banks if bank not in found]
    if missing:
        raise BenchError(f"no capacitance printed for {', '.join(missing)}")
    bad = [bank for bank in banks if not math.isfinite(found[bank]) or found[bank] <= 0]
    if bad:
        raise BenchError(f"capacitance of {', '.join(bad)} is not positive")
    return {bank: found[bank] for bank in banks}


def ratio_errors(capacitances, counts):
    """Each bank's error in units: C_k / C_u - n_k, with C_u the total over the total unit count."""
    if set(capacitances) != set(counts):
        raise BenchError(f"banks {sorted(capacitances)} do not match the unit counts {sorted(counts)}")
    unit = sum(capacitances.values()) / sum(counts.values())
    return {bank: capacitances[bank] / unit - counts[bank] for bank in counts}, unit


def worst(errors):
    """The bank with the largest |error|, and that error."""
    if not errors:
        raise BenchError("no bank errors to judge")
    bank = max(errors, key=lambda name: abs(errors[name]))
    return bank, errors[bank]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m piers.bench.cap_ratio CELL BITS")
    cell, bits = argv[0], int(argv[1])
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise SystemExit(f"cap_ratio runs under signoff: {error} is not set")
    banks = bank_names(bits)
    ports = subckt_ports(Path(netlist).read_text(), cell)
    path = Path(folder) / f"cap_ratio_{cell}.sp"
    path.write_text(deck(cell, ports, banks, header, netlist))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=1800)
    (Path(folder) / f"cap_ratio_{cell}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed ({done.returncode}) on {path}")
    capacitances = parse(done.stdout, banks)
    errors, unit = ratio_errors(capacitances, unit_counts(bits))
    bank, error = worst(errors)
    for name in banks:
        print(f"c_{name.lower()}_ff = {capacitances[name] * 1e15:.6g}")
        print(f"error_{name.lower()}_units = {errors[name]:.6g}")
    print(f"unit_ff = {unit * 1e15:.6g}")
    print(f"worst_bank_units = {unit_counts(bits)[bank]}")
    print(f"ratio_error_units = {abs(error):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"cap_ratio: {error}", file=sys.stderr)
        sys.exit(1)
