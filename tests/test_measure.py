# ------------------------------------------------------------------------------
# test_measure.py    Known answers for the bench figures
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------- DNL

def ideal_codes(unit=16e-6):
    return [k * unit for k in range(64)]


def test_dnl_ideal_is_zero():
    figures = measure.dnl(ideal_codes())
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["unit_current_ua"] == pytest.approx(16.0)


def test_dnl_one_wide_step():
    # code 32 carries an extra 0.4 LSB, so the MSB step is wide and the rest narrow
    currents = ideal_codes()
    currents = [value + (0.4 * 16e-6 if k >= 32 else 0) for k, value in enumerate(currents)]
    lsb = currents[-1] / 63
    figures = measure.dnl(currents)
    assert figures["dnl_lsb"] == pytest.approx(16e-6 * 1.4 / lsb - 1, rel=1e-6)
    assert 0.35 < figures["dnl_lsb"] < 0.45


def test_dnl_unit_is_referred_to_the_mean_unit():
    # every current doubled: the referred unit stays 16 uA
    assert measure.dnl(ideal_codes(32e-6))["unit_current_ua"] == pytest.approx(16.0)
    # LSB cell 10 % strong against an ideal rest
    currents = [k * 16e-6 + (1.6e-6 if k % 2 else 0) for k in range(64)]
    assert measure.dnl(currents)["unit_current_ua"] == pytest.approx(16 * 17.6 / (currents[-1] / 63 * 1e6), rel=1e-9)


def test_dnl_rejects_a_short_or_falling_sweep():
    with pytest.raises(measure.DataError):
        measure.dnl(ideal_codes()[:63])
    with pytest.raises(measure.DataError):
        measure.dnl(list(reversed(ideal_codes())))


# ---------------------------------------------------------------- trim

def linear_trim(step=0.015, untrimmed=1.0):
    return [measure.FULL_SCALE * untrimmed * (1 + step * (k - 16)) for k in range(32)]


def test_trim_known_spans():
    figures = measure.trim(linear_trim())
    assert figures["trim_down_pct"] == pytest.approx(24.0)
    assert figures["trim_up_pct"] == pytest.approx(22.5)
    assert figures["trim_step_error"] == pytest.approx(0, abs=1e-9)
    assert figures["fs_untrimmed_error_pct"] == pytest.approx(0, abs=1e-9)


def test_trim_untrimmed_sign():
    assert measure.trim(linear_trim(untrimmed=0.95))["fs_untrimmed_error_pct"] == pytest.approx(-5.0)
    assert measure.trim(linear_trim(untrimmed=1.1))["fs_untrimmed_error_pct"] == pytest.approx(10.0)


def test_trim_step_error_at_the_msb():
    currents = linear_trim()
    step = currents[1] - currents[0]
    currents = [value + (0.3 * step if k >= 16 else 0) for k, value in enumerate(currents)]
    mean = (currents[-1] - currents[0]) / 31
    assert measure.trim(currents)["trim_step_error"] == pytest.approx((1.3 * step - mean) / mean)


def test_trim_rejects_garbage():
    with pytest.raises(measure.DataError):
        measure.trim(linear_trim()[:31])
    with pytest.raises(measure.DataError):
        measure.trim(list(reversed(linear_trim())))


# ---------------------------------------------------------------- compliance

def test_compliance_worse_phase_in_both_orders():
    assert measure.compliance(1e-3, 0.99e-3, 1e-3, 0.995e-3)["compliance_pct"] == pytest.approx(1.0)
    assert measure.compliance(1e-3, 0.995e-3, 1e-3, 0.99e-3)["compliance_pct"] == pytest.approx(1.0)
    assert measure.compliance(1e-3, 1.02e-3, 1e-3, 0.999e-3)["compliance_pct"] == pytest.approx(2.0)


def test_compliance_rejects_no_current():
    with pytest.raises(measure.DataError):
        measure.compliance(0, 1e-3, 1e-3, 1e-3)


def test_offstate_worse_polarity_in_both_orders():
    assert measure.offstate(190e-6, 150e-6)["off_discharge_pct"] == pytest.approx(75.0)
    assert measure.offstate(150e-6, 190e-6)["off_discharge_pct"] == pytest.approx(75.0)


def test_offstate_open_electrode_reads_zero():
    assert measure.offstate(1e-12, 200e-6)["off_discharge_pct"] == pytest.approx(0, abs=1e-4)


def test_worst_keeps_sign():
    assert measure.worst([0.5, -1.5]) == -1.5
    assert measure.worst([-1.5, 0.5]) == -1.5
    assert measure.worst([2.0, -1.0]) == 2.0


# ---------------------------------------------------------------- start-up

def square(times, start, stop, level=1.2):
    return [level if start <= t < stop else 0.0 for t in times]


def soft_square(times, start, stop, level=1.2, ramp=0.2e-6):
    """High from start to stop with linear edges of width ramp, so that interpolation
    between samples up to ramp / 2 apart crosses level / 2 exactly at start and stop."""
    def share(t):
        return min(1.0, max(0.0, (t - start) / ramp + 0.5)) * min(1.0, max(0.0, (stop - t) / ramp + 0.5))
    return [level * share(t) for t in times]


def highest(*signals):
    return [max(values) for values in zip(*signals)]


def startup_table(phase_a=1.008e-3, phase_b=1.008e-3, width=50e-6, cycles=47, residue=0.0, late_a=0.0, late_b=0.0):
    step = 0.1e-6
    times = [k * step for k in range(2600)]
    release, done = 10e-6, 10e-6 + cycles * 1e-6 + 0.3e-6
    a_start = 70e-6
    a_stop = a_start + width
    b_start = a_stop + 1e-6
    b_stop = b_start + width
    table = {
        "time": times,
        "sig_clk": [1.2 if (t % 1e-6) < 0.5e-6 else 0.0 for t in times],
        "sig_rst_n": square(times, release, 1),
        "sig_cal_done": square(times, done, 1),
        "sig_p1": highest(soft_square(times, a_start - 5e-6, a_stop + late_a), soft_square(times, b_stop + late_b, b_stop + 2e-6)),
        "sig_n2": highest(soft_square(times, -1, a_start - 5e-6), soft_square(times, a_start, b_start), soft_square(times, b_stop + 2e-6, 1)),
        "sig_p2": soft_square(times, a_stop, b_stop + late_b),
        "sig_n1": highest(soft_square(times, -1, a_start), soft_square(times, b_start, 1)),
        "sig_busy": square(times, a_start - 5e-6, b_stop + 2e-6),
        "iload": [phase_a if a_start <= t < a_stop else -phase_b if b_start <= t < b_stop else 0.0 for t in times],
        "isupply": [100e-6 + (phase_a if a_start <= t < b_stop else 0) for t in times],
    }
    if residue:
        table["iload"] = [value + (residue if 1e-6 <= t < 2e-6 else 0) for t, value in zip(times, table["iload"])]
    return table


def test_startup_balanced_pulse():
    figures = measure.startup(startup_table(), 1.2)
    assert figures["cal_cycles"] == 47
    assert figures["fs_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["net_charge_pc"] < 1
    assert figures["idle_current_ua"] == pytest.approx(100, rel=1e-6)
    assert figures["powerup_charge_pc"] == pytest.approx(0, abs=1e-6)


def test_startup_ignores_crossing_commands():
    # p1 rises as n2 falls at the start of park1, and both sit above the
    # threshold for 20 ns: that is no phase A
    table = startup_table()
    park1 = 70e-6 - 5e-6
    for k, t in enumerate(table["time"]):
        if park1 - 0.05e-6 <= t < park1 + 0.05e-6:
            table["sig_p1"][k] = 1.2
            table["sig_n2"][k] = 1.2
    figures = measure.startup(table, 1.2)
    assert figures["fs_error_pct"] == pytest.approx(0, abs=0.01)
    assert measure.windows(table["time"], [min(a, b) for a, b in zip(table["sig_p1"], table["sig_n2"])], 0.6) != []


def test_windows_keep_long_and_drop_short():
    times = [k * 1e-7 for k in range(100)]
    signal = [1.0 if 10 <= k < 12 or 30 <= k < 60 else 0.0 for k in range(100)]
    assert len(measure.windows(times, signal, 0.5)) == 2
    kept = measure.windows(times, signal, 0.5, 0.5e-6)
    assert len(kept) == 1 and kept[0][0] == pytest.approx(2.95e-6)


def test_windows_touching_the_threshold_close_at_once():
    times = [k * 1e-7 for k in range(100)]
    signal = [0.5 if k == 10 else 1.0 if 30 <= k < 60 else 0.0 for k in range(100)]
    found = measure.windows(times, signal, 0.5)
    assert len(found) == 2 and found[0] == pytest.approx((1e-6, 1e-6))
    assert found[1] == pytest.approx((2.95e-6, 5.95e-6))


def test_startup_worse_phase_in_both_orders():
    low_a = measure.startup(startup_table(phase_a=0.99 * 1.008e-3), 1.2)
    low_b = measure.startup(startup_table(phase_b=0.99 * 1.008e-3), 1.2)
    assert low_a["fs_error_pct"] == pytest.approx(-1.0, abs=0.01)
    assert low_b["fs_error_pct"] == pytest.approx(-1.0, abs=0.01)
    assert low_a["fs_error_b_pct"] == pytest.approx(0, abs=0.01)
    high_b = measure.startup(startup_table(phase_b=1.02 * 1.008e-3), 1.2)
    assert high_b["fs_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_startup_net_charge_known():
    # phase B 1 % weaker over 50 us leaves 504 pC
    figures = measure.startup(startup_table(phase_b=0.99 * 1.008e-3), 1.2)
    assert figures["net_charge_pc"] == pytest.approx(504, rel=0.01)


def test_startup_powerup_charge_known():
    # 100 uA for 1 us before the pulse is 100 pC
    figures = measure.startup(startup_table(residue=100e-6), 1.2)
    assert figures["powerup_charge_pc"] == pytest.approx(100, rel=0.01)


def test_startup_cycles_follow_calibration():
    assert measure.startup(startup_table(cycles=52), 1.2)["cal_cycles"] == 52


def test_startup_phase_lengths():
    figures = measure.startup(startup_table(), 1.2)
    assert figures["phase_a_ns"] == pytest.approx(50000, abs=1e-3)
    assert figures["phase_b_ns"] == pytest.approx(50000, abs=1e-3)
    # the hand-over from A lands 1.5 ns late: within the 2 ns allowed
    figures = measure.startup(startup_table(late_a=1.5e-9), 1.2)
    assert figures["phase_a_ns"] == pytest.approx(50001.5, abs=1e-3)
    assert figures["phase_b_ns"] == pytest.approx(50000, abs=1e-3)
    figures = measure.startup(startup_table(late_b=1.5e-9), 1.2)
    assert figures["phase_b_ns"] == pytest.approx(50001.5, abs=1e-3)


@pytest.mark.parametrize("late", [{"late_a": 2.5e-9}, {"late_b": 2.5e-9}, {"late_a": 22e-9}])
def test_startup_unequal_phases_fail(late):
    with pytest.raises(measure.DataError, match="phase A lasts"):
        measure.startup(startup_table(**late), 1.2)


def test_startup_command_line_prints_phase_lengths(tmp_path, capsys):
    path = write_table(tmp_path / "startup.txt", startup_table())
    assert measure.main(["startup", path, "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "phase_a_ns = 50000\n" in printed and "phase_b_ns = 50000\n" in printed
    assert measure.main(["startup", write_table(tmp_path / "late.txt", startup_table(late_b=3e-9)), "1.2"]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_startup_rejects_missing_signal():
    table = startup_table()
    del table["sig_cal_done"]
    with pytest.raises(measure.DataError):
        measure.startup(table, 1.2)


def test_startup_rejects_no_calibration():
    table = startup_table()
    table["sig_cal_done"] = [0.0] * len(table["time"])
    with pytest.raises(measure.DataError):
        measure.startup(table, 1.2)


# ---------------------------------------------------------------- files

def test_reads_a_wrdata_table():
    table = measure.read_table(os.path.join(CASES, "dnl_ideal.txt"))
    assert measure.dnl(measure.column(table, "iout", 64))["dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_command_line_prints_figures(capsys):
    assert measure.main(["dnl", os.path.join(CASES, "dnl_ideal.txt")]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = " in printed and "unit_current_ua = 16" in printed


@pytest.mark.parametrize("name", ["garbled_text.txt", "garbled_short_row.txt", "garbled_nan.txt"])
def test_garbled_files_fail(name):
    assert measure.main(["dnl", os.path.join(CASES, name)]) == 1


def test_missing_file_fails():
    assert measure.main(["dnl", os.path.join(CASES, "no_such_file.txt")]) == 1


def test_unknown_kind_fails():
    assert measure.main(["noise", os.path.join(CASES, "dnl_ideal.txt")]) == 2


def test_analysis_time_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 12\nTotal analysis time (seconds) = 123.5\nTotal elapsed time (seconds) = 130\n")
    assert measure.analysis_seconds(str(log)) == pytest.approx(123.5)


def test_timepoints_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 9000\nAccepted timepoints = 7512\nRejected timepoints = 1488\n")
    assert measure.log_value(str(log), "Accepted timepoints") == 7512


def test_newton_iterations_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 310\nTotal analysis time (seconds) = 2\nAccepted timepoints = 90\n"
                   "Transient iterations = 24817\nTransient iterations for the last time point = 12\n")
    assert measure.run_figures(str(log))["traniter"] == 24817
    log.write_text("Total analysis time (seconds) = 2\nAccepted timepoints = 90\n")
    with pytest.raises(measure.DataError, match="Transient iterations"):
        measure.run_figures(str(log))


def test_whole_run_iterations(tmp_path):
    log = tmp_path / "run.log"
    # the last counts of the run, the total holding the transient's own
    log.write_text("Total iterations = 40\nTransient iterations = 7\nTotal iterations = 3412\n"
                   "Transient iterations = 3105\nTransient iterations for the last time point = 9\n")
    assert measure.newton_iterations(str(log)) == {"newton_iterations": 3412}
    log.write_text("Total iterations = 1250\nTotal analysis time (seconds) = 4\n")
    assert measure.main(["iterations", str(log)]) == 0
    assert measure.newton_iterations(str(log))["newton_iterations"] == 1250
    log.write_text("Transient iterations = 24817\n")
    assert measure.newton_iterations(str(log))["newton_iterations"] == 24817


def test_whole_run_iterations_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 4\nTransient iterations for the last time point = 9\n")
    with pytest.raises(measure.DataError, match="no iteration count"):
        measure.newton_iterations(str(log))
    log.write_text("Total iterations = 12.5k\n")
    with pytest.raises(measure.DataError, match="whole number"):
        measure.newton_iterations(str(log))
    assert measure.main(["iterations", str(tmp_path / "absent.log")]) == 1


def test_log_value_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Accepted timepoints = many\n")
    with pytest.raises(measure.DataError):
        measure.log_value(str(log), "Accepted timepoints")


def test_analysis_time_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 12\n")
    with pytest.raises(measure.DataError):
        measure.analysis_seconds(str(log))


# ---------------------------------------------------------------- loop gain

def injection_table(loop, split):
    """Probe data of a known loop gain, as the voltage and current injections see it."""
    table = {name: [] for name in ("frequency", "out_re", "out_im", "cg_re", "cg_im", "probe_re", "probe_im")}
    for k in range(161):
        hertz = 10 ** (k / 20)
        gain, ratio = loop(hertz), split(hertz)
        by_voltage = gain * (1 + ratio) + ratio
        by_current = gain * (1 + 1 / ratio) + 1 / ratio
        out, probe = -by_voltage, -1 / (by_current + 1)
        table["frequency"].append(hertz)
        for name, value in (("out", out), ("cg", 1), ("probe", probe)):
            table[name + "_re"].append(complex(value).real)
            table[name + "_im"].append(complex(value).imag)
    return table


def integrator_with_pole(hertz, unity=1e6):
    # 100 dB at DC with its first pole at unity / 1e5, and a second pole at unity
    return 1e5 / ((1 + 1j * hertz * 1e5 / unity) * (1 + 1j * hertz / unity))


def test_phase_margin_known_two_pole_loop():
    # crossover at 0.786 of the unity frequency, phase -90 - atan(0.786)
    gains = measure.loop_gain(injection_table(integrator_with_pole, lambda f: 0.3 + 1j * f / 1e7))
    assert measure.phase_margin(gains) == pytest.approx(90 - math.degrees(math.atan(0.78615)), abs=0.2)


def test_phase_margin_single_pole_is_ninety():
    loop = lambda f: 1e3 / (1 + 1j * f / 1e3)
    gains = measure.loop_gain(injection_table(loop, lambda f: 2.0))
    assert measure.phase_margin(gains) == pytest.approx(90.06, abs=0.1)


def test_phase_margin_refuses_positive_feedback():
    with pytest.raises(measure.DataError):
        measure.phase_margin(measure.loop_gain(injection_table(lambda f: -1e3 / (1 + 1j * f / 1e3), lambda f: 2.0)))


def test_phase_margin_refuses_no_crossover():
    with pytest.raises(measure.DataError):
        measure.phase_margin(measure.loop_gain(injection_table(lambda f: 1e9 / (1 + 1j * f / 1e3), lambda f: 2.0)))


def test_stability_command_picks_the_worst_case(tmp_path, capsys):
    files = []
    for name, unity in (("loop_wide", 1e6), ("loop_narrow", 1e5)):
        loop = lambda f, u=unity: 3162 / ((1 + 1j * f * 3162 / u) * (1 + 1j * f / 3e5))
        table = injection_table(loop, lambda f: 2.0)
        path = tmp_path / f"{name}.txt"
        names = list(table)
        rows = [" ".join(names)] + [" ".join(f"{table[n][k]:.10e}" for n in names) for k in range(len(table["frequency"]))]
        path.write_text("\n".join(rows) + "\n")
        files.append(str(path))
    for order in (files, list(reversed(files))):
        assert measure.main(["stability", *order]) == 0
        printed = capsys.readouterr().out
        wide = float(printed.split("pm_loop_wide = ")[1].split()[0])
        narrow = float(printed.split("pm_loop_narrow = ")[1].split()[0])
        worst = float(printed.split("phase_margin_deg = ")[1].split()[0])
        assert narrow > wide and worst == pytest.approx(wide)


# ---------------------------------------------------------------- block bench tables

def piecewise(times, points):
    """Linear interpolation through (time, value) points, flat outside them."""
    values = []
    for t in times:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        value = points[-1][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                value = v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                break
        values.append(value)
    return values


def write_table(path, table):
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{table[n][k]:.10e}" for n in names) for k in range(len(table[names[0]]))]
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def switch(times, on_at=(), off_at=(), start=0.0, level=100.0, edge=2e-9):
    """A conduction trace in uA: ramps of one edge from 0 to level at each on_at and back at each off_at."""
    points = [(0.0, start)]
    for t, rising in sorted([(t, True) for t in on_at] + [(t, False) for t in off_at]):
        points += [(t, 0.0 if rising else level), (t + edge, level if rising else 0.0)]
    return piecewise(times, points)


NS = 1e-9


def bridge_table(low_lag=(2, 3), high_lag=(4, 6)):
    """The bench's sequence: park1 at 100 ns, A at 300, park2 at 500, B at 700, park1 at 900, off at 1100.

    A 2 ns edge from 0 to 100 uA crosses 10 uA 0.2 ns after it starts and
    1 uA 0.02 ns after it starts; falling, 1.8 ns and 1.98 ns after.
    """
    times = [k * 0.1 * NS for k in range(13000)]
    return {
        "time": times,
        "cond_n1": switch(times, on_at=[700 * NS], off_at=[(300 + low_lag[0]) * NS], start=100),
        "cond_n2": switch(times, on_at=[300 * NS, 1100 * NS], off_at=[100 * NS, (700 + low_lag[1]) * NS], start=100),
        "cond_p1": switch(times, on_at=[110 * NS, 900 * NS], off_at=[(500 + high_lag[0]) * NS, 1100 * NS]),
        "cond_p2": switch(times, on_at=[500 * NS], off_at=[(900 + high_lag[1]) * NS]),
        "cond_d": switch(times, on_at=[1105 * NS], off_at=[100 * NS], start=100),
    }


def test_bridge_known_timing():
    figures = measure.hbridge_timing(bridge_table())
    # N2 reaches 10 uA at 300.2 ns, N1 leaves it at 302 + 1.8 ns
    assert figures["lowside_mbb_ns"] == pytest.approx(3.6, abs=0.01)
    # P1 reaches 1 uA at 900.02 ns, P2 leaves it at 906 + 1.98 ns
    assert figures["highside_overlap_ns"] == pytest.approx(7.96, abs=0.01)
    assert figures["interlock_common_ua"] == pytest.approx(0, abs=1e-9)


def test_bridge_picks_the_worse_direction_in_both_orders():
    for low, high in (((2, 3), (4, 6)), ((3, 2), (6, 4))):
        figures = measure.hbridge_timing(bridge_table(low, high))
        assert figures["lowside_mbb_ns"] == pytest.approx(3.6, abs=0.01)
        assert figures["highside_overlap_ns"] == pytest.approx(7.96, abs=0.01)


def test_bridge_break_before_make_is_negative():
    # N1 leaves 500 Ohm 1 ns before N2 starts to turn on
    figures = measure.hbridge_timing(bridge_table(low_lag=(-3, 3)))
    assert figures["lowside_mbb_ns"] == pytest.approx(-1.4, abs=0.01)


def test_bridge_ringing_turn_off_counts_to_its_last_crossing():
    table = bridge_table()
    times = table["time"]
    # P1 drops through 1 uA at 505.98 ns, comes back to 2 uA and drops again at 507.5 ns
    ring = piecewise(times, [(505.0 * NS, 0), (506.5 * NS, 0), (507.0 * NS, 2.0), (507.5 * NS, 1.0), (508.0 * NS, 0)])
    table["cond_p1"] = [value + extra for value, extra in zip(table["cond_p1"], ring)]
    assert measure.hbridge_timing(table)["highside_overlap_ns"] == pytest.approx(7.96, abs=0.01)
    table["cond_p2"] = switch(times, on_at=[500 * NS], off_at=[(900 + 1) * NS])
    assert measure.hbridge_timing(table)["highside_overlap_ns"] == pytest.approx(7.48, abs=0.01)


def test_bridge_common_conduction_known():
    table = bridge_table()
    times = table["time"]
    table["cond_d"] = [value + extra for value, extra in zip(table["cond_d"], piecewise(times, [(600 * NS, 0), (601 * NS, 30.0), (602 * NS, 0)]))]
    assert measure.hbridge_timing(table)["interlock_common_ua"] == pytest.approx(30.0)


def test_bridge_missing_hand_over_fails():
    table = bridge_table()
    table["cond_p2"] = [0.0] * len(table["time"])
    with pytest.raises(measure.DataError):
        measure.hbridge_timing(table)
    table = bridge_table()
    del table["cond_n1"]
    with pytest.raises(measure.DataError):
        measure.hbridge_timing(table)


US = 1e-6


def levelup_table(glitches=None, stuck=None):
    """Four supply orders as in the bench; glitches maps (case, load) to a bump in V at 6 us."""
    times = [k * 0.05 * US for k in range(1121)]
    vdd, vddd = 3.3, 1.2
    ramps = {
        1: ([(1 * US, 0), (21 * US, vdd)], [(25 * US, 0), (45 * US, vddd)]),
        2: ([(25 * US, 0), (45 * US, vdd)], [(1 * US, 0), (21 * US, vddd)]),
        3: ([(1 * US, 0), (21 * US, vdd)], [(1 * US, 0), (21 * US, vddd)]),
        4: ([(1 * US, 0), (2 * US, vdd)], [(25 * US, 0), (26 * US, vddd)]),
    }
    table = {"time": times, "a": piecewise(times, [(50 * US, 0), (50.005 * US, vddd), (52 * US, vddd), (52.005 * US, 0)])}
    follow = piecewise(times, [(50.01 * US, 0), (50.02 * US, vdd), (52.01 * US, vdd), (52.02 * US, 0)])
    for case, (supply, digital) in ramps.items():
        table[f"vdd{case}"] = piecewise(times, supply)
        table[f"vddd{case}"] = piecewise(times, digital)
        for load in ("h", "l"):
            height = (glitches or {}).get((case, load), 0.0)
            bump = piecewise(times, [(5 * US, 0), (6 * US, height), (7 * US, 0)])
            output = [0.0] * len(times) if stuck == (case, load) else follow
            table[f"y{load}{case}"] = [y + b for y, b in zip(output, bump)]
    return table


def test_levelup_known_glitch():
    figures = measure.levelup_power(levelup_table({(3, "l"): 0.2}))
    assert figures["y_off_max_v"] == pytest.approx(0.2)
    assert figures["y_off_case3_v"] == pytest.approx(0.2)
    assert figures["y_off_case1_v"] == pytest.approx(0, abs=1e-9)


def test_levelup_highest_in_both_orders():
    for glitches in ({(1, "h"): 0.1, (4, "l"): 0.25}, {(1, "l"): 0.25, (4, "h"): 0.1}):
        figures = measure.levelup_power(levelup_table(glitches))
        assert figures["y_off_max_v"] == pytest.approx(0.25)


def test_levelup_output_after_the_input_rises_is_not_counted():
    figures = measure.levelup_power(levelup_table())
    assert figures["y_off_max_v"] == pytest.approx(0, abs=1e-9)


def test_levelup_stuck_output_fails():
    with pytest.raises(measure.DataError):
        measure.levelup_power(levelup_table(stuck=(2, "l")))


def test_levelup_needs_a_case_without_vddd():
    table = levelup_table()
    for case in (1, 4):
        table[f"vddd{case}"] = [1.2] * len(table["time"])
    with pytest.raises(measure.DataError):
        measure.levelup_power(table)


def comparator_rows(after_high=3.0, after_low=-2.0):
    """Bisection-like decisions of a comparator that flips at a known excess after each prior decision."""
    prior, excess, decision = [], [], []
    for sign, offset in ((1, after_high), (-1, after_low)):
        for amount in (-150.0, -40.0, -0.5, 0.5, 40.0, 150.0):
            prior.append(0)
            excess.append(-2000.0 * sign)
            decision.append(1 if sign > 0 else 0)
            prior.append(sign)
            excess.append(offset + amount)
            decision.append(1 if amount < 0 else 0)
    return prior, excess, decision


def test_comparator_known_offsets():
    figures = measure.comparator_offset(*comparator_rows())
    assert figures["offset_after_high_na"] == pytest.approx(3.0)
    assert figures["offset_after_low_na"] == pytest.approx(-2.0)
    assert figures["decision_offset_na"] == pytest.approx(3.0)


def test_comparator_worse_offset_in_both_orders_keeps_sign():
    assert measure.comparator_offset(*comparator_rows(-2.0, 3.0))["decision_offset_na"] == pytest.approx(3.0)
    assert measure.comparator_offset(*comparator_rows(2.0, -3.0))["decision_offset_na"] == pytest.approx(-3.0)
    assert measure.comparator_offset(*comparator_rows(-3.0, 2.0))["decision_offset_na"] == pytest.approx(-3.0)


def test_comparator_inverted_decision_fails():
    prior, excess, decision = comparator_rows()
    flipped = [1 - bit if before else bit for before, bit in zip(prior, decision)]
    with pytest.raises(measure.DataError):
        measure.comparator_offset(prior, excess, flipped)


def test_comparator_wrong_large_decision_fails():
    prior, excess, decision = comparator_rows()
    decision[0] = 1 - decision[0]
    with pytest.raises(measure.DataError):
        measure.comparator_offset(prior, excess, decision)


def test_comparator_coarse_bracket_or_no_flip_fails():
    prior, excess, decision = comparator_rows()
    keep = [k for k, amount in enumerate(excess) if abs(amount - 3.0) != 0.5]
    with pytest.raises(measure.DataError):
        measure.comparator_offset(*([column[k] for k in keep] for column in (prior, excess, decision)))
    with pytest.raises(measure.DataError):
        measure.comparator_offset(prior, excess, [1 if before != -1 else 0 for before in prior])


def test_comparator_unfilled_row_fails():
    prior, excess, decision = comparator_rows()
    prior[-1] = -9
    with pytest.raises(measure.DataError):
        measure.comparator_offset(prior, excess, decision)


def test_block_tables_from_files(tmp_path, capsys):
    prior, excess, decision = comparator_rows()
    path = write_table(tmp_path / "comparator.txt", {"row": list(range(len(prior))), "prior_decision": prior, "excess_na": excess, "decided_high": decision})
    assert measure.main(["comparator", path]) == 0
    assert "decision_offset_na = 3\n" in capsys.readouterr().out
    assert measure.main(["hbridge_timing", write_table(tmp_path / "hbridge.txt", bridge_table())]) == 0
    assert "lowside_mbb_ns = 3.6" in capsys.readouterr().out
    assert measure.main(["levelup_power", write_table(tmp_path / "levelup.txt", levelup_table({(2, "h"): 0.05}))]) == 0
    assert "y_off_max_v = 0.05\n" in capsys.readouterr().out


@pytest.mark.parametrize("kind", ["hbridge_timing", "levelup_power", "comparator"])
def test_block_tables_missing_or_garbled_fail(kind):
    assert measure.main([kind, os.path.join(CASES, "no_such_file.txt")]) == 1
    for name in ("garbled_text.txt", "garbled_short_row.txt", "garbled_nan.txt", "dnl_ideal.txt"):
        assert measure.main([kind, os.path.join(CASES, name)]) == 1


# ---------------------------------------------------------------- high-compliance mode

HV_STEP = 5e-9
PUMP_PERIOD = 60e-9
PUMP_START = 1e-6
LOW_LOAD_SPAN = 2.4e-6
LOAD_RAMP = 0.1e-6
HIGH_LOAD_SPAN = 2.5e-6
NOMINAL_LOADS = ((100.0, 3.5e3), (100.0, 3.5e3))


def hv_table(current_a=1.008e-3, current_b=1.008e-3, drop_a=0.0, drop_b=0.0, sign_b=-1.0, loads=NOMINAL_LOADS,
             lower_vsw="b", ripple=(0.2e-3, 0.2e-3), recovery=(0.5, 0.5), switching=True, supply_peaks=(30e-3, 25e-3),
             drain=1e-6):
    """One HV run as the hv bench makes it: pump start at 1 us, park1 at 9 us, A 14 to 19 us,
    park2, B 20 to 25 us, park1 to 27 us, then exit. Each phase holds its first load for 2.4 us
    and, after a 100 ns ramp, its second to the end. The pump's ripple rides on every signal,
    and the loop's recovery fills the first tenth of each load. The bridge follows the commands
    by two samples. A drop is the loss of current
    from the first load to the second, and ripple and recovery are given for each load. The
    supply draws 2 mA while the pump runs, with one spike of supply_peaks in each phase. hv_en
    stays high for the drain after the pump stops, with vsw unloaded at 2.3 V until 0.3 us after
    hv_en falls, when the pump releases it."""
    times = [k * HV_STEP for k in range(6000)]
    phases = ((14e-6, 19e-6), (20e-6, 25e-6))
    tail_stop = 27e-6
    vdd, vddd = 3.0, 1.2
    wave = [math.sin(2 * math.pi * (t - PUMP_START) / PUMP_PERIOD) for t in times]
    ramp = 5 * HV_STEP
    delay = 2 * HV_STEP

    # load steps inside each phase, and back in park2
    points = []
    for (start, stop), (first, second) in zip(phases, loads):
        points += [(start - 0.45e-6, first), (start + LOW_LOAD_SPAN, first),
                   (start + LOW_LOAD_SPAN + LOAD_RAMP, second), (stop + 0.45e-6, second)]

    def phase_current(t, start, level, drop, ripple_now):
        heavy = t >= start + LOW_LOAD_SPAN
        recovered = start + (LOW_LOAD_SPAN + LOAD_RAMP + 0.1 * HIGH_LOAD_SPAN if heavy else 0.1 * LOW_LOAD_SPAN)
        level *= 1 - drop if heavy else 1.0
        return level * (1.0 if t >= recovered else recovery[heavy]) + ripple[heavy] * ripple_now

    (a_start, a_stop), (b_start, b_stop) = phases
    release = tail_stop + drain
    spikes = {round((start + 1e-6) / HV_STEP): peak for (start, _), peak in zip(phases, supply_peaks)}
    load, vhv, vsw, ph1, supply = [], [], [], [], []
    for t, ripple_now in zip(times, wave):
        on = PUMP_START <= t < tail_stop
        supply.append(spikes.get(round(t / HV_STEP), 2e-3 if on else 0.1e-3))
        light = any(start <= t < start + LOW_LOAD_SPAN for start, _ in phases)
        if a_start + delay <= t < a_stop + delay:
            load.append(phase_current(t, a_start, current_a, drop_a, ripple_now))
        elif b_start + delay <= t < b_stop + delay:
            load.append(sign_b * phase_current(t, b_start, current_b, drop_b, ripple_now))
        else:
            load.append(0.0)

        boosted = vdd if t < PUMP_START else 4.8 - 1.8 * math.exp(-(t - PUMP_START) / 1e-6)
        loaded = a_start <= t < b_stop
        vhv.append(boosted - (0.05 if t >= b_start else 0.0) + (0.1 if light else 0.0) + (0.03 * ripple_now if loaded else 0.0))

        # vsw is lowest under 100 Ohm, which must not count
        heavy = phases[0] if lower_vsw == "a" else phases[1]
        heavy_start = heavy[0] + LOW_LOAD_SPAN + LOAD_RAMP
        if tail_stop <= t < release + 0.3e-6:
            vsw.append(2.30)
        elif not on:
            vsw.append(0.0)
        elif heavy_start <= t < heavy[1] + 1e-6:
            vsw.append(2.08 - 0.04 * (t - heavy_start) / HIGH_LOAD_SPAN + 0.1 * ripple_now)
        else:
            vsw.append((2.0 if light else 2.10) + 0.1 * ripple_now)

        samples = round((t - PUMP_START) / HV_STEP) % round(PUMP_PERIOD / HV_STEP)
        ph1.append(vdd if switching and on and samples < PUMP_PERIOD / HV_STEP / 2 else 0.0)

    return {
        "time": times,
        "iload": load,
        "vhv": vhv,
        "vsw": vsw,
        "ph1": ph1,
        "rload": piecewise(times, points),
        "isupply": supply,
        "sig_pump_en": soft_square(times, PUMP_START, tail_stop, vddd, ramp),
        "sig_hv_en": soft_square(times, PUMP_START, release, vddd, ramp),
        "sig_p1": highest(soft_square(times, 9e-6, a_stop, vddd, ramp), soft_square(times, b_stop, tail_stop, vddd, ramp)),
        "sig_p2": soft_square(times, a_stop, b_stop, vddd, ramp),
        "sig_n1": highest(soft_square(times, -1, a_start, vddd, ramp), soft_square(times, b_start, 1, vddd, ramp)),
        "sig_n2": highest(soft_square(times, -1, 9e-6, vddd, ramp), soft_square(times, a_start, b_start, vddd, ramp),
                          soft_square(times, tail_stop, 1, vddd, ramp)),
    }


# vsw's last whole period under 3.5 kOhm centres half a period and half a step
# before the phase ends
LOWEST_VSW = 2.08 - 0.04 * (HIGH_LOAD_SPAN - PUMP_PERIOD / 2 - HV_STEP / 2) / HIGH_LOAD_SPAN


@pytest.fixture(scope="module")
def hv_nominal():
    return hv_table()


def test_hv_known_figures():
    figures = measure.high_compliance(hv_table(current_a=0.9e-3, drop_a=0.01, drop_b=0.005), 1.2)
    assert figures["hv_compliance_pct"] == pytest.approx(1.0, abs=1e-3)
    # 4.8 V less 1.8 V e^(-t / 1 us) reaches 98 % of 4.8 V after ln(18.75) us
    assert figures["pump_settle_us"] == pytest.approx(math.log(18.75), abs=1e-3)
    assert figures["vsw_loaded_v"] == pytest.approx(LOWEST_VSW, abs=1e-5)
    assert figures["vhv_loaded_a_v"] == pytest.approx(4.8, abs=1e-5)
    assert figures["vhv_loaded_b_v"] == pytest.approx(4.75, abs=1e-5)
    assert figures["vsw_unloaded_v"] == pytest.approx(2.30, abs=1e-6)
    assert figures["vsw_drop_v"] == pytest.approx(2.30 - LOWEST_VSW, abs=1e-5)


def test_hv_vsw_drop_needs_the_drain():
    with pytest.raises(measure.DataError, match="less than 100 ns"):
        measure.high_compliance(hv_table(drain=60e-9), 1.2)
    table = hv_table()
    table["sig_hv_en"] = soft_square(table["time"], PUMP_START, 1.0, 1.2, 5 * HV_STEP)
    with pytest.raises(measure.DataError, match="hv_en does not fall"):
        measure.high_compliance(table, 1.2)


def test_hv_worse_phase_in_both_orders():
    for drop_a, drop_b, expected in ((0.01, 0.005, 1.0), (0.005, 0.01, 1.0), (0.003, 0.02, 2.0), (-0.02, 0.001, 2.0)):
        figures = measure.high_compliance(hv_table(drop_a=drop_a, drop_b=drop_b), 1.2)
        assert figures["hv_compliance_pct"] == pytest.approx(expected, abs=1e-3)


def test_hv_lowest_vsw_in_both_phases():
    for phase in ("a", "b"):
        figures = measure.high_compliance(hv_table(lower_vsw=phase), 1.2)
        assert figures["vsw_loaded_v"] == pytest.approx(LOWEST_VSW, abs=1e-5)


def test_hv_current_is_averaged_over_whole_periods():
    # a 20 % ripple cancels only over whole pump periods, and the segments are
    # not a whole number of them
    for ripple in ((0.2e-3, 0.0), (0.0, 0.2e-3)):
        assert measure.high_compliance(hv_table(ripple=ripple), 1.2)["hv_compliance_pct"] == pytest.approx(0.0, abs=1e-4)


def test_hv_recovery_is_left_out():
    for recovery in ((0.1, 0.5), (0.5, 0.1)):
        assert measure.high_compliance(hv_table(recovery=recovery), 1.2)["hv_compliance_pct"] == pytest.approx(0.0, abs=1e-4)


def test_hv_wrong_sign_fails():
    with pytest.raises(measure.DataError, match="no current"):
        measure.high_compliance(hv_table(sign_b=1.0), 1.2)


def test_hv_stopped_pump_fails():
    with pytest.raises(measure.DataError, match="never switches"):
        measure.high_compliance(hv_table(switching=False), 1.2)


def test_hv_ripple_and_supply_peak_known():
    figures = measure.high_compliance(hv_table(), 1.2)
    # a sine of 0.2 mA amplitude, sampled at its peaks
    assert figures["iload_ripple_pp_ua"] == pytest.approx(400.0, abs=0.01)
    assert figures["supply_peak_ma"] == pytest.approx(30.0, abs=1e-6)


def test_hv_ripple_and_supply_peak_worse_in_both_orders():
    for ripple in ((0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)):
        assert measure.high_compliance(hv_table(ripple=ripple), 1.2)["iload_ripple_pp_ua"] == pytest.approx(600.0, abs=0.01)
    for peaks in ((12e-3, 21e-3), (21e-3, 12e-3)):
        assert measure.high_compliance(hv_table(supply_peaks=peaks), 1.2)["supply_peak_ma"] == pytest.approx(21.0, abs=1e-6)


def test_hv_ripple_of_phase_b_counts_in_full():
    # phase B's current is negative, so a ripple of its own must not cancel
    table = hv_table(ripple=(0.0, 0.0))
    table["iload"] = [value + (50e-6 * math.sin(2 * math.pi * (t - PUMP_START) / PUMP_PERIOD) if 20e-6 <= t < 25e-6 else 0.0)
                      for t, value in zip(table["time"], table["iload"])]
    assert measure.high_compliance(table, 1.2)["iload_ripple_pp_ua"] == pytest.approx(100.0, abs=0.01)


def test_hv_points_per_us_over_the_pumping_window():
    # one sample every 5 ns from pump_en up at 1 us to down at 27 us
    assert measure.high_compliance(hv_table(), 1.2)["points_per_us"] == pytest.approx(5201 / 26, abs=1e-6)
    times = [k * 1e-9 for k in range(1000)] + [1e-6 + k * 4e-9 for k in range(1, 500)]
    assert measure.points_per_us(times, 0.5e-6, 1.5e-6) == pytest.approx(625.0, abs=1.0)
    assert measure.points_per_us(times, 1.2e-6, 1.6e-6) == pytest.approx(250.0, abs=3.0)
    with pytest.raises(measure.DataError, match="empty"):
        measure.points_per_us(times, 1.5e-6, 0.5e-6)


def test_hv_pump_that_never_stops_fails(hv_nominal):
    table = dict(hv_nominal)
    table["sig_pump_en"] = soft_square(table["time"], PUMP_START, 1.0, 1.2, 5 * HV_STEP)
    with pytest.raises(measure.DataError, match="does not fall"):
        measure.high_compliance(table, 1.2)


def test_hv_missing_columns_fail(hv_nominal):
    for name in ("iload", "vsw", "vhv", "ph1", "rload", "isupply", "sig_pump_en", "sig_hv_en", "sig_n1"):
        table = dict(hv_nominal)
        del table[name]
        with pytest.raises(measure.DataError, match=name):
            measure.high_compliance(table, 1.2)


@pytest.mark.parametrize("phase", [0, 1])
def test_hv_phase_without_high_load_fails(phase):
    loads = list(NOMINAL_LOADS)
    loads[phase] = (100.0, 100.0)
    with pytest.raises(measure.DataError, match="does not change"):
        measure.high_compliance(hv_table(loads=loads), 1.2)


@pytest.mark.parametrize("phase", [0, 1])
def test_hv_loads_in_the_wrong_order_fail(phase):
    loads = list(NOMINAL_LOADS)
    loads[phase] = (3.5e3, 100.0)
    with pytest.raises(measure.DataError, match="before the low load"):
        measure.high_compliance(hv_table(loads=loads), 1.2)


def test_hv_second_high_load_fails(hv_nominal):
    table = dict(hv_nominal)
    table["rload"] = [3.5e3 if 14.5e-6 <= t < 15e-6 else value for t, value in zip(table["time"], table["rload"])]
    with pytest.raises(measure.DataError, match="not one each"):
        measure.high_compliance(table, 1.2)


def test_hv_vhv_settling_late_or_before_the_pump(hv_nominal):
    table = dict(hv_nominal)
    table["vhv"] = [3.0 if t < 15e-6 else 4.8 for t in table["time"]]
    assert measure.high_compliance(table, 1.2)["pump_settle_us"] == pytest.approx(14.0, abs=0.01)
    table["vhv"] = [4.8] * len(table["time"])
    with pytest.raises(measure.DataError, match="already"):
        measure.high_compliance(table, 1.2)


def test_hv_command_line(tmp_path, capsys):
    path = write_table(tmp_path / "hv.txt", hv_table(drop_a=0.01))
    assert measure.main(["hv", path, "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "hv_compliance_pct = 1\n" in printed and "pump_settle_us = 2.93" in printed
    assert "supply_peak_ma = 30\n" in printed and "iload_ripple_pp_ua = 400" in printed
    assert all(len(line.split(" = ")) == 2 for line in printed.splitlines())
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 24817\nAccepted timepoints = 7512\nTotal analysis time (seconds) = 212.5\n")
    assert measure.main(["hv", path, "1.2", str(log)]) == 0
    assert "traniter = 24817\n" in capsys.readouterr().out
    for arguments in (["hv", path], ["hv", path, "volts"], ["hv", path, "0"],
                      ["hv", os.path.join(CASES, "garbled_nan.txt"), "1.2"],
                      ["hv", os.path.join(CASES, "no_such_file.txt"), "1.2"],
                      ["hv", path, "1.2", str(tmp_path / "no.log")]):
        assert measure.main(arguments) == 1
        assert capsys.readouterr().err.startswith("error: ")


def stress_table(current_b=0.99e-3, normal_b=0.98e-3, late_a=0.0, reset_at=41e-6, hv_until=21.5e-6, hv_from=35e-6):
    """An HV pulse, a normal pulse right after it, then an HV pulse cut by a reset in its phase A.
    The HV pulse has 1 uA in park1 before it, 2 uA in park1 after it and 10 uA in off after
    that; phase A lasts 5 us in the HV pulse and 3 us in the normal one, at 1 mA."""
    step = 10e-9
    times = [k * step for k in range(4500)]
    ramp = 2 * step

    def high(*spans):
        return highest(*(soft_square(times, start, stop, ramp=ramp) for start, stop in spans))

    table = {
        "time": times,
        "sig_p1": high((2e-6, 12e-6 + late_a), (18e-6, 20e-6), (23e-6, 28e-6), (32e-6, 33e-6), (37e-6, reset_at)),
        "sig_p2": high((12e-6, 18e-6), (28e-6, 32e-6)),
        "sig_n1": high((-1, 7e-6), (13e-6, 25e-6), (29e-6, 39e-6), (reset_at, 1)),
        "sig_n2": high((-1, 2e-6), (7e-6, 13e-6), (20e-6, 23e-6), (25e-6, 29e-6), (33e-6, 37e-6), (39e-6, 1)),
        "sig_hv_en": high((1e-6, hv_until), (hv_from, reset_at)),
        "sig_rst_n": high((-1, reset_at), (reset_at + 1e-6, 1)),
    }

    def current(t):
        if 2e-6 <= t < 7e-6:
            return 1e-6
        if 7e-6 <= t < 12e-6 or 25e-6 <= t < 28e-6 or 39e-6 <= t < reset_at:
            return 1e-3
        if 13e-6 <= t < 18e-6:
            return -current_b
        if 18e-6 <= t < 20e-6:
            return 2e-6
        if 20.5e-6 <= t < 22e-6:
            return 10e-6
        if 29e-6 <= t < 32e-6:
            return -normal_b
        return 0.0

    table["iload"] = [current(t) for t in times]
    return table


def test_hvstress_known_charge_and_lengths():
    # HV pulse: 10 uA less in phase B over 5 us, 5 pC in park1 before and 4 pC after;
    # normal pulse: 20 uA less in phase B over 3 us
    figures = measure.hv_stress(stress_table(), 1.2)
    assert figures["hv_net_charge_hv_pc"] == pytest.approx(59.0, abs=0.02)
    assert figures["hv_net_charge_normal_pc"] == pytest.approx(60.0, abs=0.02)
    assert figures["hv_net_charge_pc"] == pytest.approx(60.0, abs=0.02)
    assert figures["phase_a_ns"] == pytest.approx(5000, abs=1e-3)
    assert figures["phase_b_ns"] == pytest.approx(5000, abs=1e-3)
    assert figures["normal_phase_a_ns"] == pytest.approx(3000, abs=1e-3)
    assert figures["normal_phase_b_ns"] == pytest.approx(3000, abs=1e-3)
    assert measure.hv_stress(stress_table(current_b=1.01e-3), 1.2)["hv_net_charge_hv_pc"] == pytest.approx(41.0, abs=0.02)


def test_hvstress_worse_pulse_in_both_orders():
    assert measure.hv_stress(stress_table(current_b=0.97e-3, normal_b=1e-3), 1.2)["hv_net_charge_pc"] == pytest.approx(159.0, abs=0.02)
    assert measure.hv_stress(stress_table(current_b=1e-3, normal_b=0.95e-3), 1.2)["hv_net_charge_pc"] == pytest.approx(150.0, abs=0.02)


def test_hvstress_phase_lengths():
    assert measure.hv_stress(stress_table(late_a=1.5e-9), 1.2)["phase_a_ns"] == pytest.approx(5001.5, abs=1e-3)
    with pytest.raises(measure.DataError, match="phase A lasts"):
        measure.hv_stress(stress_table(late_a=3e-9), 1.2)


@pytest.mark.parametrize("reset_at, message", [(10e-6, "whole pulses"), (27e-6, "whole pulses"), (38e-6, "cuts no phase A")])
def test_hvstress_reset_in_the_wrong_place_fails(reset_at, message):
    with pytest.raises(measure.DataError, match=message):
        measure.hv_stress(stress_table(reset_at=reset_at), 1.2)


def test_hvstress_modes_of_the_pulses():
    with pytest.raises(measure.DataError, match="not high through the first"):
        measure.hv_stress(stress_table(hv_until=15e-6), 1.2)
    with pytest.raises(measure.DataError, match="high in the second"):
        measure.hv_stress(stress_table(hv_until=24e-6), 1.2)
    with pytest.raises(measure.DataError, match="low when the reset"):
        measure.hv_stress(stress_table(hv_from=42e-6), 1.2)


def test_hvstress_command_line(tmp_path, capsys):
    path = write_table(tmp_path / "hvstress.txt", stress_table())
    assert measure.main(["hvstress", path, "1.2"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("hv_net_charge_pc = ")[1].split()[0]) == pytest.approx(60.0, abs=0.02)
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 21034\nAccepted timepoints = 6000\nTotal analysis time (seconds) = 150\n")
    assert measure.main(["hvstress", path, "1.2", str(log)]) == 0
    assert "traniter = 21034\n" in capsys.readouterr().out
    for name in ("sig_rst_n", "sig_hv_en", "iload"):
        table = stress_table()
        del table[name]
        assert measure.main(["hvstress", write_table(tmp_path / f"no_{name}.txt", table), "1.2"]) == 1
        assert capsys.readouterr().err.startswith("error: ")
    for arguments in (["hvstress", path], ["hvstress", os.path.join(CASES, "garbled_short_row.txt"), "1.2"]):
        assert measure.main(arguments) == 1
        assert capsys.readouterr().err.startswith("error: ")


def hvpulse_table(**changes):
    table = startup_table(width=5e-6, **changes)
    table["vhv"] = [5.5 if 60e-6 <= t < 85e-6 else 3.3 for t in table["time"]]
    return table


def test_hvpulse_known_figures():
    figures = measure.hv_pulse(hvpulse_table(), 1.2)
    assert figures["hv_fs_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["hv_net_charge_pc"] == pytest.approx(0, abs=1e-3)
    assert figures["phase_a_ns"] == pytest.approx(5000, abs=1e-3)
    assert figures["phase_b_ns"] == pytest.approx(5000, abs=1e-3)
    assert figures["vhv_loaded_v"] == pytest.approx(5.5)
    # phase B 1 % weak over 5 us leaves 50.4 pC
    figures = measure.hv_pulse(hvpulse_table(phase_b=0.99 * 1.008e-3), 1.2)
    assert figures["hv_net_charge_pc"] == pytest.approx(50.4, abs=0.01)


def test_hvpulse_worse_phase_in_both_orders():
    assert measure.hv_pulse(hvpulse_table(phase_a=0.99 * 1.008e-3), 1.2)["hv_fs_error_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert measure.hv_pulse(hvpulse_table(phase_b=0.99 * 1.008e-3), 1.2)["hv_fs_error_pct"] == pytest.approx(-1.0, abs=1e-6)
    figures = measure.hv_pulse(hvpulse_table(phase_a=1.015 * 1.008e-3, phase_b=0.99 * 1.008e-3), 1.2)
    assert figures["hv_fs_error_pct"] == pytest.approx(1.5, abs=1e-6)


def test_hvpulse_unequal_phases_fail():
    with pytest.raises(measure.DataError, match="phase A lasts"):
        measure.hv_pulse(hvpulse_table(late_b=2.5e-9), 1.2)


def test_hvpulse_command_line(tmp_path, capsys):
    path = write_table(tmp_path / "hvpulse.txt", hvpulse_table())
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 98765\nAccepted timepoints = 7512\nTotal analysis time (seconds) = 123.5\n")
    assert measure.main(["hvpulse", path, "1.2", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "cpu_s = 123.5\n" in printed and "timepoints = 7512\n" in printed and "hv_fs_error_pct = " in printed
    assert "traniter = 98765\n" in printed
    table = hvpulse_table()
    del table["vhv"]
    for arguments in (["hvpulse", path], ["hvpulse", write_table(tmp_path / "novhv.txt", table), "1.2"],
                      ["hvpulse", path, "1.2", str(tmp_path / "no.log")]):
        assert measure.main(arguments) == 1
        assert capsys.readouterr().err.startswith("error: ")
