#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_mc.py    Calibrated error of the model over mismatch draws
# ------------------------------------------------------------------------------
"""Draw the channel model's mismatch from the 30-sample transistor rows and
calibrate each draw with the controller in Icarus.

    model_mc.py --params model/lewstim_tt.params --rows ROWS --out OUT [--draws N] [--seed S]

ROWS holds the signoff sim folders trim, dnl and calsearch, each run at tt
with 30 samples. OUT receives cal_error.csv (draw,trim,half,cal_error_pct) and
summary.txt.
"""

import argparse
import csv
import glob
import math
import os
import random
import re
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import model_bench  # noqa: E402
from measure import DataError, FULL_SCALE, spread, trim  # noqa: E402

SAMPLES = 30
FIT_DRAWS = 400

# Comparator offset: no transistor row draws it. The preamplifier pair
# (1.6 mV) and the latch pair referred to it (1.2 mV) give 2.0 mV at the
# integrating node, which is 4 nA over 2 pF and 1 us.
CMP_SIGMA = 2.0e-3 * 2e-12 / 1e-6
CMP_SOURCE = "hand estimate from the kit's mismatch coefficients: 2.0 mV over 2 pF and 1 us, not simulated"


# ---------------------------------------------------------------- reading

def read_parameters(path):
    """The model's parameter file as {name: value}; every parameter must be there once."""
    found = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2 or words[0] in found:
                raise ValueError
            value = float(words[1])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise DataError(f"{path}:{number}: not 'name value', or given twice") from None
        found[words[0]] = value
    missing = [name for name in model_bench.PARAMETERS if name not in found]
    if missing or len(found) != len(model_bench.PARAMETERS):
        raise DataError(f"{path}: parameters missing or unknown: {', '.join(missing) or 'unknown names'}")
    return found


def sample_values(values_csv, row):
    """The per-sample values of one row in a signoff values.csv, in sample order."""
    try:
        with open(values_csv, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise DataError(f"cannot read {values_csv}: {error}") from None
    found = {}
    for entry in entries:
        match = re.fullmatch(r"\S+ sample (\d+)", entry.get("where") or "")
        if entry.get("row") == row and match:
            try:
                found[int(match[1])] = float(entry["value"])
                if not math.isfinite(found[int(match[1])]):
                    raise ValueError
            except (TypeError, ValueError):
                raise DataError(f"{values_csv}: {row}: value {entry.get('value')!r} is not a number") from None
    if len(found) != SAMPLES:
        raise DataError(f"{values_csv}: {len(found)} samples of {row}, not {SAMPLES}")
    return [found[key] for key in sorted(found)]


def replica_ratio(log_text, parameters):
    """Replica over full scale in one calsearch sample's log.

    The final trim code was always tried and kept on the way, so its replica
    current is in the log; the printed full scale has the half unit on, which
    the nominal weights take out.
    """
    final = re.findall(r"^cal_trim = (\d+)\s*$", log_text, re.M)
    full_scale = re.findall(r"^cal_full_scale_ma = (\S+)\s*$", log_text, re.M)
    tried = {int(code): float(current) for code, current, kept in
             re.findall(r"^search step \d+: trim (\d+), replica (\S+) uA, kept (\d)", log_text, re.M) if kept == "1"}
    if len(final) != 1 or len(full_scale) != 1:
        raise DataError("calsearch log has no single final trim and full scale")
    code = int(final[0])
    if code not in tried:
        raise DataError(f"calsearch log never kept trim {code}")
    leg = parameters["trim_base"] + sum(parameters[f"trim_weight_{k}"] for k in range(5) if code >> k & 1)
    return tried[code] * 1e-6 / (float(full_scale[0]) * 1e-3 * leg / (leg + parameters["half_weight"]))


def post_values(folder, name):
    """One figure from each sample's post.log under a signoff sim bench folder, in sample order."""
    found = {}
    for path in glob.glob(os.path.join(folder, "*_sample_*", "post.log")):
        number = int(re.search(r"_sample_(\d+)", path)[1])
        with open(path) as handle:
            values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", handle.read(), re.M)
        try:
            found[number] = float(values[-1])
            if not math.isfinite(found[number]):
                raise ValueError
        except (IndexError, ValueError):
            raise DataError(f"{path}: no number for {name}") from None
    if len(found) != SAMPLES:
        raise DataError(f"{folder}: {len(found)} samples of {name}, not {SAMPLES}")
    return [found[key] for key in sorted(found)]


def relative_sigma(values):
    if len(values) < 2 or statistics.fmean(values) == 0:
        raise DataError("too few values for a sigma")
    return statistics.stdev(values) / abs(statistics.fmean(values))


# ---------------------------------------------------------------- drawing

def draw_parameters(nominal, sigmas, rng):
    """One mismatch draw: every trim, DAC and replica unit on its own."""
    drawn = dict(nominal)
    trim_sigma, dac_sigma = sigmas["trim_unit"], sigmas["dac_unit"]
    drawn["trim_base"] = nominal["trim_base"] * (1 + trim_sigma / math.sqrt(nominal["trim_base"]) * rng.gauss(0, 1))
    for k in range(5):
        unit = nominal[f"trim_weight_{k}"] / 2 ** k
        drawn[f"trim_weight_{k}"] = sum(unit * (1 + trim_sigma * rng.gauss(0, 1)) for _ in range(2 ** k))
    drawn["half_weight"] = nominal["half_weight"] * (1 + trim_sigma / math.sqrt(2) * rng.gauss(0, 1))
    dac = [sum(nominal[f"dac_weight_{k}"] / 2 ** k * (1 + dac_sigma * rng.gauss(0, 1)) for _ in range(2 ** k))
           for k in range(6)]
    for k in range(6):
        drawn[f"dac_weight_{k}"] = 63 * dac[k] / sum(dac)
    drawn["replica_ratio"] = nominal["replica_ratio"] * (1 + sigmas["replica_ratio"] * rng.gauss(0, 1))
    drawn["mirror_gain"] = nominal["mirror_gain"] * (1 + sigmas["mirror_gain"] * rng.gauss(0, 1))
    drawn["cmp_offset"] = nominal["cmp_offset"] + sigmas["cmp_offset"] * rng.gauss(0, 1)
    return drawn


def mean_step_error(nominal, trim_sigma, seed, draws=FIT_DRAWS):
    """Mean trim step error of drawn trim tables; the same draws for every sigma."""
    rng = random.Random(seed)
    sigmas = {"trim_unit": trim_sigma, "dac_unit": 0.0, "replica_ratio": 0.0, "mirror_gain": 0.0, "cmp_offset": 0.0}
    errors = [trim(model_bench.trim_table(draw_parameters(nominal, sigmas, rng), FULL_SCALE))["trim_step_error"]
              for _ in range(draws)]
    return statistics.fmean(errors)


def fit_trim_sigma(nominal, target, seed):
    """Trim unit sigma whose drawn tables have the transistors' mean step error."""
    low, high = 0.0, 0.2
    if not mean_step_error(nominal, low, seed) < target < mean_step_error(nominal, high, seed):
        raise DataError(f"mean trim step error {target:g} is outside what trim unit mismatch gives")
    for _ in range(30):
        middle = (low + high) / 2
        if mean_step_error(nominal, middle, seed) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------- main

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--rows", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=20241)
    options = parser.parse_args(arguments)

    try:
        nominal = read_parameters(options.params)

        # sigmas from the transistor rows
        step_errors = sample_values(os.path.join(options.rows, "trim", "spec", "values.csv"), "trim_steps")
        units = post_values(os.path.join(options.rows, "dnl", "spec", "dnl"), "unit_current_ua")
        untrimmed = post_values(os.path.join(options.rows, "trim", "spec", "trim"), "fs_untrimmed_error_pct")
        cal_errors = sample_values(os.path.join(options.rows, "calsearch", "spec", "values.csv"), "cal_mismatch")
        logs = sorted(glob.glob(os.path.join(options.rows, "calsearch", "spec", "calsearch", "*_sample_*", "run.log")))
        if len(logs) != SAMPLES:
            raise DataError(f"{len(logs)} calsearch sample logs, not {SAMPLES}")
        ratios = [replica_ratio(open(path).read(), nominal) for path in logs]
        sigmas = {
            "trim_unit": fit_trim_sigma(nominal, statistics.fmean(step_errors), options.seed),
            "dac_unit": relative_sigma(units),
            "replica_ratio": relative_sigma(ratios),
            "mirror_gain": relative_sigma([1 + value / 100 for value in untrimmed]),
            "cmp_offset": CMP_SIGMA,
        }
        sources = {
            "trim_unit": f"trim row trim_steps, 30 samples: drawn tables match its mean step error {statistics.fmean(step_errors):.4g} step",
            "dac_unit": "dnl row unit_matching, 30 samples: sigma over mean of unit_current_ua",
            "replica_ratio": "calsearch row cal_mismatch, 30 samples: replica over full scale at the final code, from each log",
            "mirror_gain": "trim row samples: sigma over mean of the full scale at the reset code (fs_untrimmed_error_pct)",
            "cmp_offset": CMP_SOURCE,
        }

        # draws
        folder = os.path.join(options.out, "params")
        os.makedirs(folder, exist_ok=True)
        rng = random.Random(options.seed)
        for draw in range(options.draws):
            model_bench.write_parameters(os.path.join(folder, f"draw_{draw:04d}.params"),
                                         draw_parameters(nominal, sigmas, rng),
                                         [f"Monte Carlo draw {draw}, seed {options.seed}, from {options.params}."])

        # calibrations
        program = os.path.join(options.out, "model_mc_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_mc_tb", "-o", program,
                        os.path.join(HERE, "model_mc_tb.sv"), os.path.join(ROOT, "model", "lewstim_channel.sv"),
                        os.path.join(ROOT, "rtl", "lewstim_ctrl.sv")], check=True)
        done = subprocess.run(["vvp", "-n", program, f"+lewstim_params={folder}/draw_0000.params",
                               f"+mc_folder={folder}", f"+mc_draws={options.draws}"], capture_output=True, text=True)
        rows = [(int(draw), int(code), int(half), float(current)) for draw, code, half, current in
                re.findall(r"^draw (\d+) trim (\d+) half (\d) full_scale (\S+)$", done.stdout, re.M)]
        if done.returncode or len(rows) != options.draws:
            raise DataError(f"model_mc_tb gave {len(rows)} of {options.draws} draws: {done.stdout[-300:]}")
    except (DataError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_mc: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(options.out, "cal_error.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "trim", "half", "cal_error_pct"])
        errors = []
        for draw, code, half, current in rows:
            error = (current / FULL_SCALE - 1) * 100
            errors.append(error)
            writer.writerow([draw, code, half, f"{error:.6f}"])

    mean, sigma, worst = spread(errors).values()
    transistor_mean, transistor_sigma, transistor_worst = spread(cal_errors).values()
    lines = [
        "lewstim channel model, calibrated full-scale error over mismatch draws",
        f"Generated by benches/model/model_mc.py (make model-mc) from {options.params} and {options.rows}.",
        "",
        f"draws           {options.draws}",
        f"seed            {options.seed}",
        f"mean            {mean:+.4f} %",
        f"sigma           {sigma:.4f} %",
        f"worst           {worst:+.4f} %",
        f"mean - 3 sigma  {mean - 3 * sigma:+.4f} %",
        f"mean + 3 sigma  {mean + 3 * sigma:+.4f} %",
        f"transistors     calsearch, 30 samples: mean {transistor_mean:+.4f} %, sigma {transistor_sigma:.4f} %, worst {transistor_worst:+.4f} %",
        "",
        "Sigmas drawn, each relative to its nominal value unless a unit is given:",
    ]
    for name, value in sigmas.items():
        shown = f"{value * 1e9:.3g} nA" if name == "cmp_offset" else f"{value * 100:.4g} %"
        lines.append(f"{name:<15} {shown:<10} {sources[name]}")
    with open(os.path.join(options.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
