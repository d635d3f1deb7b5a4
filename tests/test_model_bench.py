# ------------------------------------------------------------------------------
# test_model_bench.py    Known answers for the model bench's figures
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))
import model_bench  # noqa: E402
from measure import DataError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "model", "model_bench.py")


# ---------------------------------------------------------------- stage tables

def stage_currents(trim_weights, half, dac_weights, base=0.75e-3):
    """Load current at every stage of blocks.sp for given weights."""
    unit = base / 50
    dac = [0.0]
    for weight in dac_weights:
        dac.append(dac[-1] + base * weight / sum(dac_weights))
    currents = {stage: dac[stage] for stage in range(7)}
    reset = base + unit * trim_weights[4]
    for stage in range(7, 14):
        currents[stage] = reset
    currents[14] = reset + unit * half
    for k in range(4):
        currents[15 + k] = currents[14 + k] + unit * trim_weights[k]
    return currents


TRIM = [1.1, 2.2, 3.9, 8.3, 15.7]
DAC = [1.02, 1.98, 4.05, 7.9, 16.1, 31.95]


def test_trim_weights_come_back_bit_by_bit():
    found = model_bench.trim_parameters(stage_currents(TRIM, 0.47, DAC))
    assert found["trim_base"] == 50
    assert [found[f"trim_weight_{k}"] for k in range(5)] == pytest.approx(TRIM, rel=1e-9)
    assert found["half_weight"] == pytest.approx(0.47, rel=1e-9)


def test_dac_weights_add_up_to_63():
    found = model_bench.dac_parameters(stage_currents(TRIM, 0.5, DAC))
    weights = [found[f"dac_weight_{k}"] for k in range(6)]
    assert sum(weights) == pytest.approx(63)
    assert weights == pytest.approx([63 * weight / sum(DAC) for weight in DAC], rel=1e-9)


def test_a_bit_that_lowers_the_current_is_refused():
    currents = stage_currents(TRIM, 0.5, DAC)
    currents[16] = currents[15] - 1e-6
    with pytest.raises(DataError):
        model_bench.trim_parameters(currents)
    currents = stage_currents(TRIM, 0.5, DAC)
    currents[3] = currents[2]
    with pytest.raises(DataError):
        model_bench.dac_parameters(currents)


def test_at_stage_needs_the_stage():
    table = {"v-sweep": [0.0, 0.5, 1.0], "iout": [1.0, 2.0, 3.0]}
    assert model_bench.at_stage(table, "iout", 1) == 3.0
    with pytest.raises(DataError):
        model_bench.at_stage(table, "iout", 2)


# ---------------------------------------------------------------- trim table

def ideal_trim(msb=16.0):
    return {"trim_base": 50.0, "trim_weight_0": 1.0, "trim_weight_1": 2.0, "trim_weight_2": 4.0,
            "trim_weight_3": 8.0, "trim_weight_4": msb}


def test_trim_table_from_weights():
    table = model_bench.trim_table(ideal_trim(), 1e-3)
    assert table[16] == pytest.approx(1e-3)
    assert table[0] == pytest.approx(1e-3 * 50 / 66)
    assert table[31] == pytest.approx(1e-3 * 81 / 66)


def test_trim_steps_of_a_long_msb():
    # one more unit on the MSB doubles the 15 to 16 step
    figures = model_bench.measure.trim(model_bench.trim_table(ideal_trim(17.0), 1e-3))
    mean = 32 / 31
    assert figures["trim_step_error"] == pytest.approx((2 - mean) / mean)
    assert model_bench.measure.trim(model_bench.trim_table(ideal_trim(), 1e-3))["trim_step_error"] == pytest.approx(0, abs=1e-12)


# ---------------------------------------------------------------- knee

def knee_sweep(current, knee, sharpness, supply=3.3, rload=1e3):
    """Cell voltages and currents that the smooth knee gives, as the deck sweeps them."""
    volts, currents = [], []
    for k in range(60):
        cell = supply - 1.8 + 0.03 * k
        low, high = 0.0, current
        for _ in range(60):
            middle = (low + high) / 2
            if middle < current * model_bench.smooth_minimum((supply - cell - middle * rload) / knee, sharpness):
                low = middle
            else:
                high = middle
        volts.append(cell)
        currents.append(low)
    return volts, currents


def test_knee_fit_recovers_line_and_sharpness():
    sweeps = []
    for current in (1.0e-3, 0.5e-3):
        volts, currents = knee_sweep(current, 0.13 + 40 * current, 3.5)
        sweeps.append(model_bench.knee_points(volts, currents, 3.3))
    fit = model_bench.fit_knee(sweeps)
    assert fit["knee_v0"] == pytest.approx(0.13, abs=0.003)
    assert fit["knee_r"] == pytest.approx(40, abs=5)
    assert fit["knee_sharpness"] == pytest.approx(3.5, abs=0.15)
    assert fit["knee_fit_error_pct"] < 0.5
    # the same sweeps in the other order give the same line
    swapped = model_bench.fit_knee(sweeps[::-1])
    assert swapped["knee_v0"] == pytest.approx(fit["knee_v0"], rel=1e-6)
    assert swapped["knee_r"] == pytest.approx(fit["knee_r"], rel=1e-6)


def test_knee_needs_two_currents_and_a_sweep():
    volts, currents = knee_sweep(1e-3, 0.17, 3.5)
    points = model_bench.knee_points(volts, currents, 3.3)
    with pytest.raises(DataError):
        model_bench.fit_knee([points, points])
    with pytest.raises(DataError):
        model_bench.knee_points(volts[:5], currents[:5], 3.3)


# ---------------------------------------------------------------- gate line, short, agreement

def step_record(tau, start=60e-6, end=70e-6):
    times = [k * 2e-9 for k in range(751)]
    values = [start if time < 0.5e-6 else end + (start - end) * math.exp(-(time - 0.5e-6) / tau) for time in times]
    return times, values


def test_gate_tau_of_a_rising_and_a_falling_step():
    assert model_bench.gate_tau(*step_record(60e-9)) == pytest.approx(60e-9, rel=0.03)
    assert model_bench.gate_tau(*step_record(120e-9)) == pytest.approx(120e-9, rel=0.03)
    assert model_bench.gate_tau(*step_record(60e-9, start=70e-6, end=60e-6)) == pytest.approx(60e-9, rel=0.03)


def test_gate_tau_needs_a_step():
    times, _ = step_record(60e-9)
    with pytest.raises(DataError):
        model_bench.gate_tau(times, [60e-6] * len(times))


def test_short_resistance():
    assert model_bench.short_resistance(0.2 / 1035) == pytest.approx(35)
    with pytest.raises(DataError):
        model_bench.short_resistance(0.2 / 990)
    with pytest.raises(DataError):
        model_bench.short_resistance(0.0)


def test_model_error_is_the_worse_point_in_either_order():
    model = {0.9: 1.02, 1.1: 1.0}
    transistor = {0.9: 1.0, 1.1: 1.01}
    assert model_bench.model_error_pct(model, transistor) == pytest.approx(2.0)
    model = {0.9: 1.0, 1.1: 1.02}
    transistor = {0.9: 1.01, 1.1: 1.0}
    assert model_bench.model_error_pct(model, transistor) == pytest.approx(2.0)
    assert model_bench.model_error_pct({0.9: 0.99}, {0.9: 1.0}) == pytest.approx(1.0)


def test_model_error_needs_both_sides():
    with pytest.raises(DataError):
        model_bench.model_error_pct({0.9: 1.0}, {0.9: 1.0, 1.1: 1.0})
    with pytest.raises(DataError):
        model_bench.model_error_pct({0.9: 0.0}, {0.9: 1.0})


def test_log_figure():
    assert model_bench.log_figure("x\ncal_trim = 15\n", "cal_trim", "log") == 15
    with pytest.raises(model_bench.BenchError):
        model_bench.log_figure("cal_trim = nothing\n", "cal_trim", "log")
    with pytest.raises(model_bench.BenchError):
        model_bench.log_figure("", "cal_trim", "log")


# ---------------------------------------------------------------- command line

def test_bench_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_bench_fails_on_a_missing_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/nonexistent"))
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "model_error_pct" not in done.stdout
