#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_figures.py    Datasheet figures of the plot-only benches
# ------------------------------------------------------------------------------

import csv
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from measure import DataError  # noqa: E402

# The comparison node integrates for one 1 us clock cycle, whose noise
# bandwidth is 1/(2 x 1 us). Noise below 1 kHz is slower than a whole
# calibration by far and is left out.
LOAD_DROP     = 0.01
NOISE_LOW_HZ  = 1e3
NOISE_HIGH_HZ = 500e3
WINDOW        = 1e-6
GAIN_HZ       = 100e3
NOISY_DEVICES = ("x1.xmpa", "x1.xmpb", "x1.xmla", "x1.xmlb", "x1.xmpt", "x1.xrt", "x1.xrb")
CAL_HEADER = ["draw", "trim", "half", "cal_error_pct"]


# ---------------------------------------------------------------- start-up trim code

def trim_codes(bits, threshold):
    """Trim code at each time point from the five bit traces, most significant first."""
    if len(bits) != 5:
        raise DataError(f"{len(bits)} trim bits, not 5")
    length = len(bits[0])
    if length == 0 or any(len(trace) != length for trace in bits):
        raise DataError("trim bit traces are empty or of unequal length")
    return [sum(16 >> index for index, trace in enumerate(bits) if trace[k] >= threshold) for k in range(length)]


# ---------------------------------------------------------------- load sweep

def drop_point(loads, currents, drop=LOAD_DROP):
    """Load at which the current first falls by drop below its value at the lightest load."""
    if len(loads) < 2 or len(loads) != len(currents):
        raise DataError("load sweep is short or its columns differ in length")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise DataError("load column is not increasing")
    if currents[0] <= 0:
        raise DataError("no current into the lightest load")
    floor = currents[0] * (1 - drop)
    for k in range(1, len(loads)):
        if currents[k] < floor:
            share = (currents[k - 1] - floor) / (currents[k - 1] - currents[k])
            return loads[k - 1] + share * (loads[k] - loads[k - 1])
    raise DataError(f"the current never falls {drop * 100:g} % within {loads[-1]:g} Ohm")


def load_sweep(table):
    """Load at the 1 % drop in each phase and the lower of the two, in Ohm."""
    loads = measure.column(table, "res-sweep")
    phase_a = measure.column(table, "ia", len(loads))
    phase_b = measure.column(table, "ib", len(loads))
    figures = {"load_1pct_a_ohm": drop_point(loads, phase_a), "load_1pct_b_ohm": drop_point(loads, phase_b)}
    figures["load_1pct_ohm"] = min(figures.values())
    figures["fs_100ohm_a_ma"] = phase_a[0] * 1e3
    figures["fs_100ohm_b_ma"] = phase_b[0] * 1e3
    return figures


# ---------------------------------------------------------------- noise

def check_spectrum(frequencies, density):
    if len(frequencies) < 2 or len(frequencies) != len(density):
        raise DataError("noise spectrum is short or its columns differ in length")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise DataError("frequency column is not positive and increasing")
    if any(not value > 0 for value in density):
        raise DataError("noise density is zero, negative or not a number")


def density_at(frequencies, density, frequency):
    """Noise density at one frequency, on the power law between the points around it."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise DataError(f"{frequency:g} Hz lies outside the spectrum")
    k = 0
    while k < len(frequencies) - 2 and frequencies[k + 1] <= frequency:
        k += 1
    slope = math.log(density[k + 1] / density[k]) / math.log(frequencies[k + 1] / frequencies[k])
    return density[k] * (frequency / frequencies[k]) ** slope


def band_power(frequencies, density, low, high):
    """Integral of a noise density squared between two frequencies.

    Between points the density is taken as a power law, which is exact for
    the straight lines of a log-log spectrum.
    """
    check_spectrum(frequencies, density)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise DataError(f"band {low:g} to {high:g} Hz lies outside the spectrum")

    points = [low] + [f for f in frequencies if low < f < high] + [high]
    total = 0.0
    for f1, f2 in zip(points, points[1:]):
        p1, p2 = density_at(frequencies, density, f1) ** 2, density_at(frequencies, density, f2) ** 2
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def rms_in_band(table, column="inoise_spectrum", low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ):
    """Root of the noise power between low and high."""
    frequencies = measure.column(table, "frequency")
    return math.sqrt(band_power(frequencies, measure.column(table, column, len(frequencies)), low, high))


def device_noise(path, devices=NOISY_DEVICES):
    """Largest output noise total that ngspice printed for each device, which must be above zero."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from None
    totals = {}
    for device in devices:
        values = []
        for line in lines:
            name, _, value = line.partition(" = ")
            if name.startswith("onoise_total_") and f".{device}." in name:
                try:
                    values.append(float(value))
                except ValueError:
                    raise DataError(f"{path}: {name} is {value!r}") from None
        if not values or not max(values) > 0:
            raise DataError(f"{path}: device {device} makes no noise")
        totals[device] = max(values)
    return totals


def sampled_noise(table, window=WINDOW, at=GAIN_HZ, low=NOISE_LOW_HZ):
    """Output noise over the whole spectrum above low, referred to a current held for one window.

    A current held for the window moves the output by A window / C, which is
    the transimpedance onoise/inoise times 2 pi f window at a frequency where
    the comparison node acts as a pure integrator.
    """
    frequencies = measure.column(table, "frequency")
    output = measure.column(table, "onoise_spectrum", len(frequencies))
    density = measure.column(table, "inoise_spectrum", len(frequencies))
    check_spectrum(frequencies, output)
    check_spectrum(frequencies, density)
    per_amp = density_at(frequencies, output, at) / density_at(frequencies, density, at) * 2 * math.pi * at * window
    return math.sqrt(band_power(frequencies, output, low, frequencies[-1])) / per_amp


def comparator_noise(table, devices_path):
    """Input current noise in the integration band and sampled over the whole spectrum, in nA."""
    device_noise(devices_path)
    frequencies = measure.column(table, "frequency")
    density = measure.column(table, "inoise_spectrum", len(frequencies))
    check_spectrum(frequencies, density)
    return {
        "input_noise_na": rms_in_band(table) * 1e9,
        "input_density_500k_fa": density_at(frequencies, density, NOISE_HIGH_HZ) * 1e15,
        "sampled_noise_na": sampled_noise(table) * 1e9,
    }


# ---------------------------------------------------------------- calibration Monte Carlo

def read_cal_errors(path):
    """Calibrated errors in % from the model's Monte Carlo table."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}; run make model-mc first") from None
    if not rows or [word.strip() for word in rows[0]] != CAL_HEADER:
        raise DataError(f"{path}: header is not {','.join(CAL_HEADER)}")
    errors = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(CAL_HEADER):
            raise DataError(f"{path}:{number}: {len(row)} fields, not {len(CAL_HEADER)}")
        try:
            value = float(row[3])
        except ValueError:
            raise DataError(f"{path}:{number}: {row[3]!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: error is not finite")
        errors.append(value)
    if len(errors) < 2:
        raise DataError(f"{path}: fewer than two draws")
    return errors


# ---------------------------------------------------------------- command line

def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("load_sweep", "comparator_noise", "cal_errors"):
        print("usage: datasheet_figures.py load_sweep FILE", file=sys.stderr)
        print("       datasheet_figures.py comparator_noise FILE DEVICES", file=sys.stderr)
        print("       datasheet_figures.py cal_errors FILE", file=sys.stderr)
        return 2
    kind, path = arguments[0], arguments[1]
    try:
        if kind == "load_sweep":
            figures = load_sweep(measure.read_table(path))
        elif kind == "comparator_noise":
            if len(arguments) < 3:
                raise DataError("comparator_noise needs the device totals file")
            figures = comparator_noise(measure.read_table(path), arguments[2])
        else:
            stats = measure.spread(read_cal_errors(path))
            figures = {f"cal_error_{name}_pct": value for name, value in stats.items()}
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
