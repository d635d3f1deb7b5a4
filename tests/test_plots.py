# ------------------------------------------------------------------------------
# test_plots.py    Known answers for the datasheet figures and plot inputs
# ------------------------------------------------------------------------------

import math
import os
import shutil
import struct
import subprocess
import sys
import zlib

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "plots"))
import datasheet_figures as figures  # noqa: E402
import plots  # noqa: E402
from datasheet_figures import DataError, measure  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------- DNL profile

def test_profile_of_an_ideal_dac_is_zero():
    steps, levels = measure.dnl_profile([k * 16e-6 for k in range(64)])
    assert max(abs(value) for value in steps + levels) == pytest.approx(0, abs=1e-9)


def test_profile_places_a_wide_msb_step_and_agrees_with_measure():
    currents = [k * 16e-6 + (0.4 * 16e-6 if k >= 32 else 0) for k in range(64)]
    steps, levels = measure.dnl_profile(currents)
    lsb = currents[-1] / 63
    assert steps[31] == pytest.approx(1.4 * 16e-6 / lsb - 1)
    assert steps[31] > 0.35 and all(value < 0 for k, value in enumerate(steps) if k != 31)
    worst = measure.dnl(currents)
    assert max(abs(value) for value in steps) == pytest.approx(worst["dnl_lsb"])
    assert max(abs(value) for value in levels) == pytest.approx(worst["inl_lsb"])


def test_profile_refuses_a_short_sweep():
    with pytest.raises(DataError):
        measure.dnl_profile([k * 16e-6 for k in range(63)])


# ---------------------------------------------------------------- trim code

def test_trim_code_weights_msb_first():
    high, low = [1.2], [0.0]
    assert figures.trim_codes([high, low, low, low, low], 0.6) == [16]
    assert figures.trim_codes([low, low, low, low, high], 0.6) == [1]
    assert figures.trim_codes([high, low, high, low, high], 0.6) == [21]


def test_trim_code_follows_each_time_point():
    bits = [[0.0, 1.2], [1.2, 0.0], [0.0, 0.0], [0.0, 0.0], [0.0, 1.2]]
    assert figures.trim_codes(bits, 0.6) == [8, 17]


def test_trim_code_refuses_missing_or_ragged_bits():
    with pytest.raises(DataError):
        figures.trim_codes([[0.0]] * 4, 0.6)
    with pytest.raises(DataError):
        figures.trim_codes([[0.0], [0.0], [0.0], [0.0], [0.0, 1.2]], 0.6)


# ---------------------------------------------------------------- load sweep

def falling(knee, loads):
    # flat 1 mA up to the knee, then 10 % less for each further kOhm
    return [1e-3 * (1 - max(0.0, load - knee) * 1e-4) for load in loads]


LOADS = [100.0 + 50 * k for k in range(79)]


def test_drop_point_known_answer():
    # 1 % below 1 mA is reached 100 Ohm past the knee
    assert figures.drop_point(LOADS, falling(2000, LOADS)) == pytest.approx(2100)
    assert figures.drop_point(LOADS, falling(1000, LOADS)) == pytest.approx(1100)


def test_drop_point_refers_to_the_lightest_load():
    currents = [value * 1.02 if k == 0 else value for k, value in enumerate(falling(3000, LOADS))]
    # 1.02 mA at 100 Ohm and 1 mA at 150 Ohm: the floor of 1.0098 mA lies 51 % along
    assert figures.drop_point(LOADS, currents) == pytest.approx(125.5)


def test_load_sweep_picks_the_worse_phase_in_both_orders():
    early, late = falling(1500, LOADS), falling(2500, LOADS)
    for phase_a, phase_b in ((early, late), (late, early)):
        found = figures.load_sweep({"res-sweep": LOADS, "ia": phase_a, "ib": phase_b})
        assert found["load_1pct_ohm"] == pytest.approx(1600)
    assert found["load_1pct_a_ohm"] == pytest.approx(2600)


def test_load_sweep_refuses_a_flat_or_garbled_sweep():
    with pytest.raises(DataError):
        figures.drop_point(LOADS, [1e-3] * len(LOADS))
    with pytest.raises(DataError):
        figures.drop_point(list(reversed(LOADS)), falling(2000, LOADS))
    with pytest.raises(DataError):
        figures.load_sweep({"res-sweep": LOADS, "ia": falling(2000, LOADS)})


# ---------------------------------------------------------------- noise integration

FREQUENCIES = [10 ** (2 + k / 20) for k in range(121)]


def test_white_noise_over_the_band():
    density = [2e-12] * len(FREQUENCIES)
    assert figures.band_power(FREQUENCIES, density, 1e3, 500e3) == pytest.approx(4e-24 * 499e3, rel=1e-9)


def test_rising_noise_over_the_band():
    # density proportional to frequency: power is a^2 (f2^3 - f1^3) / 3
    density = [1e-18 * f for f in FREQUENCIES]
    expected = 1e-36 * (500e3 ** 3 - 1e3 ** 3) / 3
    assert figures.band_power(FREQUENCIES, density, 1e3, 500e3) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_over_the_band():
    # power density K/f: power is K ln(f2/f1)
    density = [math.sqrt(1e-20 / f) for f in FREQUENCIES]
    expected = 1e-20 * math.log(500)
    assert figures.band_power(FREQUENCIES, density, 1e3, 500e3) == pytest.approx(expected, rel=1e-9)


def test_density_between_points():
    density = [1e-18 * f for f in FREQUENCIES]
    assert figures.density_at(FREQUENCIES, density, 500e3) == pytest.approx(5e-13, rel=1e-9)


def test_noise_refuses_a_bad_spectrum():
    density = [1e-12] * len(FREQUENCIES)
    with pytest.raises(DataError):
        figures.band_power(FREQUENCIES, density, 10, 500e3)
    with pytest.raises(DataError):
        figures.band_power(FREQUENCIES, density[:-1] + [-1e-12], 1e3, 500e3)
    with pytest.raises(DataError):
        figures.band_power(FREQUENCIES, density[:-1] + [float("nan")], 1e3, 500e3)
    with pytest.raises(DataError):
        figures.band_power(list(reversed(FREQUENCIES)), density, 1e3, 500e3)


def integrator_spectrum(gain=4.0, capacitance=2e-12, volts=50e-9):
    # preamplifier noise of volts/rtHz at its input, seen through the
    # integrating node: inoise rises with f, onoise is flat
    return {
        "frequency": FREQUENCIES,
        "inoise_spectrum": [volts * 2 * math.pi * f * capacitance for f in FREQUENCIES],
        "onoise_spectrum": [volts * gain for f in FREQUENCIES],
    }


def test_sampled_noise_known_answer():
    # 50 nV/rtHz from 1 kHz to 100 MHz is 0.5 mV rms at the input, and 1 us
    # on 2 pF turns it into 1 nA
    sampled = figures.sampled_noise(integrator_spectrum())
    expected = 50e-9 * math.sqrt(100e6 - 1e3) * 2e-12 / 1e-6
    assert sampled == pytest.approx(expected, rel=1e-6)
    assert figures.sampled_noise(integrator_spectrum(gain=8.0)) == pytest.approx(expected, rel=1e-6)
    assert figures.sampled_noise(integrator_spectrum(capacitance=4e-12)) == pytest.approx(2 * expected, rel=1e-6)


def test_band_noise_of_the_integrator_known_answer():
    # density 2 pi C e f, integrated to 500 kHz: 2 pi C e sqrt((f2^3 - f1^3) / 3)
    expected = 2 * math.pi * 2e-12 * 50e-9 * math.sqrt((500e3 ** 3 - 1e3 ** 3) / 3)
    assert figures.rms_in_band(integrator_spectrum()) == pytest.approx(expected, rel=1e-6)


def test_resistor_noise_through_ngspice(tmp_path):
    # A 1 MOhm resistor's input current noise is sqrt(4kT/R) at 27 C.
    shutil.copy(os.path.join(CASES, "plots_noise_resistor.sp"), tmp_path)
    run = subprocess.run(["ngspice", "-b", "plots_noise_resistor.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = measure.read_table(str(tmp_path / "resistor_noise.txt"))
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 1e6 * (500e3 - 1e3))
    assert figures.rms_in_band(table) == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------- noisy devices

def test_device_totals_are_read():
    totals = figures.device_noise(os.path.join(CASES, "plots_noise_devices.txt"))
    assert totals["x1.xmla"] == pytest.approx(2.7e-4)
    assert totals["x1.xrt"] == pytest.approx(1.6e-4)


def test_a_silent_device_is_refused(tmp_path):
    text = open(os.path.join(CASES, "plots_noise_devices.txt")).read()
    silent = tmp_path / "devices.txt"
    silent.write_text(text.replace("onoise_total_n.x1.xmpb.nsg13_hv_nmos = 2.1e-04", "onoise_total_n.x1.xmpb.nsg13_hv_nmos = 0.0e+00"))
    with pytest.raises(DataError, match="xmpb"):
        figures.device_noise(str(silent))
    missing = tmp_path / "short.txt"
    missing.write_text(text.replace("onoise_total_n.x1.xrb.nr1 = 1.5e-04\n", ""))
    with pytest.raises(DataError, match="xrb"):
        figures.device_noise(str(missing))
    with pytest.raises(DataError):
        figures.device_noise(str(tmp_path / "absent.txt"))


def test_noise_command_line_fails_on_missing_input(tmp_path):
    assert figures.main(["comparator_noise", str(tmp_path / "absent.txt"), os.path.join(CASES, "plots_noise_devices.txt")]) == 1
    assert figures.main(["comparator_noise", os.path.join(CASES, "garbled_text.txt"), os.path.join(CASES, "plots_noise_devices.txt")]) == 1
    assert figures.main(["comparator_noise"]) == 2


# ---------------------------------------------------------------- calibration Monte Carlo

def test_cal_errors_known_spread():
    errors = figures.read_cal_errors(os.path.join(CASES, "plots_cal_error.csv"))
    assert len(errors) == 8
    stats = measure.spread(errors)
    assert stats["mean"] == pytest.approx(-0.0125)
    assert stats["sigma"] == pytest.approx(0.442194, rel=1e-5)
    assert stats["worst"] == pytest.approx(-0.9)


def test_spread_worst_keeps_sign_in_both_orders():
    assert measure.spread([0.5, -1.5, 0.2])["worst"] == -1.5
    assert measure.spread([-1.5, 0.5, 0.2])["worst"] == -1.5
    assert measure.spread([1.7, -1.5])["worst"] == 1.7


def test_cal_errors_refuse_missing_or_garbled_tables(tmp_path):
    with pytest.raises(DataError, match="model-mc"):
        figures.read_cal_errors(str(tmp_path / "cal_error.csv"))
    with pytest.raises(DataError):
        figures.read_cal_errors(os.path.join(CASES, "plots_cal_error_garbled.csv"))
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("draw,trim,cal_error_pct\n0,16,0.1\n1,16,0.2\n")
    with pytest.raises(DataError, match="header"):
        figures.read_cal_errors(str(wrong))
    empty = tmp_path / "empty.csv"
    empty.write_text("draw,trim,half,cal_error_pct\n")
    with pytest.raises(DataError):
        figures.read_cal_errors(str(empty))
    assert figures.main(["cal_errors", str(tmp_path / "cal_error.csv")]) == 1


def test_histogram_is_not_drawn_without_its_table(tmp_path):
    target = tmp_path / "cal_histogram.png"
    with pytest.raises(DataError):
        plots.plot_histogram(str(tmp_path / "cal_error.csv"), str(target))
    assert not target.exists()


# ---------------------------------------------------------------- run folders and pictures

def test_missing_runs_fail_the_script(tmp_path):
    results, failures = plots.draw(str(tmp_path), str(tmp_path / "dnl"), str(tmp_path / "cal_error.csv"), str(tmp_path))
    assert results == {}
    assert [failure.split(":")[0] for failure in failures] == [
        "startup.png", "dnl_inl.png", "trim_transfer.png", "load_current.png", "cal_histogram.png", "comparator noise"]
    assert "model-mc" in failures[4]
    assert os.listdir(tmp_path) == []
    assert plots.main(["draw", str(tmp_path), str(tmp_path / "dnl"), str(tmp_path / "cal_error.csv"), str(tmp_path)]) == 1
    assert plots.main(["draw", str(tmp_path)]) == 2


def test_run_header_and_netlist(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss, 3 V, 85 C, res wcs, cap wcs\n.temp 85\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* lewstim_core, extracted by the project\n* lewstim_core\n* lewstim_hbridge\n")
    assert plots.run_header(str(tmp_path)) == {"process": "ss", "vdd": 3.0, "temp": 85.0, "passives": "res wcs, cap wcs"}
    assert plots.corner_words(str(tmp_path), "slow") == "slow (ss, 3 V, 85 C, res wcs, cap wcs)"
    assert plots.netlist_label(str(tmp_path)) == "lewstim_core extracted, rest schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* lewstim_comparator\n")
    assert plots.netlist_label(str(tmp_path)) == "schematic"
    (tmp_path / "run.sp").write_text("* lewstim dnl\n")
    with pytest.raises(DataError):
        plots.run_header(str(tmp_path))


def test_corner_of_a_run_folder():
    names = ("tt", "slow", "slow_cold")
    assert plots.corner_of("runs/spec/load_sweep/slow_vdd_3.0", names) == "slow"
    assert plots.corner_of("runs/spec/load_sweep/slow_cold_vdd_3.0", names) == "slow_cold"
    assert plots.corner_of("runs/spec/load_sweep/tt/", names) == "tt"
    with pytest.raises(DataError):
        plots.corner_of("runs/spec/load_sweep/fast_vdd_3.0", names)


def tiny_png():
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(b"\x00\x00")) + chunk(b"IEND", b"")


def test_png_note_is_written_and_read_back(tmp_path):
    picture = tmp_path / "picture.png"
    picture.write_bytes(tiny_png())
    plots.tag_png(str(picture), "Generated by plots/plots.py")
    assert plots.png_text(str(picture)) == {"Description": "Generated by plots/plots.py"}
    data = picture.read_bytes()
    length = struct.unpack(">I", data[33:37])[0]
    assert zlib.crc32(data[37:41 + length]) & 0xFFFFFFFF == struct.unpack(">I", data[41 + length:45 + length])[0]


def test_png_note_refuses_another_file(tmp_path):
    other = tmp_path / "picture.png"
    other.write_bytes(b"GIF89a" + b"\x00" * 30)
    with pytest.raises(DataError):
        plots.tag_png(str(other), "x")
