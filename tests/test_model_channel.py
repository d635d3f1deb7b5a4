# ------------------------------------------------------------------------------
# test_model_channel.py    Known answers for the channel model in Icarus
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "model", "lewstim_channel.sv")
ROUND = os.path.join(CASES, "model_round.params")


def compile_bench(folder, top, *sources):
    program = os.path.join(folder, f"{top}.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", program, *sources],
                   check=True, capture_output=True)
    return program


def run(program, *arguments):
    done = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return compile_bench(str(tmp_path_factory.mktemp("probe")), "model_probe_tb",
                         os.path.join(CASES, "model_probe_tb.sv"), MODEL)


@pytest.fixture(scope="module")
def figures(probe):
    done, found = run(probe, f"+lewstim_params={ROUND}")
    assert done.returncode == 0, done.stdout
    return found


@pytest.fixture(scope="module")
def calibration(tmp_path_factory):
    return compile_bench(str(tmp_path_factory.mktemp("calibration")), "model_tb",
                         os.path.join(ROOT, "benches", "model", "model_tb.sv"), MODEL,
                         os.path.join(ROOT, "rtl", "lewstim_ctrl.sv"))


def with_change(tmp_path, name, line):
    """The round parameter file with one parameter's line replaced (or removed, for None)."""
    text = open(ROUND).read()
    text = re.sub(rf"^{name} .*$\n", "" if line is None else line + "\n", text, flags=re.M)
    path = tmp_path / f"{name}.params"
    path.write_text(text)
    return str(path)


def smooth_minimum(x, sharpness):
    return max(0.0, -math.log(math.exp(-sharpness * x) + math.exp(-sharpness)) / sharpness)


# ---------------------------------------------------------------- equations

def test_full_scale_trim_and_dac(figures):
    assert figures["fs_park_ma"] == pytest.approx(1.0, rel=1e-6)
    assert figures["fs_trim0_ma"] == pytest.approx(50 / 66, rel=1e-6)
    assert figures["fs_half_ma"] == pytest.approx(66.5 / 66, rel=1e-6)
    assert figures["code1_ua"] == pytest.approx(1000 / 63, rel=1e-6)
    assert figures["fs_bias_ma"] == pytest.approx(1.1, rel=1e-6)


def test_replica_and_gate_line(figures):
    assert figures["replica_ua"] == pytest.approx(62.5, rel=1e-6)
    # trim 16 to 24 read one time constant (100 ns) after the change
    moved = 1 - math.exp(-100.001 / 100)
    assert figures["replica_tau_ua"] == pytest.approx(62.5 * (1 + 8 / 66 * moved), rel=1e-5)


def test_comparator_keeps_the_bit_below_the_reference(figures):
    assert figures["cmp_at_63"] == 1
    assert figures["cmp_at_62"] == 0
    assert figures["cmp_disabled"] == 0


def test_comparator_offset_moves_the_flip(probe, tmp_path):
    # +1 uA puts the flip at 63 uA against 62 uA, -1 uA at 62 uA against 63 uA
    _, figures = run(probe, "+lewstim_params=" + with_change(tmp_path, "cmp_offset", "cmp_offset 1e-6"))
    assert (figures["cmp_at_63"], figures["cmp_at_62"]) == (1, 1)
    _, figures = run(probe, "+lewstim_params=" + with_change(tmp_path, "cmp_offset", "cmp_offset -1e-6"))
    assert (figures["cmp_at_63"], figures["cmp_at_62"]) == (0, 0)


def test_bridge_states_and_capacitor(figures):
    assert figures["phase_a_ma"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vcap_a_mv"] == pytest.approx(10.0, rel=1e-4)
    assert figures["park2_ma"] == 0
    assert figures["phase_b_ma"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["vcap_b_mv"] == pytest.approx(5.0, rel=1e-4)
    # off: the capacitor discharges through the load and N1, N2 (1050 Ohm, 1.05 ms)
    assert figures["short_ua"] == pytest.approx(-5.0e3 / 1050, rel=1e-4)
    assert figures["short_later_ua"] == pytest.approx(-5.0e3 / 1050 * math.exp(-1), rel=1e-3)


def test_compliance_knee(figures):
    low, high = 0.0, 1e-3
    for _ in range(80):
        middle = (low + high) / 2
        if middle < 1e-3 * smooth_minimum((1.2 - middle * 1e3) / (0.1 + 100 * 1e-3), 4):
            low = middle
        else:
            high = middle
    assert figures["knee_ma"] == pytest.approx(low * 1e3, rel=1e-6)
    assert 0.5 < figures["knee_ma"] < 0.99


# ---------------------------------------------------------------- calibration with the controller

@pytest.mark.parametrize("scale, trim, full_scale", [
    (1.0, 16, 66.5 / 66),
    (1.1, 10, 1.1 * 60.5 / 66),
    (0.9, 23, 0.9 * 73.5 / 66),
])
def test_calibration_ends_on_the_largest_code_below_the_reference(calibration, scale, trim, full_scale):
    done, figures = run(calibration, f"+lewstim_params={ROUND}", "+vdd=3.3", f"+ibias_scale={scale}")
    assert done.returncode == 0, done.stdout
    assert figures["trim"] == trim
    assert figures["half"] == 1
    assert figures["full_scale_ma"] == pytest.approx(full_scale, rel=1e-6)
    assert figures["phase_b_ma"] == pytest.approx(-full_scale, rel=1e-6)


# ---------------------------------------------------------------- parameter file

def refused(program, *arguments):
    done, _ = run(program, *arguments)
    return done.returncode != 0 and "lewstim_channel" in done.stdout + done.stderr


def test_no_parameter_file(probe, tmp_path):
    assert refused(probe)
    assert refused(probe, f"+lewstim_params={tmp_path / 'absent.params'}")


@pytest.mark.parametrize("name, line", [
    ("gate_tau", None),
    ("gate_tau", "gate_tau fast"),
    ("gate_tau", "gate_tau 1e-7 s"),
    ("short_r", "short_r nan"),
    ("mirror_gain", "mirror_gain -100"),
    ("trim_weight_2", "trim_weight_2 0"),
    ("knee_r", "knee_r 100\nknee_r 100"),
    ("knee_r", "knee_r 100\nknee_resistance 100"),
])
def test_garbled_parameter_file(probe, tmp_path, name, line):
    assert refused(probe, "+lewstim_params=" + with_change(tmp_path, name, line))
