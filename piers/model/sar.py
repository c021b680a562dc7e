import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from piers.primitives.banks import bank_names, unit_counts

BITS = 10
CODES = 2 ** BITS
BANKS = bank_names(BITS)
RAMP_DENSITY = 64  # points a code
SAMPLES = 4096
CYCLES = 67  # prime, so the 4096 samples fall on 4096 different phases
BACKOFF_DB = 0.5
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
WEIGHT_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class ModelError(ValueError):
    """The model cannot give a figure from these inputs."""


class WeightError(ModelError):
    """A weight file that does not give one positive weight to each bank."""


@dataclass(frozen=True)
class Linearity:
    transitions: np.ndarray  # T(1) to T(1023), LSB
    dnl: np.ndarray  # LSB by code, NaN at codes 0 and 1023
    inl: np.ndarray
    dnl_code: int
    dnl_lsb: float
    inl_code: int
    inl_lsb: float


@dataclass(frozen=True)
class Dynamic:
    sndr_db: float
    enob_bits: float


# WEIGHTS

def read_weights(path):
    """Bank weights from lines 'B9 = 0.4495', one for each of B9 to B0 and BT, in any common scale."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeightError(f"{path}: cannot read the weight file ({error})") from error

    weights, first_lines = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        match = WEIGHT_LINE.match(stripped)
        if not match:
            raise WeightError(f"{path}:{number}: expected 'BANK = weight', read {stripped!r}")
        bank, field = match.group(1).upper(), match.group(2)
        if bank not in BANKS:
            raise WeightError(f"{path}:{number}: unknown bank {bank}, the banks are {' '.join(BANKS)}")
        if bank in weights:
            raise WeightError(f"{path}:{number}: {bank} is given again, first in line {first_lines[bank]}")
        try:
            value = float(field)
        except ValueError as error:
            raise WeightError(f"{path}:{number}: weight {field!r} of {bank} is not a number") from error
        if not math.isfinite(value) or value <= 0:
            raise WeightError(f"{path}:{number}: weight of {bank} is {field}, it must be finite and positive")
        weights[bank], first_lines[bank] = value, number

    missing = [bank for bank in BANKS if bank not in weights]
    if missing:
        raise WeightError(f"{path}: no line for {', '.join(missing)}")
    return {bank: weights[bank] for bank in BANKS}


def ideal_weights():
    counts = unit_counts(BITS)
    return {bank: float(counts[bank]) for bank in BANKS}


def steps(weights):
    """Trial steps of B9 to B0 in LSB, each weight over the sum of all weights including BT."""
    if set(weights) != set(BANKS):
        raise ModelError(f"weights are given for {' '.join(sorted(weights))}, the banks are {' '.join(BANKS)}")
    values = np.array([weights[bank] for bank in BANKS], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError("every weight must be finite and positive")
    return CODES * values[:-1] / values.sum()


# CONVERSION

def convert(inputs, weights, offset_lsb=0.0, noise_lsb=0.0, seed=0):
    """Codes of inputs in LSB (0 to 1024 spans 0 to VDD).

    The comparator sees DAC - VIN - offset - noise and clears the trial bit when that is above zero, so a
    positive offset raises the codes as if it were added to VIN. Noise is input-referred, in LSB rms,
    and a fresh sample is drawn for every decision.
    """
    inputs = np.asarray(inputs, dtype=float)
    if not np.all(np.isfinite(inputs)):
        raise ModelError("an input is not finite")
    if not math.isfinite(offset_lsb):
        raise ModelError(f"offset {offset_lsb} LSB is not finite")
    if not (math.isfinite(noise_lsb) and noise_lsb >= 0):
        raise ModelError(f"noise {noise_lsb} LSB rms must be finite and not negative")
    trial_steps = steps(weights)
    generator = np.random.default_rng(seed)
    sensed = inputs + offset_lsb
    dac = np.zeros(inputs.shape)
    codes = np.zeros(inputs.shape, dtype=np.int64)

    for bit, step in zip(range(BITS - 1, -1, -1), trial_steps):
        trial = dac + step
        difference = trial - sensed
        if noise_lsb > 0:
            difference -= generator.normal(0.0, noise_lsb, inputs.shape)
        keep = difference <= 0
        dac = np.where(keep, trial, dac)
        codes |= keep.astype(np.int64) << bit
    return codes


# LINEARITY

def ramp():
    """64 points a code, at the centres of 1/64 LSB slots from 0 to 1024 LSB."""
    return (np.arange(CODES * RAMP_DENSITY) + 0.5) / RAMP_DENSITY


def worst(values):
    """Code with the largest |value|, skipping NaN, and its signed value. A tie goes to the lower code."""
    values = np.asarray(values, dtype=float)
    usable = ~np.isnan(values)
    if values.ndim != 1 or not usable.any():
        raise ModelError("no value to judge")
    code = int(np.argmax(np.where(usable, np.abs(values), -1.0)))
    return code, float(values[code])


def linearity(weights, offset_lsb=0.0, noise_lsb=0.0, seed=0):
    """DNL and INL over codes 1 to 1022 from the code histogram of a ramp, with an endpoint fit.

    The transition T(k) into code k is the number of ramp points below code k over 64. Code k spans
    T(k) to T(k + 1), and the endpoint fit takes the line through T(1) and T(1023), so the fitted LSB is
    (T(1023) - T(1)) / 1022. DNL(k) = (T(k + 1) - T(k)) / LSB - 1 and INL(k) = (T(k) - T(1)) / LSB - (k - 1).
    dnl_lsb and inl_lsb are the largest absolute values over codes 1 to 1022. The widths are resolved
    to 1/64 LSB.
    """
    codes = convert(ramp(), weights, offset_lsb, noise_lsb, seed)
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ModelError(f"the ramp reaches neither code 0 nor code {CODES - 1} on one side (hits {counts[0]} and "
                         f"{counts[-1]}), so an end transition is not found")
    transitions = np.cumsum(counts)[:-1] / RAMP_DENSITY
    lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = np.diff(transitions) / lsb - 1
    inl = np.full(CODES, np.nan)
    inl[1:-1] = (transitions[:-1] - transitions[0]) / lsb - np.arange(CODES - 2)
    dnl_code, dnl_value = worst(dnl)
    inl_code, inl_value = worst(inl)
    return Linearity(transitions, dnl, inl, dnl_code, abs(dnl_value), inl_code, abs(inl_value))


# SINE TEST

def sine():
    """4096 samples of 67 cycles at -0.5 dBFS about mid-scale, in LSB."""
    amplitude = CODES / 2 * 10 ** (-BACKOFF_DB / 20)
    return CODES / 2 + amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)


def sndr_db(codes, cycles=CYCLES):
    """SNDR of a coherent record, rectangular window, signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 4 or codes.size % 2:
        raise ModelError(f"a record of {codes.size} samples, an even count of at least 4 is needed")
    if not 0 < cycles < codes.size // 2:
        raise ModelError(f"{cycles} cycles is outside 1 to {codes.size // 2 - 1}")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    distortion = power[1:].sum() - signal
    if signal <= 0 or distortion <= 0:
        raise ModelError(f"signal power {signal:g} against noise and distortion {distortion:g}, SNDR is not finite")
    return 10 * math.log10(signal / distortion)


def dynamic(weights, offset_lsb=0.0, noise_lsb=0.0, seed=0):
    """SNDR and ENOB = (SNDR - 1.76) / 6.02 of the coherent sine."""
    sndr = sndr_db(convert(sine(), weights, offset_lsb, noise_lsb, seed))
    return Dynamic(sndr, (sndr - 1.76) / 6.02)


# NOISE

def input_sigma_lsb(noise_lsb, hold_f, dac_f, attenuation, vdd, temp_c):
    """Input-referred sigma in LSB: comparator noise and the kT/C of the hold capacitor and the DAC.

    The comparator noise is already input-referred. Each kT/C is divided by the top-plate attenuation
    and by the LSB at vdd, and the three terms are added in power.
    """
    if not (math.isfinite(noise_lsb) and noise_lsb >= 0):
        raise ModelError(f"comparator noise {noise_lsb} LSB must be finite and not negative")
    for name, value in (("hold", hold_f), ("DAC", dac_f)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} capacitance {value} F must be finite and positive")
    if not (math.isfinite(attenuation) and 0 < attenuation <= 1):
        raise ModelError(f"attenuation {attenuation} is outside 0 (excluded) to 1")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ModelError(f"VDD {vdd} V must be finite and positive")
    if not (math.isfinite(temp_c) and temp_c > -ZERO_CELSIUS):
        raise ModelError(f"temperature {temp_c} degC is below absolute zero")
    lsb = vdd / CODES
    thermal = BOLTZMANN * (temp_c + ZERO_CELSIUS)
    power = noise_lsb ** 2 + sum(thermal / capacitance for capacitance in (hold_f, dac_f)) / (attenuation * lsb) ** 2
    return math.sqrt(power)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m piers.model.sar",
                                     description="DNL, INL and ENOB of the SAR from bank weights")
    parser.add_argument("weights", help="weight file, lines 'B9 = 0.4495' for B9 to B0 and BT")
    parser.add_argument("--vdd", type=float, required=True, help="supply and full scale (V)")
    parser.add_argument("--temp", type=float, required=True, help="temperature (degC)")
    parser.add_argument("--noise-lsb", type=float, required=True, help="comparator noise, input-referred (LSB rms)")
    parser.add_argument("--hold-f", type=float, required=True, help="hold capacitor (F)")
    parser.add_argument("--dac-f", type=float, required=True, help="total DAC capacitance (F)")
    parser.add_argument("--attenuation", type=float, required=True, help="top-plate attenuation k")
    parser.add_argument("--offset-lsb", type=float, default=0.0, help="comparator offset, input-referred (LSB)")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    weights = read_weights(arguments.weights)
    sigma = input_sigma_lsb(arguments.noise_lsb, arguments.hold_f, arguments.dac_f, arguments.attenuation,
                            arguments.vdd, arguments.temp)
    static = linearity(weights, arguments.offset_lsb)
    sine_test = dynamic(weights, arguments.offset_lsb, sigma, arguments.seed)
    print(f"dnl_lsb = {static.dnl_lsb:.6g}")
    print(f"inl_lsb = {static.inl_lsb:.6g}")
    print(f"enob_bits = {sine_test.enob_bits:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"sar: {error}", file=sys.stderr)
        sys.exit(1)
