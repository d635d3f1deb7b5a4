#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py    Channel model against the transistors at one corner
# ------------------------------------------------------------------------------
"""Characterise the blocks, write the model's parameters, and compare the
model's calibrated full scale with the transistors' at ibias_scale 0.9 and 1.1.

Run by signoff as the command of bench model, which sets SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD. Prints
``name = value`` lines and exits non-zero when anything fails.
"""

import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
import measure  # noqa: E402

IBIAS = 10e-6
RLOAD = 1e3
OFF_VOLTS = 0.2
TRIM_BASE = 50.0
DAC_UNITS = 63
BIAS_POINTS = (0.9, 1.1)
STEP_AT = 0.5e-6

# stages of blocks.sp
DAC_STAGES = (0, 1, 2, 3, 4, 5, 6)
TRIM_0, TRIM_16, REPLICA_PARK1, REPLICA_OFF, HALF_ON = 6, 7, 10, 13, 14
TRIM_LOW_BITS = (15, 16, 17, 18)

PARAMETERS = (
    "mirror_gain", "trim_base", "trim_weight_0", "trim_weight_1", "trim_weight_2",
    "trim_weight_3", "trim_weight_4", "half_weight", "dac_weight_0", "dac_weight_1",
    "dac_weight_2", "dac_weight_3", "dac_weight_4", "dac_weight_5", "replica_ratio",
    "cmp_offset", "cmp_delay", "gate_tau", "knee_v0", "knee_r", "knee_sharpness", "short_r")

NGSPICE_FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such vector|Can't evaluate|is not available|RHS .* invalid|"
    r"Unable to open|^\s*meas\S*\s+.*failed!", re.M)

# Newton iterations of each ngspice run of this bench, largest printed
ITERATIONS = []


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- table helpers

def at_stage(table, column, stage):
    """Value of a column at one integer stage of the stage sweep."""
    scale = measure.column(table, "v-sweep")
    values = measure.column(table, column, len(scale))
    found = [value for point, value in zip(scale, values) if abs(point - stage) < 1e-6]
    if len(found) != 1:
        raise measure.DataError(f"stage {stage} is not in the sweep")
    return found[0]


# ---------------------------------------------------------------- parameters

def trim_parameters(stage_current):
    """Unit currents of the trim leg, taking its base as 50 units.

    stage_current maps a stage of blocks.sp to the load current there.
    """
    base = stage_current[TRIM_0]
    if base <= 0:
        raise measure.DataError("no full-scale current at trim 0")

    def units(high, low):
        return TRIM_BASE * (stage_current[high] - stage_current[low]) / base

    weights = [units(TRIM_LOW_BITS[k], TRIM_LOW_BITS[k] - 1 if k else HALF_ON) for k in range(4)]
    weights.append(units(TRIM_16, TRIM_0))
    half = units(HALF_ON, REPLICA_OFF)
    if min(weights) <= 0 or half <= 0:
        raise measure.DataError("a trim bit does not raise the current")
    return {"trim_base": TRIM_BASE, **{f"trim_weight_{k}": weights[k] for k in range(5)}, "half_weight": half}


def dac_parameters(stage_current):
    """DAC units of each code bit, scaled so that the six add up to 63."""
    steps = [stage_current[DAC_STAGES[k + 1]] - stage_current[DAC_STAGES[k]] for k in range(6)]
    if min(steps) <= 0:
        raise measure.DataError("a code bit does not raise the current")
    total = sum(steps)
    return {f"dac_weight_{k}": DAC_UNITS * steps[k] / total for k in range(6)}


def trim_table(parameters, full_scale):
    """Full scale for trim codes 0 to 31 with the half unit off, from the weights."""
    reset = parameters["trim_base"] + parameters["trim_weight_4"]
    table = []
    for code in range(32):
        leg = parameters["trim_base"] + sum(parameters[f"trim_weight_{k}"] for k in range(5) if code >> k & 1)
        table.append(full_scale * leg / reset)
    return table


def smooth_minimum(x, sharpness):
    """min(x, 1) with a rounded corner, never below 0."""
    return max(0.0, -math.log(math.exp(-sharpness * x) + math.exp(-sharpness)) / sharpness)


def knee_points(cell_volts, currents, supply, rload=RLOAD):
    """(headroom, share of the unloaded current) along a sweep of the cell voltage."""
    if len(cell_volts) != len(currents) or len(currents) < 10:
        raise measure.DataError("knee sweep is short")
    unloaded = currents[0]
    if unloaded <= 0:
        raise measure.DataError("no current at the start of the knee sweep")
    return unloaded, [(supply - volts - current * rload, current / unloaded) for volts, current in zip(cell_volts, currents)]


def fit_knee(sweeps):
    """Knee of the sink, from sweeps at two currents: [(unloaded current, points)].

    Each sweep gets its own knee voltage for a shared sharpness, chosen to
    make the worst error of the pair least. The knee voltage is then a line
    in the current, knee_v0 + knee_r * current.
    """
    if len(sweeps) != 2 or sweeps[0][0] == sweeps[1][0]:
        raise measure.DataError("the knee needs sweeps at two different currents")

    def worst_error(knee, sharpness, points):
        return max(abs(smooth_minimum(volts / knee, sharpness) - share) for volts, share in points if volts > 0)

    def best_knee(sharpness, points):
        low, high = 0.01, 2.0
        for _ in range(40):
            first, second = low + (high - low) / 3, high - (high - low) / 3
            if worst_error(first, sharpness, points) < worst_error(second, sharpness, points):
                high = second
            else:
                low = first
        knee = (low + high) / 2
        return knee, worst_error(knee, sharpness, points)

    def trial(sharpness):
        fits = [best_knee(sharpness, points) for _, points in sweeps]
        return max(error for _, error in fits), sharpness, [knee for knee, _ in fits]

    # whole numbers first, then a golden-section search around the best
    best = min(trial(float(whole)) for whole in range(1, 21))
    low, high = max(0.5, best[1] - 1), best[1] + 1
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(25):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if trial(first)[0] < trial(second)[0]:
            high = second
        else:
            low = first
    best = min(best, trial((low + high) / 2))
    error, sharpness, knees = best
    (current_a, _), (current_b, _) = sweeps
    slope = (knees[0] - knees[1]) / (current_a - current_b)
    return {"knee_v0": knees[0] - slope * current_a, "knee_r": slope, "knee_sharpness": sharpness,
            "knee_fit_error_pct": error * 100}


def gate_tau(times, currents, step_at=STEP_AT):
    """First-order time constant of a step, by the area between the response and its end."""
    if len(times) != len(currents) or len(times) < 20:
        raise measure.DataError("gate line record is short")
    before = [current for time, current in zip(times, currents) if step_at - 0.2e-6 <= time < step_at]
    after = [current for time, current in zip(times, currents) if time >= times[-1] - 0.2e-6]
    if not before or not after:
        raise measure.DataError("gate line record does not span the step")
    start, end = sum(before) / len(before), sum(after) / len(after)
    if abs(end - start) < 1e-3 * abs(end):
        raise measure.DataError("the trim step did not move the replica")
    area = measure.integrate(times, [end - current for current in currents], step_at, times[-1])
    return area / (end - start)


def short_resistance(off_current, volts=OFF_VOLTS, rload=RLOAD):
    """N1 and N2 in series, from the off-state current with volts left on the electrode."""
    if off_current <= 0 or off_current >= volts / rload:
        raise measure.DataError(f"off-state current {off_current:g} A is not below a perfect short's")
    return volts / off_current - rload


def model_error_pct(model, transistor):
    """Worse of |model / transistor - 1| over the bias points, in %: {point: value}."""
    if not model or set(model) != set(transistor):
        raise measure.DataError("model and transistor figures are not at the same bias points")
    for point in model:
        if transistor[point] <= 0 or model[point] <= 0:
            raise measure.DataError(f"no full scale at ibias_scale {point}")
    return max(abs(model[point] / transistor[point] - 1) * 100 for point in model)


# ---------------------------------------------------------------- runs

def run(command, log, cwd):
    """Run one tool into its log, and note its CPU time beside the others in cpu.txt."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(cwd, "cpu.txt"), "a") as handle:
        handle.write(f"{os.path.basename(log):<20} {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:8.2f} s\n")
    with open(log) as handle:
        text = handle.read()
    return done.returncode, text


def spice(folder, name, includes, extra=()):
    """Run a wrapper deck of the header, netlist and bench files; return its log."""
    deck = os.path.join(folder, f"{name}.sp")
    # A control block of its own after the bench's prints the run's Newton iterations.
    lines = ([f"* lewstim model bench: {name}"] + [f'.include "{path}"' for path in includes] + list(extra)
             + [".control", "rusage totiter traniter", ".endc", ".end", ""])
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    code, text = run(["ngspice", "-b", deck], os.path.join(folder, f"{name}.log"), folder)
    failure = NGSPICE_FAILURE.search(text)
    if code or failure:
        raise BenchError(f"ngspice {name}: " + (failure[0].strip() if failure else f"exit code {code}") + f", see {name}.log")
    ITERATIONS.append(measure.newton_iterations(os.path.join(folder, f"{name}.log"))["newton_iterations"])
    return text


def log_figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{source}: no number for {name}") from None


def netlist_kind(path):
    """'extracted' or 'schematic' for each cell in signoff's netlist."""
    with open(path) as handle:
        text = handle.read()
    kinds = {}
    for cell in ("lewstim_core", "lewstim_ota"):
        kinds[cell] = "extracted" if re.search(rf"^\* {cell}, extracted", text, re.M) else "schematic"
    return kinds


def write_parameters(path, parameters, about):
    lines = ["# lewstim channel model parameters",
             "# Generated by benches/model/model_bench.py (bench model of signoff/lewstim.toml); do not edit.",
             *(f"# {line}" for line in about),
             "# Units: A, V, Ohm, s; weights in unit currents; mirror_gain in A/A.", ""]
    lines += [f"{name:<16}{parameters[name]:.9g}" for name in PARAMETERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def model_run(folder, program, params, supply, scale):
    tag = f"{scale:.1f}".replace(".", "p")
    code, text = run(["vvp", "-n", program, f"+lewstim_params={params}", f"+vdd={supply}", f"+ibias_scale={scale}"],
                     os.path.join(folder, f"model_{tag}.log"), folder)
    if code or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"model run at ibias_scale {scale} failed, see model_{tag}.log")
    return {name: log_figure(text, name, f"model_{tag}.log") for name in ("trim", "half", "full_scale_ma", "cal_cycles")}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = os.environ.get("SIGNOFF_TEMP", "")
        stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    except (KeyError, ValueError) as error:
        print(f"model bench: environment: {error}", file=sys.stderr)
        return 2

    figures = {}
    try:
        deck = lambda name: os.path.join(HERE, name)  # noqa: E731
        common = [header, netlist]

        # ------------------------------------------------------------ blocks
        spice(folder, "blocks", common + [deck("blocks.sp")])
        stages = measure.read_table(os.path.join(folder, "stages.txt"))
        stage_current = {stage: at_stage(stages, "iout", stage) for stage in range(19)}
        parameters = {"mirror_gain": stage_current[TRIM_16] / IBIAS}
        parameters |= trim_parameters(stage_current)
        parameters |= dac_parameters(stage_current)
        parameters["replica_ratio"] = at_stage(stages, "irep", REPLICA_PARK1) / stage_current[REPLICA_OFF]

        sweeps = []
        for code in (63, 32):
            table = measure.read_table(os.path.join(folder, f"knee_code{code}.txt"))
            volts = measure.column(table, "v-sweep")
            sweeps.append(knee_points(volts, measure.column(table, "iout", len(volts)), supply))
        knee = fit_knee(sweeps)
        parameters |= {name: knee[name] for name in ("knee_v0", "knee_r", "knee_sharpness")}

        spice(folder, "offstate", common + [deck("offstate.sp")])
        off = measure.read_table(os.path.join(folder, "offstate.txt"))
        parameters["short_r"] = short_resistance(measure.column(off, "ioff", 1)[0])

        spice(folder, "gate_line", common + [deck("gate_line.sp")])
        gate = measure.read_table(os.path.join(folder, "gate_line.txt"))
        times = measure.time_column(gate)
        parameters["gate_tau"] = gate_tau(times, measure.column(gate, "irep", len(times)))

        text = spice(folder, "comparator", common + [stdcells, deck("comparator.sp")])
        decisions = measure.read_table(os.path.join(folder, "comparator.txt"))
        offsets = measure.comparator_offset(*(measure.column(decisions, name)
                                              for name in ("prior_decision", "excess_na", "decided_high")))
        parameters["cmp_offset"] = offsets["decision_offset_na"] * 1e-9
        parameters["cmp_delay"] = log_figure(text, "decision_delay_ns", "comparator.log") * 1e-9

        # ------------------------------------------------------------ parameter file
        kinds = netlist_kind(netlist)
        params = os.path.join(folder, f"lewstim_{corner}.params")
        write_parameters(params, parameters, [
            f"Run folder: {os.path.relpath(folder, ROOT)}",
            f"Corner {corner}: vdd {supply:g} V, {temperature} C, ibias_scale 1.0.",
            "Netlists: " + ", ".join(f"{cell} {kind}" for cell, kind in kinds.items()) + ", other blocks schematic."])

        # ------------------------------------------------------------ transistors at other bias points
        transistor = {}
        for scale in BIAS_POINTS:
            tag = f"{scale:.1f}".replace(".", "p")
            text = spice(folder, f"calsearch_{tag}", common + [os.path.join(ROOT, "benches", "calsearch.sp")],
                         [f".param ibias_scale={scale}", f".param cmp_offset={parameters['cmp_offset']:.6g}"])
            transistor[scale] = {"trim": log_figure(text, "cal_trim", f"calsearch_{tag}.log"),
                                 "full_scale_ma": log_figure(text, "cal_full_scale_ma", f"calsearch_{tag}.log")}

        # ------------------------------------------------------------ model with the controller
        program = os.path.join(folder, "model_tb.vvp")
        code, _ = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_tb", "-o", program,
                       deck("model_tb.sv"), os.path.join(ROOT, "model", "lewstim_channel.sv"),
                       os.path.join(ROOT, "rtl", "lewstim_ctrl.sv")], os.path.join(folder, "iverilog.log"), folder)
        if code:
            raise BenchError("iverilog failed, see iverilog.log")
        model = {scale: model_run(folder, program, params, supply, scale) for scale in (*BIAS_POINTS, 1.0)}

        # ------------------------------------------------------------ figures
        figures["model_error_pct"] = model_error_pct({scale: model[scale]["full_scale_ma"] for scale in BIAS_POINTS},
                                                     {scale: transistor[scale]["full_scale_ma"] for scale in BIAS_POINTS})
        for scale in BIAS_POINTS:
            tag = f"{scale:.1f}".replace(".", "p")
            figures[f"model_trim_{tag}"] = model[scale]["trim"]
            figures[f"transistor_trim_{tag}"] = transistor[scale]["trim"]
            figures[f"model_fs_{tag}_ma"] = model[scale]["full_scale_ma"]
            figures[f"transistor_fs_{tag}_ma"] = transistor[scale]["full_scale_ma"]
        figures["model_trim_1p0"] = model[1.0]["trim"]
        figures["model_fs_1p0_ma"] = model[1.0]["full_scale_ma"]
        figures["model_cal_cycles"] = model[1.0]["cal_cycles"]
        table = measure.trim(trim_table(parameters, stage_current[TRIM_16]))
        figures["model_trim_steps"] = table["trim_step_error"]
        figures["model_fs_untrimmed_error_pct"] = table["fs_untrimmed_error_pct"]
        figures |= {name: parameters[name] for name in PARAMETERS if name not in ("cmp_offset", "cmp_delay", "gate_tau")}
        figures["cmp_offset_na"] = parameters["cmp_offset"] * 1e9
        figures["cmp_delay_ns"] = parameters["cmp_delay"] * 1e9
        figures["gate_tau_ns"] = parameters["gate_tau"] * 1e9
        figures["knee_fit_error_pct"] = knee["knee_fit_error_pct"]
        figures["newton_iterations"] = max(ITERATIONS)
        figures["cpu_s"] = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    except (BenchError, measure.DataError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
