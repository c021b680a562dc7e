import pytest

from piers.bench import logic
from piers.bench.logic import BenchError

VDD = 1.2
NODES = logic.WAVE_NODES


def _wave(levels, times):
    """A wrdata text in which each node follows its list of levels at the given times."""
    lines = ["time " + " ".join(f"v({node})" for node in NODES)]
    for index, time in enumerate(times):
        lines.append(f"{time:.9e} " + " ".join(f"{levels.get(node, [0.0] * len(times))[index]:.9e}" for node in NODES))
    return "\n".join(lines) + "\n"


def _conversion(code, eoc):
    """Four points around one read at 1 us: D[9:0] show code, EOC follows its levels."""
    levels = {f"d{k}": [VDD * (code >> k & 1)] * 4 for k in range(logic.BITS)}
    levels["eoc"] = eoc
    return logic.parse_wave(_wave(levels, [0.0, 0.5e-6, 1e-6, 1.5e-6]))


def _score(wave, code):
    check = logic.Check(code, 0.0, 1600.0, 1000.0)
    read = logic.read_code(wave, check.read * 1e-9, VDD)
    edges = logic.rising_edges(wave, "eoc", check.start * 1e-9, check.stop * 1e-9, VDD)
    return logic.conversion_error(read, logic.expected_code(logic.centre(code, VDD), VDD), edges)


# REFERENCE

def test_binary_search_of_341_by_hand():
    # VIN = 341.5 LSB: trials 512 over, 256 kept, 384 over, 320 kept, 352 over, 336 kept, 344 over,
    # 340 kept, 342 over, 341 kept
    assert logic.expected_code(341.5 * VDD / 1024, VDD) == 0b0101010101 == 341


@pytest.mark.parametrize("code", logic.CODES + (logic.NO_BIT_CODE, logic.TWO_BIT_CODE, logic.RESTARTED_CODE))
def test_code_centres_give_their_codes(code):
    assert logic.expected_code(logic.centre(code, VDD), VDD) == code


def test_levels_between_codes():
    lsb = VDD / 1024
    assert logic.expected_code(511.999 * lsb, VDD) == 511
    assert logic.expected_code(512.001 * lsb, VDD) == 512
    assert logic.expected_code(-lsb, VDD) == 0
    assert logic.expected_code(2 * VDD, VDD) == 1023


# SEQUENCES

def test_codes_sequence():
    plan = logic.codes_plan()
    assert [check.code for check in plan.checks] == list(logic.CODES)
    assert plan.launches[:2] == (1, 17)
    first = plan.checks[0]
    assert (first.start, first.read, first.stop) == (3.25 * 625, 18.5 * 625, 19.25 * 625)
    assert plan.steps[0] == (19 * 625, logic.CODES[1])
    assert plan.supply == (17 * 625, 97 * 625)  # conversions 2 to 6
    assert plan.stop >= plan.checks[-1].stop


def test_corner_sequence_holds_the_alternating_codes():
    plan = logic.codes_plan(logic.CORNER_CODES)
    assert [check.code for check in plan.checks] == [682, 341]
    # the supply is averaged over the second conversion alone
    assert plan.supply == (17 * 625, 33 * 625)
    assert plan.stop == 36 * 625


def test_restart_sequence():
    plan = logic.restart_plan()
    assert plan.launches == (3, 22, 40, 50)
    assert plan.pulls == ((725.0, 825.0),)
    assert plan.holds == ((21 * 625 + 100.0, 21 * 625 + 450.0),)
    assert [check.code for check in plan.checks] == [600, 173, 854]
    assert [check.read for check in plan.checks] == [20.5 * 625, 39.5 * 625, 67.5 * 625]
    # each code is read before the next case forces a state or starts a conversion
    assert all(check.read < later.start for check, later in zip(plan.checks, plan.checks[1:]))
    assert all(earlier.stop <= later.start for earlier, later in zip(plan.checks, plan.checks[1:]))
    assert (52 * 625, 854) in plan.steps
    assert plan.checks[1].tokens == ("xdut.r4", "xdut.g2") and plan.checks[1].token_read == 21.85 * 625
    assert plan.stop == 69 * 625


def test_deck_holds_the_cell_and_the_switches():
    ports = list(logic.PORTS)
    text = logic.deck(logic.restart_plan(), ports, "h.spice", "n.spice", VDD, "restart", "w.txt")
    assert text.startswith("* sar_logic restart\n")
    assert f"Xdut {' '.join(ports)} sar_logic" in text
    assert text.count("Bpull_") == 3 and text.count("Bhold_") == 2
    assert "xdut.tieh" in text and "xdut.r5" in text
    assert "meas tran" not in text
    # the clock driver is two conductances metered from VDD, not a kit cell
    assert "Bclock_up VDDCLOCK CLK" in text and "Bclock_down CLK VSS" in text and "sg13g2_" not in text
    codes = logic.deck(logic.codes_plan(), ports, "h.spice", "n.spice", VDD, "codes", "w.txt")
    assert "meas tran idd_avg avg i(vvdd)" in codes and "Bpull_" not in codes


def test_clocks_are_written_corner_by_corner():
    plan = logic.codes_plan()
    text = logic.deck(plan, list(logic.PORTS), "h.spice", "n.spice", VDD, "codes", "w.txt")
    assert "PULSE" not in text
    clock = text.split("Vclock CLOCK 0 PWL(", 1)[1].split(")", 1)[0].replace("\n+", " ").split()
    times = [float(word.rstrip("n")) for word in clock[::2]]
    assert times == sorted(times) and times[-1] < plan.stop
    assert len(times) == 1 + 4 * int(plan.stop // logic.PERIOD - 1)
    assert clock[2:6] == ["625n", "0", "625.1n", "1.2"]


def test_netlist_without_the_cell_or_with_a_port_too_many_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        logic.subckt_ports(".subckt other A B\n.ends")
    ports = " ".join(logic.PORTS)
    with pytest.raises(BenchError, match="EOC"):
        logic.subckt_ports(f".subckt sar_logic {ports.replace(' EOC', '')}\n.ends")
    with pytest.raises(BenchError, match="SUB"):
        logic.subckt_ports(f".subckt sar_logic {ports}\n+ SUB\n.ends")
    assert logic.subckt_ports(f".subckt sar_logic {ports.lower()}\n.ends") == list(logic.PORTS)


def test_includes_are_followed(tmp_path):
    (tmp_path / "cell.spice").write_text(f".subckt sar_logic {' '.join(logic.PORTS)}\n.ends\n")
    (tmp_path / "top.spice").write_text('.include "cell.spice"\n')
    assert logic.subckt_ports(logic.netlist_text(tmp_path / "top.spice")) == list(logic.PORTS)
    (tmp_path / "top.spice").write_text(".include missing.spice\n")
    with pytest.raises(BenchError, match="missing"):
        logic.netlist_text(tmp_path / "top.spice")


# PARSERS

def test_measures():
    text = "idd_avg             =  -7.2e-07 from=  1.0e-05 to=  8.0e-05\nclock_avg = 2.5e-07 from= 1e-05 to= 8e-05\n"
    assert logic.parse_measures(text) == {"idd_avg": -7.2e-07, "clock_avg": 2.5e-07}


@pytest.mark.parametrize("text, message", [("idd_avg = -7.2e-07\n", "clock_avg"),
                                           ("idd_avg = nonsense\nclock_avg = 1e-7\n", "not a number"),
                                           ("idd_avg = nan\nclock_avg = 1e-7\n", "nan"),
                                           ("idd_avg = 1e-7\nidd_avg = 1e-7\nclock_avg = 1e-7\n", "twice")])
def test_missing_garbled_or_repeated_measure_fails(text, message):
    with pytest.raises(BenchError, match=message):
        logic.parse_measures(text)


def test_wave_is_read_by_node_name():
    wave = _conversion(341, [0.0, VDD, VDD, 0.0])
    assert wave.level("d0", 1e-6) == VDD and wave.level("d1", 1e-6) == 0.0
    assert wave.level("eoc", 0.25e-6) == pytest.approx(VDD / 2)


def test_wave_without_a_node_fails():
    text = _wave({}, [0.0, 1e-6]).replace("v(d3)", "v(x3)")
    with pytest.raises(BenchError, match="lacks d3"):
        logic.parse_wave(text)


def test_wave_with_a_missing_value_fails():
    lines = _wave({}, [0.0, 1e-6, 2e-6]).splitlines()
    lines[2] = lines[2].rsplit(None, 1)[0]
    with pytest.raises(BenchError, match="values for"):
        logic.parse_wave("\n".join(lines))


def test_garbled_wave_line_fails():
    lines = _wave({}, [0.0, 1e-6, 2e-6]).splitlines()
    lines[2] = lines[2].replace("0.000000000e+00", "0.0000x0000e+00", 1)
    with pytest.raises(BenchError, match="unreadable"):
        logic.parse_wave("\n".join(lines))


def test_wave_with_time_running_back_or_a_nan_fails():
    lines = _wave({}, [0.0, 2e-6, 1e-6]).splitlines()
    with pytest.raises(BenchError, match="backwards"):
        logic.parse_wave("\n".join(lines))
    lines = _wave({}, [0.0, 1e-6, 2e-6]).splitlines()
    lines[2] = lines[2].replace("0.000000000e+00", "nan", 1)
    with pytest.raises(BenchError, match="not finite"):
        logic.parse_wave("\n".join(lines))


def test_empty_wave_or_a_read_outside_it_fails():
    with pytest.raises(BenchError, match="empty"):
        logic.parse_wave("")
    with pytest.raises(BenchError, match="outside"):
        _conversion(5, [0.0] * 4).level("d0", 2e-6)


def test_log_failures_are_found():
    log = "Warning: redefinition of .subckt sg13g2_buf_2, ignored\ndoAnalyses: TRAN:  Timestep too small; time = 1e-5\n"
    assert logic.failures(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-5"]
    assert logic.failures("Warning: redefinition of .subckt sg13g2_fill_1, ignored\n") == []


# SCORING

def test_right_code_with_one_eoc_edge_passes():
    assert _score(_conversion(341, [0.0, VDD, VDD, 0.0]), 341) == 0


def test_one_wrong_bit_counts_once():
    assert _score(_conversion(341 ^ 1 << 4, [0.0, VDD, VDD, 0.0]), 341) == 1
    assert _score(_conversion(341 ^ 0b11111, [0.0, VDD, VDD, 0.0]), 341) == 1


@pytest.mark.parametrize("eoc", [[0.0] * 4, [0.0, VDD, 0.0, VDD], [VDD, VDD, VDD, VDD]])
def test_missing_or_doubled_eoc_is_an_error(eoc):
    assert _score(_conversion(682, eoc), 682) == 1


def test_code_zero_without_eoc_is_an_error():
    assert _score(_conversion(0, [0.0] * 4), 0) == 1
    assert _score(_conversion(0, [0.0, VDD, VDD, VDD]), 0) == 0


def test_bit_between_levels_reads_as_no_code():
    wave = _conversion(0, [0.0, VDD, VDD, 0.0])
    columns = dict(wave.columns, d2=(0.0, 0.0, VDD / 2, 0.0))
    assert logic.read_code(logic.Wave(wave.times, columns), 1e-6, VDD) is None
    assert logic.conversion_error(None, 0, 1) == 1


@pytest.mark.parametrize("share, bit", [(0.24, 0), (0.26, None), (0.74, None), (0.76, 1)])
def test_levels_just_past_the_unclear_band(share, bit):
    wave = _conversion(0, [0.0, VDD, VDD, 0.0])
    columns = dict(wave.columns, d2=(0.0, 0.0, share * VDD, 0.0))
    assert logic.read_code(logic.Wave(wave.times, columns), 1e-6, VDD) == (None if bit is None else bit << 2)


@pytest.mark.parametrize("levels, edges", [([0.0, 0.69, 0.69, 0.69], 0), ([0.0, 0.71, 0.71, 0.71], 1),
                                           ([0.0, 0.8, 0.31, 0.8], 1), ([0.0, 0.8, 0.29, 0.8], 2)])
def test_eoc_edges_just_past_each_level(levels, edges):
    times = [index * 1e-7 for index in range(4)]
    wave = logic.parse_wave(_wave({"eoc": [share * VDD for share in levels]}, times))
    assert logic.rising_edges(wave, "eoc", 0.0, 4e-7, VDD) == edges


def test_eoc_edges_need_both_levels():
    times = [index * 1e-7 for index in range(6)]
    ripple = logic.parse_wave(_wave({"eoc": [0.0, 0.6 * VDD, 0.4 * VDD, 0.8 * VDD, 0.4 * VDD, 0.9 * VDD]}, times))
    assert logic.rising_edges(ripple, "eoc", 0.0, 6e-7, VDD) == 1
    clean = logic.parse_wave(_wave({"eoc": [0.0, VDD, 0.0, VDD, 0.0, VDD]}, times))
    assert logic.rising_edges(clean, "eoc", 0.0, 6e-7, VDD) == 3
    assert logic.rising_edges(clean, "eoc", 1.5e-7, 6e-7, VDD) == 2


@pytest.mark.parametrize("errors, total", [([0, 1, 0], 1), ([1, 0, 0], 1), ([1, 1, 1], 3), ([0, 0, 0], 0)])
def test_restart_cases_are_summed(errors, total):
    plan = logic.Plan(0, (), (), tuple(logic.Check(code, 0.0, 1500.0, 1000.0, f"case_{index}")
                                       for index, code in enumerate((341, 682, 0))), 1500.0)
    waves = {0: _conversion(341, [0.0, VDD, VDD, 0.0]), 1: _conversion(341 ^ 2, [0.0, VDD, VDD, 0.0])}
    values = {}
    for index, error in enumerate(errors):
        wave = waves[error]
        check = plan.checks[index]
        code = logic.read_code(wave, 1e-6, VDD)
        edges = logic.rising_edges(wave, "eoc", 0.0, 1.5e-6, VDD)
        values[check.name] = logic.conversion_error(code, 341, edges)
    assert sum(values.values()) == total


@pytest.mark.parametrize("tokens, error", [((VDD, VDD), 0), ((VDD, 0.0), 1), ((0.0, VDD), 1),
                                           ((0.51 * VDD, VDD), 0), ((0.49 * VDD, VDD), 1), ((VDD, 0.49 * VDD), 1)])
def test_two_bit_case_needs_both_tokens(tokens, error):
    nodes = NODES + ("xdut.r4", "xdut.g2")
    levels = {f"d{k}": [VDD * (173 >> k & 1)] * 4 for k in range(logic.BITS)}
    levels.update({"eoc": [0.0, VDD, VDD, 0.0], "xdut.r4": [tokens[0]] * 4, "xdut.g2": [tokens[1]] * 4})
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    for index, time in enumerate([0.0, 0.5e-6, 1e-6, 1.5e-6]):
        lines.append(f"{time:.9e} " + " ".join(f"{levels.get(node, [0.0] * 4)[index]:.9e}" for node in nodes))
    wave = logic.parse_wave("\n".join(lines), nodes)
    check = logic.Check(173, 0.0, 1600.0, 1000.0, "restart_two_bits", tokens=("xdut.r4", "xdut.g2"), token_read=200.0)
    plan = logic.Plan(0, (), (), (check,), 1600.0)
    assert logic.figures("restart", plan, wave, {}, VDD)[0]["restart_errors"] == error


def _figures(mode, codes):
    checks = tuple(logic.Check(code, 0.0, 1500.0, 1000.0, f"case_{index}", logic.PERIOD / 4)
                   for index, code in enumerate(codes))
    return logic.figures(mode, logic.Plan(0, (), (), checks, 1500.0), _conversion(341, [0.0, VDD, VDD, 0.0]),
                         {"idd_avg": -1e-6, "clock_avg": 2e-7}, VDD)[0]


@pytest.mark.parametrize("codes, errors", [((341, 682), 1), ((682, 341), 1), ((341, 341), 0), ((1, 682), 2)])
def test_code_errors_in_both_orders(codes, errors):
    values = _figures("codes", codes)
    assert values["code_errors"] == errors
    assert values["idd_ua"] == pytest.approx(1.0) and values["idd_clock_ua"] == pytest.approx(0.2)


@pytest.mark.parametrize("codes, cases", [((341, 682, 341), (0, 1, 0)), ((682, 341, 341), (1, 0, 0))])
def test_restart_figures_in_both_orders(codes, cases):
    values = _figures("restart", codes)
    assert tuple(values[f"case_{index}"] for index in range(3)) == cases
    assert values["restart_errors"] == 1


def _strobed(cycles):
    """Quarter-cycle samples over 40 cycles with CLKC high in the first half of the given cycles."""
    times = [index * logic.PERIOD / 4 * 1e-9 for index in range(160)]
    clkc = [VDD if index // 4 in cycles and index % 4 < 2 else 0.0 for index in range(160)]
    return logic.parse_wave(_wave({"clkc": clkc}, times))


@pytest.mark.parametrize("firsts", [(1, 21), (21, 1)])
def test_clkc_pulses_of_the_worst_conversion_in_both_orders(firsts):
    wave = _strobed({1, *range(6, 16), *range(26, 36)})
    checks = {first: logic.Check(0, 0.0, 1.0, 2.0, first=first * logic.PERIOD) for first in firsts}
    assert logic.strobes(wave, checks[1], VDD) == 11
    assert logic.strobes(wave, checks[21], VDD) == 10
    plan = logic.Plan(0, (), (), tuple(checks[first] for first in firsts), 40 * logic.PERIOD)
    values = logic.figures("codes", plan, wave, {"idd_avg": -1e-6, "clock_avg": 2e-7}, VDD)[0]
    assert (values["clkc_errors"], values["clkc_pulses_min"], values["clkc_pulses_max"]) == (1, 10, 11)


@pytest.mark.parametrize("counts, errors", [((10, 10), 0), ((9, 10), 1), ((10, 11), 1), ((11, 9), 2), ((0,), 1)])
def test_clkc_errors_count_conversions_off_ten(counts, errors):
    assert logic.strobe_errors(counts) == errors


@pytest.mark.parametrize("mode", ["codes", "corners"])
@pytest.mark.parametrize("idd", [1e-6, 0.0])
def test_supply_current_of_the_wrong_sign_or_zero_fails(mode, idd):
    checks = (logic.Check(341, 0.0, 1500.0, 1000.0),)
    with pytest.raises(BenchError, match="not positive"):
        logic.figures(mode, logic.Plan(0, (), (), checks, 1500.0), _conversion(341, [0.0, VDD, VDD, 0.0]),
                      {"idd_avg": idd, "clock_avg": 0.0}, VDD)


def test_corner_figures_are_those_of_the_codes():
    assert _figures("corners", (341, 682)) == _figures("codes", (341, 682))


def test_runs_only_under_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="runs under signoff"):
        logic.main(["codes"])
    with pytest.raises(SystemExit, match="usage"):
        logic.main(["linearity"])


def test_missing_header_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic.run("codes", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, VDD)


def test_unknown_mode_is_refused(tmp_path):
    with pytest.raises(logic.BenchError, match="unknown mode"):
        logic.run("sweep", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.2)
