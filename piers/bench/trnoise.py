"""Second check of the noise row: an S-curve of the comparator with a random noise source across every transistor.

python -m piers.bench.trnoise [--corner NAME ...] [--folder build/trnoise]
"""

import argparse
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path


from piers import spice
from piers.bench import probit

ROOT = spice.ROOT
SCHEMATIC = ROOT / "netlists" / "strongarm.spice"
NOISE_DECK = ROOT / "benches" / "noise.sp"
CELL = "strongarm"
PORTS = {"INP": "INP", "INN": "INN", "CLK": "CLK", "OUTP": "OUTP", "OUTN": "OUTN", "VDD": "VDD", "VSS": "0"}
KIT_MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
BOLTZMANN = 1.380649e-23
PAIR_DEVICE = "xpair.xm1"  # integrates on P
LATCH_DEVICE = "xlatch.xm3"  # turns on when P has fallen by its threshold

# S-CURVE TIMING (ps)
# Times are whole picoseconds off the 50 ps noise grid, because an edge that falls within rounding of a
# noise breakpoint stops ngspice with a time step too small.
SAMPLE = 50  # noise source step
PERIOD = 4000
RISE = 1510  # clock rising edge in each period
HIGH = 2400
EDGE = 20
READ = 3980  # decision read, after the clock has fallen
LEVELS = 25
REPEATS = 40  # decisions a level
SPAN = 3.0  # levels cover +-SPAN sigma
CHUNKS = 8
CONFIDENCE = 0.99
HAND_FACTOR = math.sqrt(2)  # .noise against the hand estimate, in sigma


class CheckError(RuntimeError):
    """The check cannot give a verdict."""


@dataclass(frozen=True)
class Transistor:
    path: str  # instance path below the cell, such as xpair.xm1
    model: str
    drain: str  # deck node names
    source: str

    def probe(self, instance, parameter):
        return f"@n.{instance}.{self.path}.{KIT_MOS[self.model]}[{parameter}]"


# SCHEMATIC

def _cards(path, stack=()):
    path = Path(path).resolve()
    if path in stack:
        raise CheckError(f"{path} includes itself")
    if not path.is_file():
        raise CheckError(f"schematic {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            lines += _cards(path.parent / name, (*stack, path))
        else:
            lines.append(line)
    return lines


def read_subckts(path):
    """Subcircuits of a schematic as {name: (ports, [(instance, nodes, master)])}."""
    subckts, current = {}, None
    for line in _cards(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError(f"{path}: unexpected line {line!r}")
            current = words[1].lower()
            if current in subckts:
                raise CheckError(f"{path}: subcircuit {current} is defined twice")
            subckts[current] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path}: .ends without .subckt")
            current = None
        elif keyword.startswith("x") and current is not None:
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise CheckError(f"{path}: instance line {line!r} has no master")
            subckts[current][1].append((words[0].lower(), [node.upper() for node in plain[:-1]], plain[-1].lower()))
        elif current is not None or not keyword.startswith("."):
            raise CheckError(f"{path}: line {line!r} is not read by this check")
    if current is not None:
        raise CheckError(f"{path}: .subckt {current} has no .ends")
    return subckts


def transistors(path=SCHEMATIC, cell=CELL, instance="xdut"):
    """Every kit MOS device below cell, with its drain and source as deck nodes of an instance of cell."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise CheckError(f"{path} has no subcircuit {cell}")
    found = []

    def walk(name, path, nets):
        for element, nodes, master in subckts[name][1]:
            local = [nets.get(node) or ".".join([instance, *path, node.lower()]) for node in nodes]
            if master in KIT_MOS:
                if len(nodes) != 4:
                    raise CheckError(f"{element} in {name} has {len(nodes)} terminals, not 4")
                found.append(Transistor(".".join([*path, element]), master, local[0], local[2]))
            elif master in subckts:
                child_ports = subckts[master][0]
                if len(child_ports) != len(nodes):
                    raise CheckError(f"{element} in {name} has {len(nodes)} nodes for {len(child_ports)} ports")
                walk(master, [*path, element], dict(zip(child_ports, local)))
            else:
                raise CheckError(f"{element} in {name} instantiates {master}, which is neither a kit MOS nor a subcircuit")

    ports = subckts[cell][0]
    if sorted(ports) != sorted(PORTS):
        raise CheckError(f"{cell} has ports {' '.join(ports)}, the check drives {' '.join(PORTS)}")
    walk(cell, [], {port: PORTS[port] for port in ports})
    if not found:
        raise CheckError(f"{cell} holds no kit MOS device")
    return found


# DECKS

def with_cell(body, schematic=SCHEMATIC):
    return f'.include "{schematic}"\n{body}'


def noise_figures(corner, folder, schematic=SCHEMATIC):
    """The noise bench deck on the schematic: sigma in V, noise_lsb and the integration time in s."""
    if not NOISE_DECK.is_file():
        raise CheckError(f"{NOISE_DECK} is missing")
    deck = f"* noise bench on the schematic at {corner.name}\n{spice.header(corner)}" + with_cell(NOISE_DECK.read_text(), schematic)
    log = spice.run(deck + ".end\n", Path(folder) / f"noise_{corner.name}", "noise")
    figures = spice.values(log, ["sigma_uv", "noise_lsb", "t_int_ps"])
    return {"sigma": figures["sigma_uv"] * 1e-6, "noise_lsb": figures["noise_lsb"], "t_int": figures["t_int_ps"] * 1e-12}


def operating_deck(corner, devices, schematic=SCHEMATIC):
    """One clock edge at VDD/2: noise densities of every device over the integration window, and the hand terms."""
    measures = [f"meas tran sid_{index} avg {device.probe('xdut', 'sid')} from=$&t_clock to=$&t_end"
                for index, device in enumerate(devices)]
    pair = next(device for device in devices if device.path == PAIR_DEVICE)
    latch = next(device for device in devices if device.path == LATCH_DEVICE)
    saves = " ".join([device.probe("xdut", "sid") for device in devices] +
                     [pair.probe("xdut", name) for name in ("ids", "gm")] + [latch.probe("xdut", "vth")])
    return f"""* operating point of {CELL} at {corner.name}
{spice.header(corner)}{with_cell('', schematic)}
Vdd VDD 0 {{vdd}}
Vinp INP 0 {{vdd/2}}
Vinn INN 0 {{vdd/2}}
Vclk CLK 0 pulse(0 {{vdd}} 2n 50p 50p 20n 40n)
Xdut INP INN CLK OUTP OUTN VDD 0 {CELL}
.save v(clk) v(vdd) v(xdut.p) v(xdut.lp) v(xdut.ln) {saves}
.control
tran 2p 6n
let supply = v(vdd)[0]
let ready = supply - 0.05
let mid = supply / 2
meas tran t_clock when v(clk)=$&mid rise=1
let latch = (v(xdut.lp) + v(xdut.ln)) / 2
meas tran t_end when latch=$&ready fall=1
{chr(10).join(measures)}
meas tran charge integ {pair.probe('xdut', 'ids')} from=$&t_clock to=$&t_end
meas tran p_start find v(xdut.p) at=$&t_clock
meas tran p_end find v(xdut.p) at=$&t_end
meas tran gm_pair avg {pair.probe('xdut', 'gm')} from=$&t_clock to=$&t_end
meas tran ids_pair avg {pair.probe('xdut', 'ids')} from=$&t_clock to=$&t_end
meas tran vth_latch avg {latch.probe('xdut', 'vth')} from=$&t_clock to=$&t_end
let c_p = charge / (p_start - p_end)
print c_p
.endc
.end
"""


def operating(corner, devices, folder, schematic=SCHEMATIC):
    log = spice.run(operating_deck(corner, devices, schematic), Path(folder) / f"operating_{corner.name}", "operating")
    names = [f"sid_{index}" for index in range(len(devices))] + ["c_p", "gm_pair", "ids_pair", "vth_latch"]
    figures = spice.values(log, names)
    densities = [figures[f"sid_{index}"] for index in range(len(devices))]
    if any(value < 0 for value in densities):
        raise CheckError(f"a device reports a negative noise density at {corner.name}")
    return densities, figures


def hand_sigma(corner, figures, densities, devices):
    """4 k T gamma / ((gm/I) C_P V_THN), with gamma from the pair device's own density."""
    kt = BOLTZMANN * (corner.temp + 273.15)
    pair = next(index for index, device in enumerate(devices) if device.path == PAIR_DEVICE)
    gamma = densities[pair] / (4 * kt * figures["gm_pair"])
    gm_over_i = figures["gm_pair"] / figures["ids_pair"]
    variance = 4 * kt * gamma / (gm_over_i * figures["c_p"] * figures["vth_latch"])
    if not variance > 0:
        raise CheckError(f"the hand estimate at {corner.name} is not positive ({variance})")
    return math.sqrt(variance), gamma


def levels(sigma, seed=1):
    """LEVELS differential inputs over +-SPAN sigma, REPEATS each, in a fixed shuffled order."""
    values = [sigma * SPAN * (2 * index / (LEVELS - 1) - 1) for index in range(LEVELS)] * REPEATS
    random.Random(seed).shuffle(values)
    return values


def _pwl(inputs, sign):
    points = []
    for cycle, value in enumerate(inputs):
        start = cycle * PERIOD
        level = sign * value / 2
        points += [f"{start + 110}p {level:.9e}", f"{start + PERIOD - 40}p {level:.9e}"]
    return " ".join(points)


def scurve_deck(corner, devices, densities, inputs, seed, noisy=True, schematic=SCHEMATIC):
    sources = []
    if noisy:
        for index, (device, density) in enumerate(zip(devices, densities)):
            # zero-order hold of N(0, s^2) every SAMPLE gives 2 s^2 SAMPLE of one-sided density
            deviation = math.sqrt(density / (2 * SAMPLE * 1e-12))
            sources.append(f"Inoise{index} {device.drain} {device.source} dc 0 trrandom(2 {SAMPLE}p 0 {deviation:.6e} 0)")
    stop = len(inputs) * PERIOD
    return f"""* S-curve of {CELL} at {corner.name}
{spice.header(corner)}.option seed={seed}
{with_cell('', schematic)}
Vdd VDD 0 {{vdd}}
Vcm CM 0 {{vdd/2}}
Vinp INP CM pwl({_pwl(inputs, 1)})
Vinn INN CM pwl({_pwl(inputs, -1)})
Vclk CLK 0 pulse(0 {{vdd}} {RISE}p {EDGE}p {EDGE}p {HIGH}p {PERIOD}p)
Xdut INP INN CLK OUTP OUTN VDD 0 {CELL}
{chr(10).join(sources)}
.save v(outp)
.control
tran {SAMPLE}p {stop}p 0 {SAMPLE}p
{chr(10).join(f"meas tran d{cycle} find v(outp) at={cycle * PERIOD + READ}p" for cycle in range(len(inputs)))}
.endc
.end
"""


def decisions(log, count, vdd):
    figures = spice.values(log, [f"d{cycle}" for cycle in range(count)])
    return [figures[f"d{cycle}"] > vdd / 2 for cycle in range(count)]


def settle_inputs(sigma):
    """Large and small inputs of alternating sign: any memory of the last decision shows as an error."""
    small = sigma / 10
    return [5e-3, -small, -5e-3, small, 5e-3, -small, -5e-3, small]


# CHECK

@dataclass
class Result:
    corner: str
    noise_sigma: float
    noise_lsb: float
    hand: float
    gamma: float
    fit: probit.Fit

    @property
    def agrees(self):
        return self.fit.holds(self.noise_sigma)

    @property
    def hand_ratio(self):
        return self.noise_sigma / self.hand


def worst_corner(figures):
    """The corner with the largest noise_lsb; figures maps corner name to that value."""
    if not figures:
        raise CheckError("no noise figure to pick the worst corner from")
    return max(figures, key=lambda name: figures[name])


def check_corner(corner, noise, folder, jobs, schematic=SCHEMATIC):
    devices = transistors(schematic)
    densities, figures = operating(corner, devices, folder, schematic)
    hand, gamma = hand_sigma(corner, figures, densities, devices)

    settle = settle_inputs(noise["sigma"])
    log = spice.run(scurve_deck(corner, devices, densities, settle, 1, noisy=False, schematic=schematic),
                    Path(folder) / f"settle_{corner.name}", "settle")
    wrong = [index for index, (value, high) in enumerate(zip(settle, decisions(log, len(settle), corner.vdd)))
             if high != (value > 0)]
    if wrong:
        raise CheckError(f"{CELL} decides wrongly without noise at {corner.name} (cycles {wrong}), so the "
                         f"S-curve timing does not fit it")

    inputs = levels(noise["sigma"])
    size = math.ceil(len(inputs) / CHUNKS)
    parts = [inputs[start:start + size] for start in range(0, len(inputs), size)]

    def chunk(index):
        deck = scurve_deck(corner, devices, densities, parts[index], 100 + index, schematic=schematic)
        log = spice.run(deck, Path(folder) / f"scurve_{corner.name}_{index}", "scurve", seed=100 + index)
        return decisions(log, len(parts[index]), corner.vdd)

    with ThreadPoolExecutor(jobs) as pool:
        outcomes = [value for part in pool.map(chunk, range(len(parts))) for value in part]
    fitted = probit.fit(inputs, outcomes, confidence=CONFIDENCE)
    return Result(corner.name, noise["sigma"], noise["noise_lsb"], hand, gamma, fitted)


def report(result):
    fit = result.fit
    verdict = "agrees" if result.agrees else "DISAGREES"
    hand = "within" if 1 / HAND_FACTOR <= result.hand_ratio <= HAND_FACTOR else "OUTSIDE"
    return (f"trnoise {result.corner}: .noise {result.noise_sigma * 1e6:.1f} uV ({result.noise_lsb:.3f} LSB), "
            f"S-curve {fit.sigma * 1e6:.1f} uV, {fit.confidence:.0%} interval {fit.sigma_low * 1e6:.1f} to "
            f"{fit.sigma_high * 1e6:.1f} uV over {fit.decisions} decisions, offset {fit.mu * 1e6:.1f} uV: {verdict}\n"
            f"trnoise {result.corner}: hand estimate {result.hand * 1e6:.1f} uV (gamma {result.gamma:.2f}), "
            f".noise / hand = {result.hand_ratio:.2f}, {hand} {1 / HAND_FACTOR:.2f} to {HAND_FACTOR:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m piers.bench.trnoise", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="corners of the S-curve (default: tt and the worst)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "trnoise"))
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        table = spice.corners()
        noise = {name: noise_figures(corner, args.folder) for name, corner in table.items()}
        for name, figures in noise.items():
            print(f"trnoise {name}: .noise on the schematic gives {figures['noise_lsb']:.4f} LSB, "
                  f"T_int {figures['t_int'] * 1e12:.0f} ps")
        worst = worst_corner({name: figures["noise_lsb"] for name, figures in noise.items()})
        chosen = args.corner or list(dict.fromkeys(["tt", worst]))
        unknown = [name for name in chosen if name not in table]
        if unknown:
            raise CheckError(f"unknown corners {', '.join(unknown)}")
        print(f"trnoise: worst corner by .noise is {worst}")
        failed = False
        for name in chosen:
            result = check_corner(table[name], noise[name], args.folder, args.jobs)
            print(report(result))
            failed |= not result.agrees or not 1 / HAND_FACTOR <= result.hand_ratio <= HAND_FACTOR
    except (CheckError, spice.SimulationError, probit.FitError) as error:
        print(f"trnoise: cannot check: {error}", file=sys.stderr)
        return 2
    print("trnoise: FAILED" if failed else "trnoise: passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
