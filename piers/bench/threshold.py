import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from piers.bench.cap_ratio import MIM_AREA_DENSITY, MIM_PERIMETER_DENSITY

CORE = "sar_core"
COMPARATOR = "strongarm"
COMPARATOR_PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
INPUTS = {"top": "TOP", "hold": "HOLD"}  # sar_core nets on INP and INN
BANKS = {f"b{k}" for k in range(10)} | {"bt"}
# Other ends of a TOP or HOLD capacitance, as nodes of the deck; any other net is taken as quiet.
NODE_OF = {"vdd": "VDD", "vss": "0", "vcm": "VCM", "clkc": "CLK", "outp": "OUTP", "outn": "OUTN"}
COMPARATOR_PREFIX = "xcmp_"  # couplings inside the comparator, which its own extraction carries
SWITCH_GATE = {"nmos": "ST", "pmos": "STN"}

# TIMING (ns)
PERIOD = 625.0
CLOCK_EDGE = 1.0
CLOCK_HIGH = 311.5
OPEN = 300.0  # top-plate and hold switches open
SWITCH_EDGE = 2.0
STEP = 400.0  # residue stepped onto the top plate
DECISIONS = 3  # the last one is measured
TRIAL = 2  # decision that takes the trial residue
READ_BEFORE = 1.0  # TOP - HOLD this long before the measured edge
DECIDED_AFTER = 300.0  # outputs read this long after it, before the clock falls
TRIAL_EDGE = 2.0

# BISECTION
BRACKET_LSB = 16.0  # residue from -16 to +16 LSB
STEPS = 11  # 32 LSB / 2^11, a resolution of 1/64 LSB
HALF_UNITS = 2 ** (STEPS - 1)
OPTIONS = "reltol=1e-5"  # at the default 1e-3, TOP - HOLD at the edge moved by 2 LSB with the breakpoints

CASES = (("steady", 0), ("plus256", 256), ("minus256", -256), ("plus512", 512), ("minus512", -512),
         ("dc_start", None))
STEP_LINE = re.compile(r"^\s*step\s+(\S+)\s+x\s+(\S+)\s+diff\s+(\S+)\s+outp\s+(\S+)\s+outn\s+(\S+)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such (vector|command)|unable to open|could not find|undefined parameter|failed!|"
                     r"too (few|many) parameters for subcircuit", re.I)
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SIZE = re.compile(r"^([\d.]+(?:e[-+]?\d+)?)(u|n|p|m)?$", re.I)
SCALE_UM = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}
SCALE_F = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}


class BenchError(RuntimeError):
    """The bench cannot give a figure."""


# LOADS FROM THE EXTRACTED CORE

@dataclass
class Load:
    """What hangs on one comparator input: MIM by the node of its other plate, wiring by node, switches."""

    mim: dict = field(default_factory=dict)  # node: [area um2, perimeter um]
    wiring: dict = field(default_factory=dict)  # node: farad
    switches: list = field(default_factory=list)  # device lines with deck nodes

    def mim_f(self, node=None):
        """MIM capacitance at the typical corner by hand, of one node's plates or of all."""
        found = 0.0
        for other, (area, perimeter) in self.mim.items():
            if node is None or other == node:
                found += (MIM_AREA_DENSITY * area + MIM_PERIMETER_DENSITY * perimeter) * 1e-15
        return found

    def total_f(self):
        return self.mim_f() + sum(self.wiring.values())


def subckt_lines(text, cell):
    """The element lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends\b", joined)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    lines = match.group(1).splitlines()
    return lines[0].split(), [line.strip() for line in lines[1:] if line.strip() and not line.startswith("*")]


def _um(text, line):
    match = SIZE.match(text)
    if not match:
        raise BenchError(f"unreadable size {text!r} in line {line!r}")
    return float(match.group(1)) * SCALE_UM[match.group(2) and match.group(2).lower()]


def _farad(text, line):
    match = re.match(r"^([\d.]+(?:e[-+]?\d+)?)(p|n|u|m|f)?$", text, re.I)
    if not match:
        raise BenchError(f"unreadable capacitance {text!r} in line {line!r}")
    unit = match.group(2) and match.group(2).lower()
    return float(match.group(1)) * (1e-15 if unit == "f" else SCALE_F[unit])


def _other(net):
    """The deck node at the other end of a capacitance, or None for a net inside the comparator."""
    if net.startswith(COMPARATOR_PREFIX):
        return None
    if net in BANKS:
        return "DAC"
    if net in INPUTS:
        return INPUTS[net]
    return NODE_OF.get(net, "0")


def _split(line):
    tokens = line.split()
    params = {}
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        else:
            nodes.append(token)
    if not nodes:
        raise BenchError(f"unparsed line {line!r}")
    return tokens[0], nodes[:-1], nodes[-1], params


def read_loads(text):
    """The loads of TOP and HOLD in the extracted sar_core."""
    _, lines = subckt_lines(text, CORE)
    loads = {name: Load() for name in INPUTS.values()}
    for line in lines:
        kind = line[0].upper()
        if kind == "C":
            tokens = line.split()
            if len(tokens) < 4:
                raise BenchError(f"unparsed line {line!r}")
            a, b = tokens[1].lower(), tokens[2].lower()
            if a not in INPUTS and b not in INPUTS:
                continue
            if a in INPUTS and b in INPUTS:
                farad = _farad(tokens[3], line)
                for node, other in (("TOP", "HOLD"), ("HOLD", "TOP")):
                    loads[node].wiring[other] = loads[node].wiring.get(other, 0.0) + farad
                continue
            net, other_net = (a, b) if a in INPUTS else (b, a)
            node, other = INPUTS[net], _other(other_net)
            if other is None:
                continue
            wiring = loads[node].wiring
            wiring[other] = wiring.get(other, 0.0) + _farad(tokens[3], line)
        elif kind == "X":
            name, nodes, model, params = _split(line)
            nets = [net.lower() for net in nodes]
            if not set(nets) & set(INPUTS):
                continue
            if model.lower() == "cap_cmim":
                if len(nets) != 2 or all(net in INPUTS for net in nets):
                    raise BenchError(f"a MIM capacitor that the bench cannot place: {line!r}")
                if "w" not in params or "l" not in params:
                    raise BenchError(f"a MIM capacitor without w and l: {line!r}")
                plate, other_net = (nets[0], nets[1]) if nets[0] in INPUTS else (nets[1], nets[0])
                other = _other(other_net)
                if other is None or other in INPUTS.values():
                    raise BenchError(f"a MIM capacitor to {other_net}, which the bench cannot place: {line!r}")
                w, l = _um(params["w"], line), _um(params["l"], line)
                area = loads[INPUTS[plate]].mim.setdefault(other, [0.0, 0.0])
                area[0] += w * l
                area[1] += 2 * (w + l)
                continue
            mos = MOS.search(model)
            if not mos or len(nets) != 4:
                raise BenchError(f"an unexpected device on TOP or HOLD: {line!r}")
            drain, gate, source, body = nets
            if gate in INPUTS and drain.startswith(COMPARATOR_PREFIX) and source.startswith(COMPARATOR_PREFIX):
                continue  # the comparator's input pair
            ends = {drain, source}
            inputs = ends & set(INPUTS)
            if len(inputs) != 1 or ends - inputs != {"vcm"} or gate in INPUTS:
                raise BenchError(f"an unexpected device on TOP or HOLD: {line!r}")
            deck_nodes = {"vcm": "VCM", **INPUTS}
            body_node = {"vss": "0", "vdd": "VDD"}.get(body)
            if body_node is None:
                raise BenchError(f"a switch with its body on {body}: {line!r}")
            terms = [deck_nodes[drain], SWITCH_GATE[mos.group(2).lower()], deck_nodes[source], body_node]
            rest = " ".join(f"{key}={value}" for key, value in params.items())
            loads[INPUTS[inputs.pop()]].switches.append(f"{' '.join(terms)} {model} {rest}")
        elif kind != "." and re.search(r"\b(top|hold)\b", line, re.I):
            raise BenchError(f"an element on TOP or HOLD that this bench does not model: {line!r}")
    for node, load in loads.items():
        if not load.mim:
            raise BenchError(f"no MIM capacitor found on {node}")
        if not load.switches:
            raise BenchError(f"no switch from {node} to VCM found")
    if "DAC" not in loads["TOP"].mim:
        raise BenchError("no MIM capacitor joins TOP to a bank, so no residue can be stepped onto it")
    return loads


def rectangle(area, perimeter):
    """Width and length of one rectangle with the given area and perimeter, in um."""
    quarter = perimeter / 4
    if area <= 0 or quarter * quarter < area:
        raise BenchError(f"no rectangle has {area:.6g} um2 within {perimeter:.6g} um")
    root = math.sqrt(quarter * quarter - area)
    return quarter + root, quarter - root


# DECK

def decisions(case):
    """Clock edges in ns of a case; the last is measured."""
    edges = [PERIOD * k for k in range(1, DECISIONS + 1)]
    return edges[-1:] if case == "dc_start" else edges


def _pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value:.9g}" for time, value in points) + ")"


def deck(case, trial_lsb, loads, header, netlist, vdd, title):
    """One bisection of the comparator's threshold, as an ngspice control loop."""
    lsb = vdd / 1024
    top, hold = loads["TOP"], loads["HOLD"]
    attenuation = top.mim_f("DAC") / top.total_f()
    edges = decisions(case)
    measured = edges[-1]
    clock = [(0, 0)]
    for edge in edges:
        clock += [(edge, 0), (edge + CLOCK_EDGE, vdd), (edge + CLOCK_EDGE + CLOCK_HIGH, vdd),
                  (edge + 2 * CLOCK_EDGE + CLOCK_HIGH, 0)]
    trial = [(0, 0)]
    if trial_lsb:
        step = trial_lsb * lsb / attenuation
        start, stop = edges[TRIAL - 1] - PERIOD / 4, edges[TRIAL] - PERIOD / 4
        trial += [(start, 0), (start + TRIAL_EDGE, step), (stop, step), (stop + TRIAL_EDGE, 0)]
    lines = [f"* threshold: {title}", f'.include "{header}"', f'.include "{netlist}"', f".options {OPTIONS}",
             f"Vvdd VDD 0 {vdd:g}", f"Vvcm VCM 0 {vdd / 2:g}",
             f"Vst ST 0 {_pwl([(0, vdd), (OPEN, vdd), (OPEN + SWITCH_EDGE, 0)])}",
             f"Vstn STN 0 {_pwl([(0, 0), (OPEN, 0), (OPEN + SWITCH_EDGE, vdd)])}",
             f"Vclk CLK 0 {_pwl(clock)}",
             f"Vunit UNIT 0 {_pwl([(0, 0), (STEP, 0), (STEP + SWITCH_EDGE, 1)])}",
             "Eresidue DAC DACH UNIT 0 0",
             f"Vtrial DACH 0 {_pwl(trial)}"]
    for node, load in (("TOP", top), ("HOLD", hold)):
        for index, (other, (area, perimeter)) in enumerate(sorted(load.mim.items())):
            width, length = rectangle(area, perimeter)
            lines.append(f"XM{node}{index} {node} {other} cap_cmim w={width:.6g}u l={length:.6g}u")
        for index, (other, farad) in enumerate(sorted(load.wiring.items())):
            if node == "HOLD" and other == "TOP":
                continue  # the TOP to HOLD coupling is written once, from TOP
            lines.append(f"CW{node}{index} {node} {other} {farad:.6g}")
        for index, switch in enumerate(load.switches):
            lines.append(f"XS{node}{index} {switch}")
    lines.append(f"Xdut TOP HOLD CLK OUTP OUTN VDD 0 {COMPARATOR}")
    stop = measured + DECIDED_AFTER
    # The residue steps in whole units of the bracket over 2^STEPS, so that each step prints exactly.
    lines += [".control", "set noaskquit", f"let unit = {unit_v(vdd, attenuation):.9g}",
              f"let lo = {-HALF_UNITS}", f"let hi = {HALF_UNITS}", "let k = 0", f"while k < {STEPS}",
              "  let x = (lo + hi) / 2", "  let gain = x * unit", "  alter @eresidue[gain] = $&gain",
              f"  tran 10n {stop + 5:g}n",
              "  let diff = v(top) - v(hold)", f"  meas tran d find diff at={measured - READ_BEFORE:g}n",
              f"  meas tran op find v(outp) at={stop:g}n", f"  meas tran on find v(outn) at={stop:g}n",
              "  echo step $&k x $&x diff $&d outp $&op outn $&on",
              "  if op > on", "    let hi = x", "  else", "    let lo = x", "  end",
              "  destroy all", "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_v(vdd, attenuation):
    """The residue's unit at the DAC node, in V."""
    return BRACKET_LSB * vdd / 1024 / attenuation / HALF_UNITS


# BISECTION

@dataclass(frozen=True)
class Step:
    x: float
    diff: float
    high: bool


def parse_steps(text, vdd):
    """The bisection's steps as printed; each output pair must have decided."""
    steps = []
    for line in text.splitlines():
        match = STEP_LINE.match(line)
        if not match:
            if line.strip().lower().startswith("step"):
                raise BenchError(f"unparsed step line {line.strip()!r}")
            continue
        try:
            index, x, diff, outp, outn = (float(value) for value in match.groups())
        except ValueError as error:
            raise BenchError(f"unreadable step line {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in (x, diff, outp, outn)):
            raise BenchError(f"step line {line.strip()!r} holds a value that is not finite")
        if index != len(steps):
            raise BenchError(f"step {index:g} printed where step {len(steps)} was due")
        if abs(outp - outn) < vdd / 2:
            raise BenchError(f"the comparator had not decided at step {len(steps)} (OUTP {outp:.3g} V, "
                             f"OUTN {outn:.3g} V)")
        steps.append(Step(x, diff, outp > outn))
    if len(steps) != STEPS:
        raise BenchError(f"expected {STEPS} bisection steps, got {len(steps)}")
    return steps


def bracket(steps, low, high):
    """The two steps that close the bracket: the highest residue read low and the lowest read high.

    Each step must sit halfway across the bracket that the steps before it left, and every residue
    read high must lie above every residue read low.
    """
    if not steps:
        raise BenchError("no bisection steps")
    for step in steps:
        middle = (low + high) / 2
        if step.x != middle:
            raise BenchError(f"a step at {step.x:g} where the bracket's middle is {middle:g}")
        if step.high:
            high = step.x
        else:
            low = step.x
    lows = [step for step in steps if not step.high]
    highs = [step for step in steps if step.high]
    if not lows or not highs:
        raise BenchError("every step decided one way, so the threshold lies outside the bracket")
    below, above = max(lows, key=lambda step: step.x), min(highs, key=lambda step: step.x)
    if below.x >= above.x:
        raise BenchError(f"a residue of {below.x:g} units read low above one of {above.x:g} that read high")
    return below, above


def threshold_lsb(steps, low, high, vdd):
    """TOP - HOLD in LSB at the threshold, halfway between the two steps that close the bracket."""
    below, above = bracket(steps, low, high)
    return (below.diff + above.diff) / 2 / (vdd / 1024)


def spread(thresholds):
    """Largest minus smallest threshold, and the cases that give them."""
    if not thresholds:
        raise BenchError("no thresholds to compare")
    least = min(thresholds, key=thresholds.get)
    most = max(thresholds, key=thresholds.get)
    return thresholds[most] - thresholds[least], least, most


# RUN

def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def run(header, netlist, folder, vdd, corner=""):
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not vdd > 0:
        raise BenchError(f"supply {vdd} V is not positive")
    text = Path(netlist).read_text()
    ports, _ = subckt_lines(text, COMPARATOR)
    if [port.upper() for port in ports] != list(COMPARATOR_PORTS):
        raise BenchError(f"{COMPARATOR} has the ports {' '.join(ports)}, not {' '.join(COMPARATOR_PORTS)}")
    loads = read_loads(text)

    folder = Path(folder)
    thresholds = {}
    for case, trial in CASES:
        path = folder / f"threshold_{case}.sp"
        title = f"{case} at {corner}" if corner else case
        path.write_text(deck(case, trial, loads, Path(header).resolve(), Path(netlist).resolve(), vdd, title))
        try:
            done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
        except FileNotFoundError as error:
            raise BenchError("ngspice is not installed") from error
        log = done.stdout + done.stderr
        (folder / f"threshold_{case}.log").write_text(log)
        errors = failures(log)
        if done.returncode != 0 or errors:
            raise BenchError(f"ngspice failed on {path}: {errors[0] if errors else f'exit code {done.returncode}'}")
        thresholds[case] = threshold_lsb(parse_steps(done.stdout, vdd), -HALF_UNITS, HALF_UNITS, vdd)

    width, least, most = spread(thresholds)
    values = {"threshold_lsb": thresholds["steady"], "threshold_spread_lsb": width}
    values.update({f"threshold_{case}_lsb": value for case, value in thresholds.items() if case != "steady"})
    values.update({"top_pf": loads["TOP"].total_f() * 1e12, "hold_pf": loads["HOLD"].total_f() * 1e12,
                   "hold_ratio": loads["HOLD"].total_f() / loads["TOP"].total_f()})
    (folder / "threshold_cases.txt").write_text(
        "".join(f"{case} {value:.4f}\n" for case, value in thresholds.items()) + f"least {least}\nmost {most}\n")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m piers.bench.threshold (under signoff)")
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        raise SystemExit(f"threshold runs under signoff: {error} is not set")
    try:
        vdd = float(vdd)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD {vdd!r} is not a number") from error
    values = run(header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER", ""))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
