import bisect
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from piers.spice import SimulationError, values

CELL = "sar_logic"
BITS = 10
PORTS = ("CLK", "START", "OUTP", "SMPT", "SMPB", *(f"BIT{k}" for k in range(BITS - 1, -1, -1)), "CLKC",
         *(f"D{k}" for k in range(BITS - 1, -1, -1)), "EOC", "VDD", "VSS")
MODES = ("codes", "corners", "restart")
CODES = (0, 1, 511, 512, 1022, 1023)  # the alternating patterns run at tt with CORNER_CODES
CORNER_CODES = (682, 341)  # the alternating patterns, which set and clear every bit in turn

# TIMING (ns)
PERIOD = 625.0
EDGE = 0.1
LAUNCH = 20.0  # START edge after the rising CLK edge
CONVERSION = 16  # cycles at 100 kS/s
FIRST_CYCLE = 2  # cycle 0 after the launch edge
EOC_CYCLE = 17  # EOC rises this many edges after the launch edge
STROBE_DELAY = 150.0  # OUTP follows CLKC by this much
STROBE_HIGH = 250.0
IDLE = 1  # cycles between a restart case's EOC and the next case; the code is read in the first
STEP = 100  # transient step; the sources' breakpoints catch the edges

# BEHAVIOURAL DAC AND COMPARATOR
DAC_GAIN = 20.0  # per volt, bit level to weight
COMPARATOR_GAIN = 2e3  # per volt
# The sample switch is a conductance that follows a tanh of its gate. An ngspice S switch stops
# the run with a time step too small when it closes during a 0.1 ns strobe edge.
SAMPLE_OHM = 1e3
SWITCH_GAIN = 50.0  # per volt
SAMPLE_F = 1e-12
OUTPUT_GAIN = 20.0
OUTPUT_OHM = 1e3
OUTPUT_F = 1e-12
# CLK comes from a behavioural driver, two conductances to VDD and VSS that follow the clock source, so
# that its supply is the charge of the CLK pin alone. A kit sg13g2_buf_2 in its place stopped runs with
# a time step too small on its inner node at every corner (doc/sar_logic.rst).
CLOCK_OHM = 500.0

# RESTART CASES
SWITCH_OHM = 100.0
RESET_EDGE = 1
PULL = (100.0, 200.0)  # after the rising edge, within the high phase
HOLD = (100.0, 450.0)  # holds the one falling edge of its cycle
TOKEN_READ = 0.85  # of the held cycle, after the release
NO_BIT_CODE = 600
TWO_BIT_CODE = 173
ABORTED_CODE = 300
RESTARTED_CODE = 854
ABORT_CYCLE = 8

# LOADS
BIT_LOAD_F = 20e-15
FLAG_LOAD_F = 10e-15

LOW, HIGH = 0.3, 0.7  # fractions of VDD for EOC edges
UNCLEAR = (0.25, 0.75)  # a D level in between reads as no bit
MEASURES = ("idd_avg", "clock_avg")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such (vector|command)|unable to open|could not find|undefined parameter|"
                     r"too (few|many) parameters for subcircuit", re.I)
WAVE_NODES = ("eoc", *(f"d{k}" for k in range(BITS - 1, -1, -1)), "clkc", "smpt")
TRACE_NODES = ("xdut.r5", "xdut.r4", "xdut.g1", "xdut.g2", "xdut.done", "xdut.tieh")


class BenchError(RuntimeError):
    """The bench cannot give a figure."""


# REFERENCE

def expected_code(vin, vdd, bits=BITS):
    """Binary search from the MSB: a trial bit is cleared when the DAC level lies above VIN."""
    code = 0
    for k in range(bits - 1, -1, -1):
        trial = code | 1 << k
        if trial * vdd / 2 ** bits <= vin:
            code = trial
    return code


def centre(code, vdd, bits=BITS):
    return (code + 0.5) * vdd / 2 ** bits


# SEQUENCES

@dataclass(frozen=True)
class Check:
    code: int
    start: float  # EOC edges are counted from start to stop
    stop: float
    read: float  # D[9:0] are read here
    name: str = ""
    first: float = 0.0  # cycle 0
    tokens: tuple = ()  # nodes that must be high at token_read
    token_read: float = 0.0


@dataclass(frozen=True)
class Plan:
    first_code: int
    launches: tuple  # rising edges after which START is pulsed
    steps: tuple  # (time, code) changes of VIN
    checks: tuple
    stop: float
    pulls: tuple = ()  # TIEH, SMPT_N and G1_N to VSS
    holds: tuple = ()  # R5 and G1 to VDD
    supply: tuple = ()  # window of the supply average


def edge(index):
    return index * PERIOD


def codes_plan(codes=CODES):
    """Conversions back to back at 100 kS/s; VIN moves at each cycle 0."""
    if len(codes) < 2:
        raise BenchError("the codes sequence needs two conversions at least")
    launches, steps, checks = [], [], []
    for index, code in enumerate(codes):
        launch = 1 + CONVERSION * index
        first = launch + FIRST_CYCLE
        launches.append(launch)
        if index:
            steps.append((edge(first), code))
        checks.append(Check(code, edge(first + 0.25), edge(first + CONVERSION + 0.25),
                            edge(launch + EOC_CYCLE + 0.5), f"code_{code}", edge(first)))
    supply = (edge(launches[1]), edge(launches[1] + CONVERSION * (len(codes) - 1)))
    return Plan(codes[0], tuple(launches), tuple(steps), tuple(checks), edge(launches[-1] + EOC_CYCLE + 2),
                supply=supply)


def restart_plan():
    """Power-up reset, two stray tokens, and a START edge in mid-conversion, one after another."""
    pull = (edge(RESET_EDGE) + PULL[0], edge(RESET_EDGE) + PULL[1])
    no_bit = RESET_EDGE + 2

    hold_edge = no_bit + EOC_CYCLE + IDLE
    hold = (edge(hold_edge) + HOLD[0], edge(hold_edge) + HOLD[1])
    two_bits = hold_edge + 1

    aborted = two_bits + EOC_CYCLE + IDLE
    restarted = aborted + FIRST_CYCLE + ABORT_CYCLE
    stop = edge(restarted + EOC_CYCLE + 2)

    steps = ((edge(two_bits + FIRST_CYCLE), TWO_BIT_CODE), (edge(aborted + FIRST_CYCLE), ABORTED_CODE),
             (edge(restarted + FIRST_CYCLE), RESTARTED_CODE))
    checks = (Check(NO_BIT_CODE, pull[1], hold[0], edge(no_bit + EOC_CYCLE + 0.5), "restart_no_bit"),
              Check(TWO_BIT_CODE, hold[0], edge(aborted) + LAUNCH, edge(two_bits + EOC_CYCLE + 0.5),
                    "restart_two_bits", tokens=("xdut.r4", "xdut.g2"), token_read=edge(hold_edge + TOKEN_READ)),
              Check(RESTARTED_CODE, edge(aborted) + LAUNCH, stop, edge(restarted + EOC_CYCLE + 0.5),
                    "restart_mid_conversion"))
    return Plan(NO_BIT_CODE, (no_bit, two_bits, aborted, restarted), steps, checks, stop,
                pulls=(pull,), holds=(hold,))


# NETLIST

def netlist_text(path, stack=()):
    """A netlist with its .include files in place."""
    path = Path(path).resolve()
    if path in stack:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    parts = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc") and len(words) == 2:
            parts.append(netlist_text(path.parent / words[1].strip().strip("\"'"), (*stack, path)))
        else:
            parts.append(line)
    return "\n".join(parts)


def subckt_ports(text, cell=CELL):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]
    upper = [port.upper() for port in ports]
    missing = [port for port in PORTS if port not in upper]
    if missing:
        raise BenchError(f"{cell} lacks the ports {', '.join(missing)}")
    extra = [port for port in ports if port.upper() not in PORTS]
    if extra:
        raise BenchError(f"{cell} has ports the bench cannot drive: {', '.join(extra)}")
    return [port.upper() for port in ports]


# DECK

def ns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "n"


def _pwl(points):
    pairs = [f"{ns(time)} {value:.9g}" for time, value in points]
    return "PWL(" + "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)) + ")"


def _window(spans, high):
    points = [(0, 0)]
    for start, stop in spans:
        points += [(start, 0), (start + EDGE, high), (stop, high), (stop + EDGE, 0)]
    return _pwl(points)


def _periodic(stop, delay, high, vdd):
    """A clock from the first period on, written corner by corner."""
    # Written as PWL because a PULSE source loses the breakpoint at the end of a ramp after about a
    # hundred periods. ngspice then steps across the clock edge and either stops or latches wrong states.
    spans, start = [], PERIOD + delay
    while start < stop:
        spans.append((start, start + EDGE + high))
        start += PERIOD
    return _window(spans, vdd)


def _vin(plan, vdd):
    points = [(0, centre(plan.first_code, vdd))]
    for time, code in plan.steps:
        points += [(time, points[-1][1]), (time + EDGE, centre(code, vdd))]
    return _pwl(points)


def deck(plan, ports, header, netlist, vdd, mode, wave):
    half = vdd / 2
    weights = "+".join(f"{2 ** k}*(0.5+0.5*tanh({DAC_GAIN:g}*(v(bit{k})-{half:.9g})))" for k in range(BITS))
    lines = [f"* {CELL} {mode}", f'.include "{header}"', f'.include "{netlist}"',
             f"Vvdd VDD 0 dc {vdd:.9g}", "Vvss VSS 0 dc 0",
             f"Vclock CLOCK 0 {_periodic(plan.stop, 0, PERIOD / 2 - EDGE, vdd)}",
             "Vmeter VDD VDDCLOCK dc 0",
             f"Bclock_up VDDCLOCK CLK I=v(clock)/{vdd:.9g}*(v(vddclock)-v(clk))/{CLOCK_OHM:g}",
             f"Bclock_down CLK VSS I=(1-v(clock)/{vdd:.9g})*v(clk)/{CLOCK_OHM:g}",
             f"Vstart START 0 {_window([(edge(n) + LAUNCH, edge(n + 1) + LAUNCH) for n in plan.launches], vdd)}",
             f"Vvin VIN 0 {_vin(plan, vdd)}",
             f"Bdac DAC 0 V={vdd / 2 ** BITS:.9g}*({weights})",
             f"Bcomparator COMP 0 V={half:.9g}*(1+tanh({COMPARATOR_GAIN:g}*(v(dac)-v(vin))))",
             f"Vstrobe STROBE 0 {_periodic(plan.stop, STROBE_DELAY, STROBE_HIGH, vdd)}",
             f"Bgate GATE 0 V=v(strobe)*v(clkc)/{vdd:.9g}",
             f"Bsample COMP SAMPLED I=(v(comp)-v(sampled))*(1e-12+{0.5 / SAMPLE_OHM:g}*(1+tanh({SWITCH_GAIN:g}*(v(gate)-{half:.9g}))))",
             f"Csample SAMPLED 0 {SAMPLE_F:g}",
             f"Boutput OUTR 0 V={half:.9g}*(1+tanh({OUTPUT_GAIN:g}*(v(sampled)-{half:.9g})))",
             f"Routput OUTR OUTP {OUTPUT_OHM:g}",
             f"Coutput OUTP 0 {OUTPUT_F:g}",
             f"Xdut {' '.join(ports)} {CELL}"]

    for node in ("SMPT", "SMPB", "CLKC", *(f"BIT{k}" for k in range(BITS))):
        lines.append(f"Cload_{node.lower()} {node} VSS {BIT_LOAD_F:g}")
    for node in ("EOC", *(f"D{k}" for k in range(BITS))):
        lines.append(f"Cload_{node.lower()} {node} VSS {FLAG_LOAD_F:g}")

    traces = ()
    if plan.pulls:
        lines.append(f"Vpull PULL 0 {_window(plan.pulls, 1)}")
        for node in ("tieh", "smpt_n", "g1_n"):
            lines.append(f"Bpull_{node} xdut.{node} VSS I=v(pull)*v(xdut.{node})/{SWITCH_OHM:g}")
    if plan.holds:
        lines.append(f"Vhold HOLD 0 {_window(plan.holds, 1)}")
        for node in ("r5", "g1"):
            lines.append(f"Bhold_{node} xdut.{node} VSS I=v(hold)*(v(xdut.{node})-{vdd:.9g})/{SWITCH_OHM:g}")
        traces = TRACE_NODES

    vectors = " ".join(f"v({node})" for node in (*WAVE_NODES, *traces))
    # The trapezoidal rule lets the kit flops miss clock edges at this step and leaves every node
    # ringing, so the deck integrates with Gear. With Gear at trtol 7 and 3, runs at ff_cold and
    # ss_cold stopped on a time step too small a few ns after a strobe edge; trtol=1 ran through at
    # both (doc/sar_logic.rst), and a looser reltol of 2e-3 ran through but read codes wrong.
    lines += [".option method=gear klu trtol=1", f".save {vectors} i(vvdd) i(vmeter)", ".control",
              f"tran {STEP}n {ns(plan.stop)}"]
    if plan.supply:
        start, stop = plan.supply
        lines += [f"meas tran idd_avg avg i(vvdd) from={ns(start)} to={ns(stop)}",
                  f"meas tran clock_avg avg i(vmeter) from={ns(start)} to={ns(stop)}"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def parse_measures(text, names=MEASURES):
    """Measured values by name; each must appear once and be finite."""
    try:
        return values(text, names)
    except SimulationError as error:
        raise BenchError(str(error)) from error


@dataclass(frozen=True)
class Wave:
    times: tuple
    columns: dict

    def level(self, node, time):
        values = self.columns[node]
        if not self.times[0] <= time <= self.times[-1]:
            raise BenchError(f"{time * 1e9:g} ns lies outside the waveform")
        index = bisect.bisect_left(self.times, time)
        if self.times[index] == time or index == 0:
            return values[index]
        before, after = self.times[index - 1], self.times[index]
        share = (time - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def span(self, node, start, stop):
        low = bisect.bisect_right(self.times, start)
        high = bisect.bisect_left(self.times, stop)
        return self.columns[node][low:high]


def _node(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def parse_wave(text, nodes=WAVE_NODES):
    """Columns of a wrdata file with one time scale; every line must be whole and every value finite."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the waveform file is empty")
    header = [_node(name) for name in lines[0].split()]
    if not header or header[0] != "time":
        raise BenchError(f"the waveform file has no time column: {lines[0].strip()!r}")
    missing = [node for node in nodes if node not in header]
    if missing:
        raise BenchError(f"the waveform file lacks {', '.join(missing)}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"waveform line with {len(words)} values for {len(header)} columns: {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise BenchError(f"unreadable waveform line {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"waveform line {line.strip()!r} is not finite")
        if rows and row[0] < rows[-1][0]:
            raise BenchError(f"waveform time runs backwards at {row[0]:g} s")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError("the waveform file holds fewer than two time points")
    times = tuple(row[0] for row in rows)
    return Wave(times, {node: tuple(row[header.index(node)] for row in rows) for node in nodes})


def read_code(wave, time, vdd):
    """D[9:0] at a time, or None when a bit sits between the levels."""
    code = 0
    for k in range(BITS - 1, -1, -1):
        level = wave.level(f"d{k}", time) / vdd
        if UNCLEAR[0] < level < UNCLEAR[1]:
            return None
        code = 2 * code + (level > 0.5)
    return code


def rising_edges(wave, node, start, stop, vdd):
    """Low-to-high crossings between start and stop, with hysteresis."""
    high = wave.level(node, start) > vdd / 2
    count = 0
    for value in wave.span(node, start, stop):
        if not high and value > HIGH * vdd:
            high, count = True, count + 1
        elif high and value < LOW * vdd:
            high = False
    return count


def conversion_error(code, expected, edges):
    """1 for a wrong or unreadable code, or for anything but one EOC edge."""
    return int(code != expected or edges != 1)


def loaded(wave, check, vdd):
    """True when every token of a check was set before its conversion."""
    return all(wave.level(node, check.token_read * 1e-9) > vdd / 2 for node in check.tokens)


def judge(plan, wave, vdd):
    """(check, code read, EOC edges, error) for each check of the plan."""
    results = []
    for check in plan.checks:
        code = read_code(wave, check.read * 1e-9, vdd)
        edges = rising_edges(wave, "eoc", check.start * 1e-9, check.stop * 1e-9, vdd)
        expected = expected_code(centre(check.code, vdd), vdd)
        error = conversion_error(code, expected, edges) or int(not loaded(wave, check, vdd))
        results.append((check, code, edges, error))
    return results


def strobes(wave, check, vdd):
    """CLKC pulses from cycle 0 to the end of cycle 14 of a conversion."""
    start = check.first - PERIOD / 4
    return rising_edges(wave, "clkc", start * 1e-9, (start + 15 * PERIOD) * 1e-9, vdd)


def strobe_errors(counts):
    """Conversions with other than one comparator clock a trial."""
    return sum(count != BITS for count in counts)


def figures(mode, plan, wave, measures, vdd):
    results = judge(plan, wave, vdd)
    if mode in ("codes", "corners"):
        idd = -measures["idd_avg"] * 1e6
        if not idd > 0:
            raise BenchError(f"the supply current {idd:g} uA is not positive")
        counts = [strobes(wave, check, vdd) for check in plan.checks]
        return {"code_errors": sum(result[3] for result in results), "idd_ua": idd,
                "idd_clock_ua": measures["clock_avg"] * 1e6, "clkc_errors": strobe_errors(counts),
                "clkc_pulses_min": min(counts), "clkc_pulses_max": max(counts)}, results
    values = {check.name: error for check, _, _, error in results}
    values["restart_errors"] = sum(values.values())
    return values, results


# COMMAND

def run(mode, header, netlist, folder, vdd, corner=""):
    if mode not in MODES:
        raise BenchError(f"unknown mode {mode!r}; the modes are {', '.join(MODES)}")
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not vdd > 0:
        raise BenchError(f"supply {vdd} V is not positive")
    plan = {"codes": codes_plan, "corners": lambda: codes_plan(CORNER_CODES), "restart": restart_plan}[mode]()
    ports = subckt_ports(netlist_text(netlist))

    folder = Path(folder)
    wave_path = folder / f"logic_{mode}_wave.txt"
    wave_path.unlink(missing_ok=True)
    path = folder / f"logic_{mode}.sp"
    title = f"{mode} at {corner}" if corner else mode
    path.write_text(deck(plan, ports, Path(header).resolve(), Path(netlist).resolve(), vdd, title,
                         wave_path.name))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    log = done.stdout + done.stderr
    (folder / f"logic_{mode}.log").write_text(log)
    errors = failures(log)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path}: {errors[0] if errors else f'exit code {done.returncode}'}")
    if not wave_path.is_file():
        raise BenchError(f"ngspice wrote no waveform to {wave_path}")

    wave = parse_wave(wave_path.read_text(), WAVE_NODES + (TRACE_NODES if plan.holds else ()))
    measures = parse_measures(done.stdout) if plan.supply else {}
    values, results = figures(mode, plan, wave, measures, vdd)
    table = ["check expected read eoc_edges error"]
    for check, code, edges, error in results:
        table.append(f"{check.name} {check.code} {'none' if code is None else code} {edges} {error}")
    (folder / f"logic_{mode}_results.txt").write_text("\n".join(table) + "\n")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MODES:
        raise SystemExit("usage: python3 -m piers.bench.logic codes|corners|restart (under signoff)")
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        raise SystemExit(f"logic runs under signoff: {error} is not set")
    try:
        vdd = float(vdd)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD {vdd!r} is not a number") from error
    values = run(argv[0], header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER", ""))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
