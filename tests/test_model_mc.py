# ------------------------------------------------------------------------------
# test_model_mc.py    Known answers for the model's Monte Carlo inputs
# ------------------------------------------------------------------------------

import os
import random
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))
import model_mc  # noqa: E402
from measure import DataError  # noqa: E402

ROUND = os.path.join(HERE, "cases", "model_round.params")

LOG = """search step 0: trim 16, replica 63.9334 uA, kept 0
search step 1: trim 8, replica 56.1965 uA, kept 1
search step 2: trim 12, replica 59.9969 uA, kept 1
search step 3: trim 14, replica 61.9159 uA, kept 1
search step 4: trim 15, replica 62.8717 uA, kept 1
cal_trim = 15
cal_full_scale_ma = 1.0133
cal_error_pct = 0.526271
"""


def values_csv(path, row, values, other=()):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},tt sample {k + 1},{value},%,schematic" for k, value in enumerate(values)]
    lines += [f"{name},tt,{value},%,schematic" for name, value in other]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_read_parameters():
    found = model_mc.read_parameters(ROUND)
    assert found["mirror_gain"] == 100
    assert found["gate_tau"] == pytest.approx(100e-9)
    assert len(found) == 22


@pytest.mark.parametrize("change", ["knee_r 100\nknee_r 100", "knee_r fast", "knee_r 1 2", ""])
def test_read_parameters_refuses_a_garbled_file(tmp_path, change):
    text = open(ROUND).read().replace("knee_r          100\n", change + "\n" if change else "")
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(DataError):
        model_mc.read_parameters(str(path))
    with pytest.raises(DataError):
        model_mc.read_parameters(str(tmp_path / "absent.params"))


def test_sample_values_in_sample_order(tmp_path):
    values = [0.1 * k for k in range(30)]
    path = values_csv(tmp_path / "values.csv", "trim_steps", values[::-1], other=[("trim_span_up", 22.0)])
    assert model_mc.sample_values(path, "trim_steps") == pytest.approx(values[::-1])


def test_sample_values_needs_thirty_numbers(tmp_path):
    with pytest.raises(DataError):
        model_mc.sample_values(values_csv(tmp_path / "short.csv", "trim_steps", [0.1] * 29), "trim_steps")
    with pytest.raises(DataError):
        model_mc.sample_values(values_csv(tmp_path / "text.csv", "trim_steps", ["x"] * 30), "trim_steps")


def test_replica_ratio_from_a_log():
    parameters = model_mc.read_parameters(ROUND)
    # trim 15 is 65 units, with the half unit 65.5
    expected = 62.8717e-6 / (1.0133e-3 * 65 / 65.5)
    assert model_mc.replica_ratio(LOG, parameters) == pytest.approx(expected, rel=1e-9)


def test_replica_ratio_needs_the_final_code_kept():
    parameters = model_mc.read_parameters(ROUND)
    with pytest.raises(DataError):
        model_mc.replica_ratio(LOG.replace("kept 1\ncal_trim", "kept 0\ncal_trim"), parameters)
    with pytest.raises(DataError):
        model_mc.replica_ratio(LOG.replace("cal_full_scale_ma = 1.0133\n", ""), parameters)


def test_a_draw_without_mismatch_is_the_nominal():
    nominal = model_mc.read_parameters(ROUND)
    zero = {name: 0.0 for name in ("trim_unit", "dac_unit", "replica_ratio", "mirror_gain", "cmp_offset")}
    drawn = model_mc.draw_parameters(nominal, zero, random.Random(1))
    assert drawn == pytest.approx(nominal)


def test_draws_keep_63_dac_units_and_scale_with_sigma():
    nominal = model_mc.read_parameters(ROUND)
    sigmas = {"trim_unit": 0.02, "dac_unit": 0.01, "replica_ratio": 0.003, "mirror_gain": 0.0, "cmp_offset": 4e-9}
    rng = random.Random(7)
    draws = [model_mc.draw_parameters(nominal, sigmas, rng) for _ in range(2000)]
    assert all(sum(draw[f"dac_weight_{k}"] for k in range(6)) == pytest.approx(63) for draw in draws)
    ratios = [draw["replica_ratio"] / nominal["replica_ratio"] for draw in draws]
    assert model_mc.relative_sigma(ratios) == pytest.approx(0.003, rel=0.1)
    # sixteen units of 2 % each give 0.5 % on the MSB
    msb = [draw["trim_weight_4"] for draw in draws]
    assert model_mc.relative_sigma(msb) == pytest.approx(0.02 / 4, rel=0.1)


def test_trim_sigma_fit_recovers_a_known_sigma():
    nominal = model_mc.read_parameters(ROUND)
    target = model_mc.mean_step_error(nominal, 0.03, seed=5)
    assert model_mc.fit_trim_sigma(nominal, target, seed=5) == pytest.approx(0.03, rel=1e-3)
    assert model_mc.mean_step_error(nominal, 0.06, seed=5) > 1.5 * target
    with pytest.raises(DataError):
        model_mc.fit_trim_sigma(nominal, 50.0, seed=5)


def test_post_values_in_sample_order(tmp_path):
    for sample in range(1, 31):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "post.log").write_text(f"trim_step_error = 0.01\nfs_untrimmed_error_pct = {sample / 10}\n")
    assert model_mc.post_values(str(tmp_path), "fs_untrimmed_error_pct") == pytest.approx([k / 10 for k in range(1, 31)])
    (tmp_path / "tt_sample_7" / "post.log").write_text("fs_untrimmed_error_pct = nan\n")
    with pytest.raises(DataError):
        model_mc.post_values(str(tmp_path), "fs_untrimmed_error_pct")
    (tmp_path / "tt_sample_7" / "post.log").unlink()
    with pytest.raises(DataError):
        model_mc.post_values(str(tmp_path), "fs_untrimmed_error_pct")
