#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py    Figures of the lewstim benches from their data
# ------------------------------------------------------------------------------
"""Figures of the lewstim benches, computed from the tables that the decks write.

Run after a deck as ``python3 benches/measure.py KIND FILE``; prints ``name = value``
lines. Every reader refuses a missing, short or garbled table.
"""

import bisect
import cmath
import math
import os
import re
import sys

FULL_SCALE = 1.008e-3
UNIT = 16e-6
CODES = 64
TRIM_CODES = 32
RESET_TRIM = 16
HALF_CYCLE = 0.5e-6
PHASE_MATCH = 2e-9
SETTLED_SHARE = 0.98


class DataError(Exception):
    pass


# ---------------------------------------------------------------- table reading

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def time_column(table):
    """The time column of a transient, which must be long enough and increasing."""
    times = column(table, "time")
    if len(times) < 10 or any(b <= a for a, b in zip(times, times[1:])):
        raise DataError("time column is short or not increasing")
    return times


def column(table, name, length=None):
    if name not in table:
        raise DataError(f"column {name} is missing")
    values = table[name]
    if length is not None and len(values) != length:
        raise DataError(f"column {name} has {len(values)} rows, not {length}")
    return values


# ---------------------------------------------------------------- static sweeps

def dnl_profile(currents):
    """Endpoint DNL of each step and INL of each code, in LSB."""
    if len(currents) != CODES:
        raise DataError(f"{len(currents)} codes, not {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise DataError("full scale is not above code 0")
    steps = [(currents[k + 1] - currents[k]) / lsb - 1 for k in range(CODES - 1)]
    levels = [(currents[k] - currents[0]) / lsb - k for k in range(CODES)]
    return steps, levels


def dnl(currents):
    """Endpoint DNL and INL in LSB, and the LSB unit against the mean unit, in uA."""
    steps, levels = dnl_profile(currents)
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    return {
        "dnl_lsb": max(abs(step) for step in steps),
        "inl_lsb": max(abs(level) for level in levels),
        "unit_current_ua": UNIT * (currents[1] - currents[0]) / lsb * 1e6,
    }


def trim(currents):
    """Span below and above the reset code, worst step error, untrimmed error."""
    if len(currents) != TRIM_CODES:
        raise DataError(f"{len(currents)} trim codes, not {TRIM_CODES}")
    reset = currents[RESET_TRIM]
    if reset <= 0:
        raise DataError("no current at the reset code")
    steps = [currents[k + 1] - currents[k] for k in range(TRIM_CODES - 1)]
    mean = (currents[-1] - currents[0]) / (TRIM_CODES - 1)
    if mean <= 0:
        raise DataError("trim does not raise the current")
    return {
        "trim_down_pct": (1 - currents[0] / reset) * 100,
        "trim_up_pct": (currents[-1] / reset - 1) * 100,
        "trim_step_error": max(abs(step - mean) for step in steps) / mean,
        "fs_untrimmed_error_pct": (reset / FULL_SCALE - 1) * 100,
    }


def worst(errors):
    """The error of largest magnitude, sign kept."""
    if not errors:
        raise DataError("no values to pick from")
    return max(errors, key=abs)


def spread(values):
    """Mean, sample sigma and the value of largest magnitude."""
    if len(values) < 2:
        raise DataError("fewer than two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "worst": worst(values)}


def compliance(phase_a_low, phase_a_high, phase_b_low, phase_b_high):
    """Change of full-scale current from the low to the high load, worse phase, in %."""
    for value in (phase_a_low, phase_b_low):
        if value <= 0:
            raise DataError("no current into the low load")
    return {"compliance_pct": abs(worst([phase_a_high / phase_a_low - 1, phase_b_high / phase_b_low - 1])) * 100}


def offstate(current_positive, current_negative, cell_volts=0.2, load_ohms=1e3):
    """Discharge current in the off state against a perfect short, worse polarity, in %."""
    ideal = cell_volts / load_ohms
    return {"off_discharge_pct": min(current_positive, current_negative) / ideal * 100}


# ---------------------------------------------------------------- loop gain

def loop_gain(table):
    """Loop gain from Middlebrook's double injection, as (frequency, complex) pairs."""
    frequency = column(table, "frequency")
    names = ("out_re", "out_im", "cg_re", "cg_im", "probe_re", "probe_im")
    out_re, out_im, cg_re, cg_im, probe_re, probe_im = (column(table, name, len(frequency)) for name in names)
    gains = []
    for k, hertz in enumerate(frequency):
        cg = complex(cg_re[k], cg_im[k])
        probe = complex(probe_re[k], probe_im[k])
        if cg == 0 or probe == 0:
            raise DataError(f"no injection response at {hertz:g} Hz")
        by_voltage = -complex(out_re[k], out_im[k]) / cg
        by_current = (1 + probe) / -probe
        gains.append((hertz, (by_voltage * by_current - 1) / (by_voltage + by_current + 2)))
    return gains


def phase_margin(gains):
    """Phase margin in degrees at the first fall of the loop gain through 0 dB."""
    if len(gains) < 2 or any(b[0] <= a[0] for a, b in zip(gains, gains[1:])):
        raise DataError("frequency is short or not increasing")
    phases, previous = [], None
    for _, gain in gains:
        degrees = math.degrees(cmath.phase(gain))
        if previous is not None:
            degrees += 360 * round((previous - degrees) / 360)
        phases.append(degrees)
        previous = degrees
    if abs(phases[0]) > 10:
        raise DataError(f"loop phase at {gains[0][0]:g} Hz is {phases[0]:.1f} deg, not near 0: the feedback sign is wrong")
    for k in range(1, len(gains)):
        low_g, high_g = gains[k - 1][1], gains[k][1]
        if abs(low_g) >= 1 > abs(high_g):
            share = math.log(abs(low_g)) / (math.log(abs(low_g)) - math.log(abs(high_g)))
            return 180 + phases[k - 1] + share * (phases[k] - phases[k - 1])
    raise DataError("the loop gain never falls through 0 dB")


def stability(paths):
    """Phase margin of each probe file, named after it, and the worst of them."""
    figures = {}
    for path in paths:
        case = os.path.basename(path).rsplit(".", 1)[0]
        figures[f"pm_{case}"] = phase_margin(loop_gain(read_table(path)))
    figures["phase_margin_deg"] = min(figures.values())
    return figures


# ---------------------------------------------------------------- start-up transient

def integrate(times, values, start, stop):
    """Trapezoidal integral of a sampled signal between two instants."""
    total = 0.0
    first = max(1, bisect.bisect_right(times, start))
    last = min(len(times), bisect.bisect_left(times, stop) + 1)
    for k in range(first, last):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        slope = (values[k] - values[k - 1]) / span
        at_left = values[k - 1] + slope * (left - times[k - 1])
        at_right = values[k - 1] + slope * (right - times[k - 1])
        total += (at_left + at_right) / 2 * (right - left)
    return total


def value_at(times, values, instant):
    """A sampled signal at one instant, interpolated."""
    if not times[0] <= instant <= times[-1]:
        raise DataError(f"{instant:g} s is outside the table")
    k = next(k for k in range(1, len(times)) if times[k] >= instant)
    share = (instant - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def edges(times, values, threshold, rising=True):
    """Instants where a signal crosses a threshold in one direction, interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - threshold, values[k] - threshold
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def windows(times, high, threshold, shortest=0.0):
    """(start, stop) of every interval where a logic signal is high for at least shortest."""
    starts = edges(times, high, threshold, True)
    stops = edges(times, high, threshold, False)
    if high[0] >= threshold:
        starts = [times[0]] + starts
    # A signal that only touches the threshold gives a stop at its start.
    pairs = []
    for start in starts:
        later = [stop for stop in stops if stop >= start]
        stop = later[0] if later else times[-1]
        if stop - start >= shortest:
            pairs.append((start, stop))
    return pairs


def commands(table, length):
    """The bridge commands p1, p2, n1, n2 at the controller's buffers."""
    return [column(table, "sig_" + name, length) for name in ("p1", "p2", "n1", "n2")]


def phase_windows(times, table, threshold, shortest=HALF_CYCLE):
    """(start, stop) of every phase A and every phase B, from the low-side change to the high-side hand-over."""
    p1, p2, n1, n2 = commands(table, len(times))
    phase_a = [min(high, low) for high, low in zip(p1, n2)]
    phase_b = [min(high, low) for high, low in zip(p2, n1)]

    # Two commands that swap on one clock edge cross above the threshold for a
    # few picoseconds. A phase lasts at least one 1 us cycle (a bench state at
    # least 100 ns), so a window under half of that is such a crossing and is
    # dropped.
    return windows(times, phase_a, threshold, shortest), windows(times, phase_b, threshold, shortest)


def park1_windows(times, table, threshold, shortest=HALF_CYCLE):
    p1, _, n1, _ = commands(table, len(times))
    return windows(times, [min(high, low) for high, low in zip(p1, n1)], threshold, shortest)


def pulse_span(parks, phase_a, phase_b, shortest):
    """From the start of park1 before phase A to the end of park1 after phase B."""
    before = [window for window in parks if window[0] < phase_a[0]]
    after = [window for window in parks if window[0] >= phase_b[1] - shortest]
    if not before or not after:
        raise DataError(f"the pulse from {phase_a[0] * 1e6:.3f} us has no park1 before phase A or after phase B")
    span = (before[-1][0], after[0][1])
    if not span[0] < phase_a[0] < phase_a[1] <= phase_b[0] < phase_b[1] < span[1]:
        raise DataError("phases out of order")
    return span


def first_pulse(times, table, threshold, shortest=HALF_CYCLE):
    """Phase A, phase B and the span from park1 before A to the end of park1 after B, of the first whole pulse."""
    a_windows, b_windows = phase_windows(times, table, threshold, shortest)
    parks = park1_windows(times, table, threshold, shortest)
    if not a_windows:
        raise DataError("no phase A")
    phase_a = a_windows[0]
    later = [window for window in b_windows if window[0] >= phase_a[1]]
    if not later:
        raise DataError("no phase B after the first phase A")
    phase_b = later[0]
    span = pulse_span(parks, phase_a, phase_b, shortest)
    if any(window[0] < span[1] for window in a_windows[1:]):
        raise DataError("a second phase A inside the first pulse")
    return phase_a, phase_b, span


def whole_pulses(times, table, threshold, shortest=HALF_CYCLE):
    """(phase A, phase B, span) of every pulse whose phase A is followed by its phase B.
    A phase A with another phase A before the next phase B was cut, and is left out."""
    a_windows, b_windows = phase_windows(times, table, threshold, shortest)
    parks = park1_windows(times, table, threshold, shortest)
    found = []
    for k, phase_a in enumerate(a_windows):
        later = [window for window in b_windows if window[0] >= phase_a[1]]
        if not later or (k + 1 < len(a_windows) and a_windows[k + 1][0] < later[0][0]):
            continue
        found.append((phase_a, later[0], pulse_span(parks, phase_a, later[0], shortest)))
    return found


def phase_lengths(phase_a, phase_b):
    """Lengths of both phases in ns, which must match within PHASE_MATCH."""
    length_a, length_b = phase_a[1] - phase_a[0], phase_b[1] - phase_b[0]
    if abs(length_a - length_b) > PHASE_MATCH:
        raise DataError(f"phase A lasts {length_a * 1e9:.3f} ns and phase B {length_b * 1e9:.3f} ns, "
                        f"more than {PHASE_MATCH * 1e9:g} ns apart")
    return {"phase_a_ns": length_a * 1e9, "phase_b_ns": length_b * 1e9}


def settled_mean(times, values, window):
    """Mean over a phase without its first fifth (the loop's recovery) and its last twentieth
    (the bridge's delay behind the controller's edge)."""
    start, stop = window
    begin, end = start + 0.2 * (stop - start), stop - 0.05 * (stop - start)
    return integrate(times, values, begin, end) / (end - begin)


def full_scale_errors(times, load, phase_a, phase_b):
    """Settled current of each phase against full scale, in %, phase B's sign turned."""
    currents = (settled_mean(times, load, phase_a), -settled_mean(times, load, phase_b))
    return [(current / FULL_SCALE - 1) * 100 for current in currents]


def startup(table, vddd):
    """Figures of one start-up run: calibration, pulse, charge and idle current."""
    threshold = vddd / 2
    times = time_column(table)
    load = column(table, "iload")
    clock = column(table, "sig_clk")
    reset = column(table, "sig_rst_n")
    done = column(table, "sig_cal_done")
    busy = column(table, "sig_busy")
    supply = column(table, "isupply")

    releases = edges(times, reset, threshold, True)
    finished = edges(times, done, threshold, True)
    if not releases or not finished or finished[0] <= releases[0]:
        raise DataError("calibration never finished after reset release")
    rising = edges(times, clock, threshold, True)
    cycles = sum(1 for edge in rising if releases[0] < edge <= finished[0])

    a_windows, b_windows = phase_windows(times, table, threshold)
    busy_windows = windows(times, busy, threshold, HALF_CYCLE)
    if len(a_windows) != 1 or len(b_windows) != 1 or len(busy_windows) != 1:
        raise DataError(f"expected one pulse, found {len(a_windows)} A, {len(b_windows)} B and {len(busy_windows)} busy windows")
    phase_a, phase_b, (pulse_start, pulse_stop) = a_windows[0], b_windows[0], busy_windows[0]
    if not pulse_start < phase_a[0] < phase_a[1] <= phase_b[0] < phase_b[1] < pulse_stop:
        raise DataError("phases out of order")
    lengths = phase_lengths(phase_a, phase_b)
    errors = full_scale_errors(times, load, phase_a, phase_b)

    running, peak = 0.0, 0.0
    for k in range(1, len(times)):
        if times[k] > pulse_start:
            break
        running += (load[k] + load[k - 1]) / 2 * (times[k] - times[k - 1])
        peak = max(peak, abs(running))

    idle_from = pulse_stop + 0.5 * (times[-1] - pulse_stop)
    if times[-1] - idle_from < 1e-6:
        raise DataError("less than 1 us of idle after the pulse")
    return {
        "cal_cycles": cycles,
        "fs_error_pct": worst(errors),
        "fs_error_a_pct": errors[0],
        "fs_error_b_pct": errors[1],
        "net_charge_pc": abs(integrate(times, load, pulse_start, pulse_stop)) * 1e12,
        **lengths,
        "powerup_charge_pc": peak * 1e12,
        "idle_current_ua": integrate(times, supply, idle_from, times[-1]) / (times[-1] - idle_from) * 1e6,
    }


# ---------------------------------------------------------------- high-compliance mode

LOAD_BAND = 0.05
SHORTEST_STATE = 50e-9
UNLOADED_WINDOW = 100e-9


def level_over(times, values, window):
    """Lowest and highest sample of a signal inside a window."""
    first, last = bisect.bisect_left(times, window[0]), bisect.bisect_right(times, window[1])
    inside = values[first:last]
    if not inside:
        raise DataError(f"no sample between {window[0] * 1e6:.3f} and {window[1] * 1e6:.3f} us")
    return min(inside), max(inside)


def hv_stress(table, vddd):
    """Net charge and phase lengths of the HV pulse and of the normal pulse right after it,
    both before the reset that cuts the last HV pulse."""
    threshold = vddd / 2
    times = time_column(table)
    load = column(table, "iload", len(times))
    reset = column(table, "sig_rst_n", len(times))
    boosted = column(table, "sig_hv_en", len(times))

    cuts = edges(times, reset, threshold, False)
    if reset[0] < threshold or not cuts:
        raise DataError("reset is asserted from the start or never")
    cut = cuts[0]
    pulses = [pulse for pulse in whole_pulses(times, table, threshold, SHORTEST_STATE) if pulse[2][1] < cut]
    if len(pulses) != 2:
        raise DataError(f"{len(pulses)} whole pulses before the reset, not an HV pulse and a normal one")
    (hv_a, hv_b, hv_span), (normal_a, normal_b, normal_span) = pulses
    if level_over(times, boosted, hv_span)[0] < threshold:
        raise DataError("hv_en is not high through the first pulse")
    if level_over(times, boosted, normal_span)[1] >= threshold:
        raise DataError("hv_en is high in the second pulse")

    # The reset must cut an HV pulse after its phase A has begun.
    a_windows, _ = phase_windows(times, table, threshold, SHORTEST_STATE)
    if not any(normal_span[1] < window[0] < cut for window in a_windows):
        raise DataError("the reset cuts no phase A")
    if value_at(times, boosted, cut) < threshold:
        raise DataError("hv_en is low when the reset is asserted")

    charges = [abs(integrate(times, load, *span)) * 1e12 for span in (hv_span, normal_span)]
    normal_lengths = phase_lengths(normal_a, normal_b)
    return {
        "hv_net_charge_pc": max(charges),
        "hv_net_charge_hv_pc": charges[0],
        "hv_net_charge_normal_pc": charges[1],
        **phase_lengths(hv_a, hv_b),
        "normal_phase_a_ns": normal_lengths["phase_a_ns"],
        "normal_phase_b_ns": normal_lengths["phase_b_ns"],
    }


def hv_pulse(table, vddd):
    """Full-scale error, net charge and phase lengths of the one HV pulse of a whole-channel run."""
    threshold = vddd / 2
    times = time_column(table)
    load = column(table, "iload", len(times))
    boosted = column(table, "vhv", len(times))
    a_windows, b_windows = phase_windows(times, table, threshold)
    if len(a_windows) != 1 or len(b_windows) != 1:
        raise DataError(f"expected one pulse, found {len(a_windows)} A and {len(b_windows)} B windows")
    phase_a, phase_b, span = first_pulse(times, table, threshold)
    errors = full_scale_errors(times, load, phase_a, phase_b)
    return {
        "hv_fs_error_pct": worst(errors),
        "hv_fs_error_a_pct": errors[0],
        "hv_fs_error_b_pct": errors[1],
        "hv_net_charge_pc": abs(integrate(times, load, *span)) * 1e12,
        **phase_lengths(phase_a, phase_b),
        "vhv_loaded_v": settled_mean(times, boosted, phase_a),
    }


def pump_periods(times, phase, window):
    """Rising edges of the pump's phase output inside a load segment after its first fifth."""
    high, low = max(phase), min(phase)
    if high - low <= 0:
        raise DataError("the pump's phase output never switches")
    start, stop = window
    found = [edge for edge in edges(times, phase, (high + low) / 2, True) if start + 0.2 * (stop - start) <= edge <= stop]
    if len(found) < 2:
        raise DataError(f"no whole pump period in the load segment from {start * 1e6:.3f} us")
    return found


def period_means(times, values, periods):
    """Mean of a signal over each pump period."""
    return [integrate(times, values, left, right) / (right - left) for left, right in zip(periods, periods[1:])]


def whole_period_mean(times, values, periods):
    return integrate(times, values, periods[0], periods[-1]) / (periods[-1] - periods[0])


def period_swings(times, values, periods):
    """Peak-to-peak of a signal within each pump period, its ends interpolated."""
    swings = []
    for left, right in zip(periods, periods[1:]):
        first, last = bisect.bisect_right(times, left), bisect.bisect_left(times, right)
        inside = values[first:last] + [value_at(times, values, left), value_at(times, values, right)]
        swings.append(max(inside) - min(inside))
    return swings


def points_per_us(times, start, stop):
    """Accepted time points a microsecond between two instants."""
    if stop <= start:
        raise DataError("the window for the time points is empty")
    return (bisect.bisect_right(times, stop) - bisect.bisect_left(times, start)) / ((stop - start) * 1e6)


def load_segments(times, resistance, window):
    """(start, stop) of the low and the high load inside one phase, from the bench's load resistance."""
    start, stop = window
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    span, values = times[first:last], resistance[first:last]
    if len(span) < 2:
        raise DataError(f"the phase from {start * 1e6:.3f} us holds fewer than two samples")
    lowest, highest = min(values), max(values)
    if lowest <= 0:
        raise DataError(f"load resistance {lowest:g} Ohm in the phase from {start * 1e6:.3f} us")
    if (1 - LOAD_BAND) * highest <= (1 + LOAD_BAND) * lowest:
        raise DataError(f"the load does not change in the phase from {start * 1e6:.3f} us")

    low = windows(span, [-value for value in values], -(1 + LOAD_BAND) * lowest)
    high = windows(span, values, (1 - LOAD_BAND) * highest)
    if len(low) != 1 or len(high) != 1:
        raise DataError(f"the phase from {start * 1e6:.3f} us has {len(low)} low and {len(high)} high load segments, not one each")
    if low[0][1] > high[0][0]:
        raise DataError(f"the high load comes before the low load in the phase from {start * 1e6:.3f} us")
    return low[0], high[0]


def high_compliance(table, vddd):
    """Compliance of HV mode from 100 Ohm to 3.5 kOhm, pump start-up and loaded rails, from one run
    that steps the load inside each phase."""
    threshold = vddd / 2
    times = time_column(table)
    load = column(table, "iload", len(times))
    boosted = column(table, "vhv", len(times))
    switched = column(table, "vsw", len(times))
    phase = column(table, "ph1", len(times))
    resistance = column(table, "rload", len(times))
    pump = column(table, "sig_pump_en", len(times))
    released = column(table, "sig_hv_en", len(times))
    supply = column(table, "isupply", len(times))
    a_windows, b_windows = phase_windows(times, table, threshold, SHORTEST_STATE)
    if len(a_windows) != 1 or len(b_windows) != 1:
        raise DataError(f"expected one pulse, found {len(a_windows)} A and {len(b_windows)} B windows")
    phase_a = a_windows[0]

    # pump periods of each load, phase by phase
    periods = [[pump_periods(times, phase, segment) for segment in load_segments(times, resistance, window)]
               for window in (phase_a, b_windows[0])]
    (low_a, high_a), (low_b, high_b) = ([whole_period_mean(times, load, found) for found in pair] for pair in periods)
    figures = {"hv_compliance_pct": compliance(low_a, high_a, -low_b, -high_b)["compliance_pct"]}

    # pump start-up
    heavy = [high for _, high in periods]
    starts = edges(times, pump, threshold, True)
    if not starts or starts[0] >= phase_a[0]:
        raise DataError("pump_en does not rise before phase A")
    stops = [edge for edge in edges(times, pump, threshold, False) if edge > b_windows[0][1]]
    if not stops:
        raise DataError("pump_en does not fall after phase B")
    loaded = [whole_period_mean(times, boosted, found) for found in heavy]
    target = SETTLED_SHARE * loaded[0]
    if value_at(times, boosted, starts[0]) >= target:
        raise DataError("vhv is already within 2 % of its loaded value when the pump starts")
    reached = [edge for edge in edges(times, boosted, target, True) if edge > starts[0]]
    if not reached:
        raise DataError(f"vhv never reaches {target:.3f} V after the pump starts")

    figures["pump_settle_us"] = (reached[0] - starts[0]) * 1e6
    figures["vsw_loaded_v"] = min(min(period_means(times, switched, found)) for found in heavy)
    figures["vhv_loaded_a_v"], figures["vhv_loaded_b_v"] = loaded

    # vsw unloaded at the end of the drain, where the pump is off and the
    # follower still on
    releases = [edge for edge in edges(times, released, threshold, False) if edge > stops[0]]
    if not releases:
        raise DataError("hv_en does not fall after the pump stops")
    if releases[0] - UNLOADED_WINDOW < stops[0]:
        raise DataError(f"the drain lasts less than {UNLOADED_WINDOW * 1e9:g} ns")
    unloaded = integrate(times, switched, releases[0] - UNLOADED_WINDOW, releases[0]) / UNLOADED_WINDOW
    figures["vsw_unloaded_v"] = unloaded
    figures["vsw_drop_v"] = unloaded - figures["vsw_loaded_v"]

    # cost and ripple
    figures["points_per_us"] = points_per_us(times, starts[0], stops[0])
    figures["iload_ripple_pp_ua"] = max(max(period_swings(times, load, found)) for pair in periods for found in pair) * 1e6
    figures["supply_peak_ma"] = max(supply) * 1e3
    return figures


def log_text(path):
    """The whole text of a run's log."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from None


def log_value(path, label):
    """Last number that ngspice printed as 'label = value' in a log."""
    text = log_text(path)
    found = re.findall(rf"^{re.escape(label)} = (\S+)", text, re.M)
    if not found:
        raise DataError(f"{path}: no line '{label}'")
    try:
        return float(found[-1])
    except ValueError:
        raise DataError(f"{path}: {label} {found[-1]} is not a number") from None


def analysis_seconds(path):
    """CPU time of the analyses, from the line that ngspice's 'rusage' prints."""
    return log_value(path, "Total analysis time (seconds)")


def newton_iterations(path):
    """Newton iterations of a whole run, as 'rusage' last printed them. ngspice's
    'Total iterations' counts the operating points, sweeps and transients together,
    so it stands for the run, and a log with only 'Transient iterations' gives those."""
    text = log_text(path)
    counts = []
    for label in ("Total iterations", "Transient iterations"):
        found = re.findall(rf"^{label} = (\S+)$", text, re.M)
        if found:
            try:
                counts.append(int(found[-1]))
            except ValueError:
                raise DataError(f"{path}: {label} {found[-1]} is not a whole number") from None
    if not counts:
        raise DataError(f"{path}: rusage printed no iteration count")
    return {"newton_iterations": max(counts)}


def run_figures(path):
    """CPU time, accepted time points and Newton iterations of a transient, from its log."""
    return {
        "cpu_s": analysis_seconds(path),
        "timepoints": log_value(path, "Accepted timepoints"),
        "traniter": log_value(path, "Transient iterations"),
    }


# ---------------------------------------------------------------- bridge hand-over

BRIDGE_N_ON_UA = 10.0
BRIDGE_P_ON_UA = 1.0
HANDOVER_WINDOW = 50e-9


def handovers(times, rising, falling, threshold, window=HANDOVER_WINDOW):
    """Crossings of each hand-over, as (turn-on instants, turn-off instants).

    A switch that rings near the threshold crosses it more than once, so the
    turn-offs of one signal within window of each other form one group, and
    the turn-ons of the other within window of that group belong to it.
    """
    ons = edges(times, rising, threshold, True)
    offs = edges(times, falling, threshold, False)
    groups = []
    for off in offs:
        if groups and off - groups[-1][-1] <= window:
            groups[-1].append(off)
        else:
            groups.append([off])
    pairs = []
    for group in groups:
        near = [on for on in ons if group[0] - window <= on <= group[-1] + window]
        if near:
            pairs.append((near, group))
    return pairs


def hbridge_timing(table):
    """Low-side make-before-break, high-side overlap and D/P common conduction of the bridge."""
    times = time_column(table)
    p1, p2, n1, n2, d = (column(table, "cond_" + name, len(times)) for name in ("p1", "p2", "n1", "n2", "d"))

    # Each change of the low side must bring the new switch to 500 Ohm before
    # the old one rises above 500 Ohm, in both directions. The last turn-on
    # and the first turn-off of a group count.
    makes = []
    for new, old, label in ((n2, n1, "N1 to N2"), (n1, n2, "N2 to N1")):
        pairs = handovers(times, new, old, BRIDGE_N_ON_UA)
        if not pairs:
            raise DataError(f"no low-side hand-over {label}")
        makes += [min(offs) - max(ons) for ons, offs in pairs]

    # The high side overlaps from the first conduction of the new switch to
    # the last of the old one.
    overlaps = []
    for new, old, label in ((p2, p1, "P1 to P2"), (p1, p2, "P2 to P1")):
        pairs = handovers(times, new, old, BRIDGE_P_ON_UA)
        if not pairs:
            raise DataError(f"no high-side hand-over {label}")
        overlaps += [max(offs) - min(ons) for ons, offs in pairs]

    common = max(max(min(p, q) for p, q in zip(side, d)) for side in (p1, p2))
    return {
        "lowside_mbb_ns": min(makes) * 1e9,
        "highside_overlap_ns": max(overlaps) * 1e9,
        "interlock_common_ua": common,
    }


# ---------------------------------------------------------------- level shifter power-up

LEVELUP_CASES = 4
LEVELUP_LOADS = ("h", "l")


def levelup_power(table, cases=LEVELUP_CASES):
    """Highest level shifter output before the input first rises, with the supplies ramping."""
    times = time_column(table)
    drive = column(table, "a", len(times))
    rises = edges(times, drive, max(drive) / 2, True)
    falls = edges(times, drive, max(drive) / 2, False)
    if max(drive) <= 0 or not rises or not falls or falls[0] <= rises[0]:
        raise DataError("the input never pulses")
    start, stop = rises[0], falls[0]

    figures, absent = {}, False
    for case in range(1, cases + 1):
        vdd = column(table, f"vdd{case}", len(times))
        vddd = column(table, f"vddd{case}", len(times))
        if vdd[-1] <= 0 or vddd[-1] <= 0:
            raise DataError(f"case {case}: a supply never comes up")
        if any(v > 0.9 * vdd[-1] and w < 0.1 * vddd[-1] for t, v, w in zip(times, vdd, vddd) if t < start):
            absent = True
        if any(v < 0.9 * vdd[-1] or w < 0.9 * vddd[-1] for t, v, w in zip(times, vdd, vddd) if t >= start):
            raise DataError(f"case {case}: the supplies are not up when the input rises")
        highest = 0.0
        for load in LEVELUP_LOADS:
            output = column(table, f"y{load}{case}", len(times))
            highest = max([highest] + [y for t, y in zip(times, output) if t < start])
            # A shifter stuck low would pass the power-up check, so it must
            # also follow the input once both supplies are up.
            if max(y for t, y in zip(times, output) if start <= t < stop) < 0.9 * vdd[-1]:
                raise DataError(f"case {case}, load {load}: output does not rise with the input")
            if output[-1] > 0.1 * vdd[-1]:
                raise DataError(f"case {case}, load {load}: output does not fall with the input")
        figures[f"y_off_case{case}_v"] = highest
    if not absent:
        raise DataError("no case has vdd up while vddd is absent")
    figures["y_off_max_v"] = max(figures.values())
    return figures


# ---------------------------------------------------------------- comparator offset

LARGE_EXCESS_NA = 1000.0
OFFSET_RESOLUTION_NA = 5.0


def comparator_offset(prior, excess, decision):
    """Replica current over the reference, in nA, at which the decision flips.

    A high decision means that the replica current is below the reference
    plus this offset. Each row is one decision with the decision before it
    (1 high, -1 low, 0 none). The offset is found after a high and after a
    low decision, and the larger in magnitude is the figure, sign kept.
    """
    if not prior or not len(prior) == len(excess) == len(decision):
        raise DataError("decision columns are empty or of unequal length")
    if any(value not in (-1, 0, 1) for value in prior) or any(value not in (0, 1) for value in decision):
        raise DataError("prior or decision is not a logic value")
    for amount, high in zip(excess, decision):
        if abs(amount) >= LARGE_EXCESS_NA and bool(high) != (amount < 0):
            raise DataError(f"wrong decision at {amount:g} nA")

    figures = {}
    for sign, name in ((1, "after_high"), (-1, "after_low")):
        rows = [(amount, high) for before, amount, high in zip(prior, excess, decision) if before == sign]
        highs = [amount for amount, high in rows if high]
        lows = [amount for amount, high in rows if not high]
        if not highs or not lows:
            raise DataError(f"no flip of the decision {name}")
        if max(highs) >= min(lows):
            raise DataError(f"decisions {name} do not follow the current")
        if min(lows) - max(highs) > OFFSET_RESOLUTION_NA:
            raise DataError(f"flip point {name} bracketed to {min(lows) - max(highs):g} nA only")
        figures[f"offset_{name}_na"] = (max(highs) + min(lows)) / 2
    figures["decision_offset_na"] = worst(list(figures.values()))
    return figures


# ---------------------------------------------------------------- command line

TABLE_KINDS = ("dnl", "trim", "compliance", "offstate", "hbridge_timing", "levelup_power", "comparator")
TRANSIENT_KINDS = ("startup", "hv", "hvstress", "hvpulse")


def logic_supply(arguments, index, kind):
    """vddd in volts from the command line, for the logic thresholds."""
    if len(arguments) <= index:
        raise DataError(f"{kind} needs vddd in volts")
    vddd = float(arguments[index])
    if not vddd > 0:
        raise DataError(f"vddd {arguments[index]} is not a positive voltage")
    return vddd


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in TABLE_KINDS + TRANSIENT_KINDS + ("stability", "iterations"):
        print("usage: measure.py dnl|trim|compliance|offstate|hbridge_timing|levelup_power|comparator FILE", file=sys.stderr)
        print("       measure.py iterations LOG", file=sys.stderr)
        print("       measure.py startup|hv|hvstress|hvpulse FILE VDDD [LOG]", file=sys.stderr)
        print("       measure.py stability FILE...", file=sys.stderr)
        return 2
    kind, path = arguments[0], arguments[1]
    try:
        table = {} if kind in ("stability", "iterations") else read_table(path)
        if kind == "iterations":
            figures = newton_iterations(path)
        elif kind == "stability":
            figures = stability(arguments[1:])
        elif kind == "dnl":
            figures = dnl(column(table, "iout", CODES))
        elif kind == "trim":
            figures = trim(column(table, "iout", TRIM_CODES))
        elif kind == "compliance":
            values = [column(table, name, 1)[0] for name in ("ia_low", "ia_high", "ib_low", "ib_high")]
            figures = compliance(*values)
        elif kind == "offstate":
            figures = offstate(*(column(table, name, 1)[0] for name in ("ipos", "ineg")))
        elif kind == "hbridge_timing":
            figures = hbridge_timing(table)
        elif kind == "levelup_power":
            figures = levelup_power(table)
        elif kind == "comparator":
            figures = comparator_offset(*(column(table, name) for name in ("prior_decision", "excess_na", "decided_high")))
        else:
            vddd = logic_supply(arguments, 2, kind)
            measures = {"hv": high_compliance, "hvstress": hv_stress, "startup": startup, "hvpulse": hv_pulse}
            figures = measures[kind](table, vddd)
            if len(arguments) > 3:
                figures.update(run_figures(arguments[3]))
    except (DataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
