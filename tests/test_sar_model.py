import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from piers.model import sar
from piers.model.sar import ModelError, WeightError

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "sar_weights_ideal.txt"
MSB_UNIT_MISSING = CASES / "sar_weights_msb_unit_missing.txt"
AMPLITUDE = 512 * 10 ** (-0.5 / 20)  # 483.36 LSB


def write(tmp_path, text):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    return path


# WEIGHT FILE

def test_reads_case_files():
    assert sar.read_weights(IDEAL) == sar.ideal_weights()
    assert sar.read_weights(MSB_UNIT_MISSING) == {**sar.ideal_weights(), "B9": 511.0}


def test_comments_blank_lines_and_case(tmp_path):
    text = "# bench output\n\n" + IDEAL.read_text().replace("B0 =", "b0 =")
    assert sar.read_weights(write(tmp_path, text)) == sar.ideal_weights()


def test_missing_file(tmp_path):
    with pytest.raises(WeightError, match=r"nothere\.txt: cannot read"):
        sar.read_weights(tmp_path / "nothere.txt")


@pytest.mark.parametrize("old, new, message", [
    ("B5 = 32", "B5 32", r"weights\.txt:6: expected 'BANK = weight'"),
    ("B5 = 32", "B5 = 3 2", r"weights\.txt:6: expected 'BANK = weight'"),
    ("B5 = 32", "B5 = 32x", r"weights\.txt:6: weight '32x' of B5 is not a number"),
    ("B5 = 32", "B10 = 32", r"weights\.txt:6: unknown bank B10"),
    ("B5 = 32", "B5 = 0", r"weights\.txt:6: weight of B5 is 0, it must be finite and positive"),
    ("B5 = 32", "B5 = -32", r"weights\.txt:6: weight of B5 is -32"),
    ("B5 = 32", "B5 = nan", r"weights\.txt:6: weight of B5 is nan"),
    ("B5 = 32", "B5 = inf", r"weights\.txt:6: weight of B5 is inf"),
    ("B5 = 32\n", "", r"weights\.txt: no line for B5$"),
    ("BT = 1\n", "", r"weights\.txt: no line for BT$"),
    ("B5 = 32", "B5 = 32\nB5 = 32", r"weights\.txt:7: B5 is given again, first in line 6"),
])
def test_bad_weight_files_name_file_and_line(tmp_path, old, new, message):
    path = write(tmp_path, IDEAL.read_text().replace(old, new))
    with pytest.raises(WeightError, match=message):
        sar.read_weights(path)


def test_weight_error_is_value_error():
    assert issubclass(WeightError, ValueError)


def test_weights_must_name_every_bank():
    weights = sar.ideal_weights()
    del weights["BT"]
    with pytest.raises(ModelError, match="the banks are"):
        sar.steps(weights)
    with pytest.raises(ModelError, match="positive"):
        sar.steps({**sar.ideal_weights(), "B3": 0.0})


# CONVERSION

def test_ideal_codes_are_floor_of_input():
    inputs = np.array([0.0, 0.999, 1.0, 511.999, 512.0, 1023.0, 1023.999])
    assert sar.convert(inputs, sar.ideal_weights()).tolist() == [0, 0, 1, 511, 512, 1023, 1023]


def test_scale_of_weights_does_not_matter():
    scaled = {bank: 0.93 * value / 1024 for bank, value in sar.ideal_weights().items()}
    inputs = sar.ramp()[::7]
    assert np.array_equal(sar.convert(inputs, scaled), sar.convert(inputs, sar.ideal_weights()))


def test_positive_offset_raises_codes():
    assert sar.convert([100.2], sar.ideal_weights(), offset_lsb=0.9).tolist() == [101]
    assert sar.convert([100.2], sar.ideal_weights(), offset_lsb=-0.3).tolist() == [99]


def test_noise_is_seeded():
    first = sar.convert(sar.ramp(), sar.ideal_weights(), noise_lsb=0.3, seed=5)
    again = sar.convert(sar.ramp(), sar.ideal_weights(), noise_lsb=0.3, seed=5)
    other = sar.convert(sar.ramp(), sar.ideal_weights(), noise_lsb=0.3, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("arguments, message", [
    ({"inputs": [1.0, np.nan]}, "not finite"),
    ({"offset_lsb": np.inf}, "not finite"),
    ({"noise_lsb": -0.01}, "not negative"),
])
def test_convert_refuses(arguments, message):
    values = {"inputs": [1.0], **arguments}
    with pytest.raises(ModelError, match=message):
        sar.convert(values.pop("inputs"), sar.ideal_weights(), **values)


# LINEARITY

def test_ideal_weights_have_no_dnl_or_inl():
    result = sar.linearity(sar.ideal_weights())
    assert result.dnl_lsb < 0.01
    assert result.inl_lsb < 0.01
    assert result.transitions[[0, 511, 1022]].tolist() == [1.0, 512.0, 1023.0]


def test_msb_unit_missing_by_hand():
    # B9 = 511 and the sum of weights is 1023, so a unit is s = 1024 / 1023 LSB of input. The transition
    # into code k is at s k below code 512 and at s (k - 1) from code 512 up, because codes 511 and 512
    # both put 511 units on the DAC. Code 511 therefore spans s 511 to s 511 and is missing (width 0),
    # and code 512 spans s 511 to s 512 (width s = 1.000978 LSB).
    # Endpoint fit: T(1) = s and T(1023) = 1022 s, slope (1022 s - s) / 1022 = 1021 s / 1022 = 0.999998 LSB.
    # DNL(511) = 0 / 0.999998 - 1 = -1 and DNL(512) = 1022 / 1021 - 1 = +0.000979.
    # INL(512) = 510 s / (1021 s / 1022) - 511 = -511 / 1021 = -0.5005.
    # The histogram resolves widths and transitions to 1/64 LSB.
    result = sar.linearity(sar.read_weights(MSB_UNIT_MISSING))
    slope = (result.transitions[-1] - result.transitions[0]) / 1022
    assert slope == pytest.approx(1021 * 1024 / 1023 / 1022, abs=2 / 64 / 1022)
    assert result.transitions[512 - 1] - result.transitions[511 - 1] == 0
    assert result.dnl[511] == pytest.approx(-1, abs=1e-9)
    assert (result.dnl_code, result.dnl_lsb) == (511, pytest.approx(1, abs=1e-9))
    assert result.dnl[512] == pytest.approx(1 / 1021, abs=1 / 64)
    assert result.inl[512] == pytest.approx(-511 / 1021, abs=1 / 64)
    assert result.inl_lsb == pytest.approx(511 / 1021, abs=1 / 64)


@pytest.mark.xfail(strict=True, reason="the missing code is 511, not 512: code k spans T(k) to T(k + 1), and with "
                                       "B9 = 511 codes 511 and 512 share one DAC level, so code 511 has no width "
                                       "while code 512 is s = 1024 / 1023 LSB wide")
def test_msb_unit_missing_dnl_at_code_512():
    result = sar.linearity(sar.read_weights(MSB_UNIT_MISSING))
    assert result.dnl[512] == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("offset", [-0.98, 0.98])
def test_offset_inside_one_lsb_keeps_end_codes(offset):
    assert sar.linearity(sar.ideal_weights(), offset_lsb=offset).dnl_lsb < 0.02


@pytest.mark.parametrize("offset", [-1.0, 1.0])
def test_offset_of_one_lsb_loses_an_end_code(offset):
    with pytest.raises(ModelError, match="end transition is not found"):
        sar.linearity(sar.ideal_weights(), offset_lsb=offset)


@pytest.mark.parametrize("values, expected", [
    ([np.nan, 0.2, -0.3, np.nan], (2, -0.3)),
    ([np.nan, -0.3, 0.2, np.nan], (1, -0.3)),
    ([np.nan, 0.4, -0.3, np.nan], (1, 0.4)),
    ([np.nan, -0.3, 0.4, np.nan], (2, 0.4)),
])
def test_worst_code_takes_largest_magnitude(values, expected):
    assert sar.worst(values) == expected


def test_worst_code_of_nothing():
    with pytest.raises(ModelError, match="no value"):
        sar.worst([np.nan, np.nan])
    with pytest.raises(ModelError, match="no value"):
        sar.worst([])


# SINE TEST

def test_cycle_count_is_prime_and_coherent():
    assert all(sar.CYCLES % divisor for divisor in range(2, int(math.sqrt(sar.CYCLES)) + 1))
    assert math.gcd(sar.CYCLES, sar.SAMPLES) == 1


def test_ideal_quantizer_enob():
    # 6.02 x 10 + 1.76 - 0.5 = 61.46 dB, so ENOB = (61.46 - 1.76) / 6.02 = 9.9169 bits
    result = sar.dynamic(sar.ideal_weights())
    assert result.sndr_db == pytest.approx(61.46, abs=0.06)
    assert result.enob_bits == pytest.approx(9.9169, abs=0.01)


def test_white_noise_enob():
    # signal 483.36^2 / 2 = 116818 LSB^2 against 1/12 + 0.3^2 = 0.17333 LSB^2 gives 58.286 dB,
    # so ENOB = (58.286 - 1.76) / 6.02 = 9.390 bits
    result = sar.dynamic(sar.ideal_weights(), noise_lsb=0.3, seed=1)
    assert AMPLITUDE ** 2 / 2 == pytest.approx(116818, abs=1)
    assert result.enob_bits == pytest.approx(9.390, abs=0.05)


def test_sndr_of_a_pure_tone_and_of_one_spur():
    samples = np.arange(sar.SAMPLES)
    tone = 100 * np.sin(2 * np.pi * sar.CYCLES * samples / sar.SAMPLES)
    spur = 1 * np.sin(2 * np.pi * 3 * sar.CYCLES * samples / sar.SAMPLES)
    assert sar.sndr_db(500 + tone + spur) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("codes, cycles, message", [
    (np.full(4096, 512), sar.CYCLES, "not finite"),
    (np.arange(4095), sar.CYCLES, "an even count"),
    (np.arange(4096), 2048, "outside"),
])
def test_sndr_refuses(codes, cycles, message):
    with pytest.raises(ModelError, match=message):
        sar.sndr_db(codes, cycles)


# NOISE SUM

def test_input_sigma_by_hand():
    # kT at 85 degC = 1.380649e-23 x 358.15 = 4.9448e-21 J, LSB = 1.08 V / 1024 = 1.0547 mV
    # hold: sqrt(kT / 1.2 pF) = 64.19 uV, / 0.93 = 69.02 uV = 0.06545 LSB
    # DAC: sqrt(kT / 10.8 pF) = 21.40 uV, / 0.93 = 23.01 uV = 0.02182 LSB
    # sqrt(0.3^2 + 0.06545^2 + 0.02182^2) = sqrt(0.09 + 0.004283 + 0.000476) = 0.30783 LSB
    sigma = sar.input_sigma_lsb(0.3, 1.2e-12, 10.8e-12, 0.93, 1.08, 85)
    assert sigma == pytest.approx(0.30783, abs=1e-5)
    assert sar.input_sigma_lsb(0, 1.2e-12, 1e-3, 1, 1.08, 85) == pytest.approx(0.06545 * 0.93, abs=1e-5)


@pytest.mark.parametrize("arguments", [
    (0.3, 1e-12, 10.8e-12, 1.0, 1.08, 85),
    (0.3, 1e-12, 10.8e-12, 0.9, 1.08, -273.14),
    (0.0, 1e-12, 10.8e-12, 0.9, 1.08, 85),
])
def test_input_sigma_accepts_edges(arguments):
    assert sar.input_sigma_lsb(*arguments) > 0


@pytest.mark.parametrize("arguments, message", [
    ((-0.01, 1e-12, 10.8e-12, 0.9, 1.08, 85), "comparator noise"),
    ((0.3, 0.0, 10.8e-12, 0.9, 1.08, 85), "hold capacitance"),
    ((0.3, 1e-12, -1e-15, 0.9, 1.08, 85), "DAC capacitance"),
    ((0.3, 1e-12, 10.8e-12, 1.001, 1.08, 85), "attenuation"),
    ((0.3, 1e-12, 10.8e-12, 0.0, 1.08, 85), "attenuation"),
    ((0.3, 1e-12, 10.8e-12, 0.9, 0.0, 85), "VDD"),
    ((0.3, 1e-12, 10.8e-12, 0.9, 1.08, -273.15), "absolute zero"),
    ((0.3, 1e-12, 10.8e-12, math.nan, 1.08, 85), "attenuation"),
])
def test_input_sigma_refuses(arguments, message):
    with pytest.raises(ModelError, match=message):
        sar.input_sigma_lsb(*arguments)


# COMMAND LINE

def run(path, *options):
    command = [sys.executable, "-m", "piers.model.sar", str(path), "--vdd", "1.08", "--temp", "85",
               "--noise-lsb", "0.3", "--hold-f", "1.2e-12", "--dac-f", "10.8e-12", "--attenuation", "0.93",
               "--seed", "1", *options]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_command_line_prints_three_figures():
    done = run(MSB_UNIT_MISSING)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["dnl_lsb", "inl_lsb", "enob_bits"]
    assert all(re.fullmatch(r"\w+ = -?[0-9.e+-]+", line) for line in lines)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["dnl_lsb"] == pytest.approx(1, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.5005, abs=1 / 64)
    assert 9.0 < figures["enob_bits"] < 9.5


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("B9 = 512\nB8 oops\n", ":2: expected"),
])
def test_command_line_fails_on_bad_file(tmp_path, text, message):
    path = tmp_path / "weights.txt"
    if text is not None:
        path.write_text(text)
    done = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr and "weights.txt" in done.stderr


def test_command_line_fails_on_bad_value():
    done = run(IDEAL, "--attenuation", "1.5")
    assert done.returncode != 0
    assert "attenuation 1.5" in done.stderr
