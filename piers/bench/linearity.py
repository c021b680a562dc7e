"""Bank weights and top-plate attenuation of sar_core from one transient, then DNL, INL and ENOB from the SAR model.

Run by signoff as a bench command: python3 -m piers.bench.linearity
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from piers.model import sar
from piers.primitives.banks import bank_names, unit_counts

CELL = "sar_core"
BITS = 10
BANKS = bank_names(BITS)
STEPPED = BANKS[:-1]  # BT has no bit control and leaves VIN with SMPB
NOISE_LSB = 0.3  # comparator limit, input-referred
HOLD_F = 10.0e-12  # least hold capacitance of the design, at cap_bcs
DAC_F = 10.8e-12
EDGE_NS = 2
SAMPLE_NS = 2000  # top plate and hold capacitor leave VCM
RELEASE_NS = 2300  # bottom plates leave VIN, so BT falls to VSS
STEP_NS = 200  # each bank falls to VSS, then returns to VDD
SETTLE_NS = 10  # a reading is taken this long before the next edge
PRINT_NS = 40  # transient step; the PWL corners set the breakpoints at the edges
PORTS = ("VIN", "VCMT", "SMPT", "SMPB", "CLKC", "OUTP", "OUTN", "VDD", "VSS") + tuple(f"BIT{k}" for k in range(BITS))
READING = re.compile(r"^\s*(v\d+)\s*=\s*(\S+)", re.I)


class BenchError(RuntimeError):
    """The bench cannot give a figure."""


def subckt_ports(text, cell=CELL):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    missing = [port for port in PORTS if port.upper() not in (name.upper() for name in ports)]
    if missing:
        raise BenchError(f"{cell} lacks the ports {', '.join(missing)}")
    return ports


def edges():
    """Times in ns of the bottom-plate edges: the release of BT, then each bank down and up, MSB first."""
    times = [RELEASE_NS]
    for index in range(len(STEPPED)):
        start = RELEASE_NS + STEP_NS * (1 + 2 * index)
        times += [start, start + STEP_NS]
    return times


def readings():
    """Reading times in ns: one before the release and one before each following edge or the end."""
    times = edges()
    return [times[0] - SETTLE_NS] + [later - SETTLE_NS for later in times[1:]] + [times[-1] + STEP_NS - SETTLE_NS]


def _pulse(high_until_ns, high_from_ns, vdd):
    """PWL that is high, falls at high_until_ns and rises again at high_from_ns (never, if None)."""
    points = [(0, vdd), (high_until_ns, vdd), (high_until_ns + EDGE_NS, 0)]
    if high_from_ns is not None:
        points += [(high_from_ns, 0), (high_from_ns + EDGE_NS, vdd)]
    return "PWL(" + " ".join(f"{time}n {value:g}" for time, value in points) + ")"


def deck(ports, header, netlist, vdd):
    """Sample VIN = VDD on every bank, float the top plate, drop BT, then step each bank down and up."""
    times = edges()
    lines = [f"* linearity of {CELL}", f'.include "{header}"', f'.include "{netlist}"',
             "Vvdd VDD 0 dc {vdd}", "Vvss VSS 0 dc 0", "Vvin VIN 0 dc {vdd}", "Vclk CLKC 0 dc 0",
             f"Vsmpt SMPT 0 {_pulse(SAMPLE_NS, None, vdd)}",
             f"Vsmpb SMPB 0 {_pulse(RELEASE_NS, None, vdd)}"]
    for index, bank in enumerate(STEPPED):
        down, up = times[1 + 2 * index], times[2 + 2 * index]
        lines.append(f"Vbit{bank[1:]} BIT{bank[1:]} 0 {_pulse(down, up, vdd)}")
    lines.append(f"Xdut {' '.join(ports)} {CELL}")
    stop = readings()[-1] + SETTLE_NS
    lines += [".control", f"tran {PRINT_NS}n {stop}n"]
    for index, time in enumerate(readings()):
        lines.append(f"meas tran v{index} find v(xdut.top) at={time}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """Top-plate readings in V, in order; each must appear once and be finite."""
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        index = int(match.group(1)[1:])
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unreadable top-plate reading in line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"top-plate reading v{index} is {value}")
        if index in found:
            raise BenchError(f"top-plate reading v{index} printed twice")
        found[index] = value
    wanted = len(readings())
    missing = [f"v{index}" for index in range(wanted) if index not in found]
    if missing:
        raise BenchError(f"no top-plate reading printed for {', '.join(missing)}")
    return [found[index] for index in range(wanted)]


def weights(values, vdd):
    """Each bank's top-plate step over its bottom-plate step; a stepped bank averages its fall and rise."""
    if len(values) != len(readings()):
        raise BenchError(f"expected {len(readings())} readings, got {len(values)}")
    if not vdd > 0:
        raise BenchError(f"supply {vdd} V is not positive")
    found = {"BT": (values[0] - values[1]) / vdd}
    for index, bank in enumerate(STEPPED):
        before, low, after = values[1 + 2 * index], values[2 + 2 * index], values[3 + 2 * index]
        found[bank] = ((before - low) + (after - low)) / (2 * vdd)
    bad = [bank for bank, weight in found.items() if not weight > 0]
    if bad:
        raise BenchError(f"banks {', '.join(bad)} move the top plate the wrong way or not at all")
    return found


def unit_errors(found):
    """Each bank's weight in units of the mean unit (total over 1024) less its unit count."""
    counts = unit_counts(BITS)
    unit = sum(found.values()) / sum(counts.values())
    return {bank: found[bank] / unit - counts[bank] for bank in counts}


def worst(errors):
    """The bank with the largest |error|, and that error."""
    if not errors:
        raise BenchError("no bank errors to judge")
    bank = max(errors, key=lambda name: abs(errors[name]))
    return bank, errors[bank]


def figures(found, vdd, temp, seed):
    """The bench's figures from the bank weights."""
    attenuation = sum(found.values())
    sigma = sar.input_sigma_lsb(NOISE_LSB, HOLD_F, DAC_F, attenuation, vdd, temp)
    static = sar.linearity(found)
    dynamic = sar.dynamic(found, noise_lsb=sigma, seed=seed)
    errors = unit_errors(found)
    bank, error = worst(errors)
    values = {"dnl_lsb": static.dnl_lsb, "inl_lsb": static.inl_lsb, "enob_bits": dynamic.enob_bits,
              "attenuation": attenuation, "sigma_lsb": sigma, "weight_error_units": abs(error),
              "worst_bank_units": unit_counts(BITS)[bank]}
    values.update({f"units_{name.lower()}": found[name] / (attenuation / 1024) for name in BANKS})
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m piers.bench.linearity (under signoff)")
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise SystemExit(f"linearity runs under signoff: {error} is not set")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    ports = subckt_ports(Path(netlist).read_text())
    path = Path(folder) / "linearity.sp"
    path.write_text(deck(ports, header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder, timeout=3600)
    log = done.stdout + done.stderr
    (Path(folder) / "linearity.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed ({done.returncode}) on {path}")
    found = weights(parse(done.stdout), vdd)
    (Path(folder) / "weights.txt").write_text("".join(f"{bank} = {found[bank]:.9g}\n" for bank in BANKS))
    for name, value in figures(found, vdd, temp, seed).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, sar.ModelError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
