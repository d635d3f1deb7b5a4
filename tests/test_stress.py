# ------------------------------------------------------------------------------
# test_stress.py    Known answers for the voltage-stress scan
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "stress_run.sp")
CELLS = os.path.join(CASES, "stress_cells.spice")

# ---------------------------------------------------------------- raw files

# Every node that the case's devices touch, at rest: no pair above 3.3 V.
REST = {
    "vdd": 3.3, "vhv": 3.3, "in": 0.0, "out": 0.0, "well": 0.0,
    "xdut.mid": 3.3, "xdut.low": 0.0, "xdut.xinv.n1": 0.0,
    "xdut.xinv.pw": 0.0, "xdut.xinv.nw": 3.3,
}
POINTS = 11
STEP = 1e-9


def waveforms(excursions=(), drop=()):
    """Node voltages at rest, with (node, point, volts) excursions, as ordered (name, column) pairs."""
    columns = {node: np.full(POINTS, volts) for node, volts in REST.items() if node not in drop}
    for node, point, volts in excursions:
        columns[node][point] = volts
    return [(f"v({node})", column) for node, column in columns.items()]


def write_raw(path, vectors, binary=True, flags="real", points=None, tail=b""):
    names = [("time", "time")] + [(name, "voltage") for name, _ in vectors]
    rows = np.column_stack([np.arange(POINTS) * STEP] + [column for _, column in vectors])
    header = "".join([
        "Title: * stress case\n",
        "Date: Mon Jan  1 00:00:00  2024\n",
        "Plotname: Transient Analysis\n",
        f"Flags: {flags}\n",
        f"No. Variables: {len(names)}\n",
        f"No. Points: {POINTS if points is None else points}\n",
        "Variables:\n",
    ] + [f"\t{k}\t{name}\t{kind}\n" for k, (name, kind) in enumerate(names)])
    if binary:
        body = b"Binary:\n" + rows.astype("<f8").tobytes()
    else:
        lines = ["Values:\n"]
        for k, row in enumerate(rows):
            lines.append(f" {k}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n")
        body = "".join(lines).encode()
    with open(path, "wb") as handle:
        handle.write(header.encode() + body + tail)
    return str(path)


def run_scan(tmp_path, excursions=(), binary=True, scopes=(), drop=()):
    raw = write_raw(tmp_path / ("case.raw" if binary else "case_ascii.raw"), waveforms(excursions, drop), binary)
    return stress.scan(raw, [RUN, CELLS], scopes)


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("binary", [True, False])
def test_rest_is_below_the_limit(tmp_path, binary):
    worst = run_scan(tmp_path, binary=binary)
    assert worst["ratio"] == pytest.approx(3.3 / 3.6)
    assert worst["device"] == "xdut.xinv.xmn" and worst["pair"] == "d-g"


@pytest.mark.parametrize("binary", [True, False])
def test_source_pulled_below_ground_two_levels_down(tmp_path, binary):
    # n1 at -1 V puts 4.3 V from drain to source of xmn, at 3 ns
    worst = run_scan(tmp_path, [("xdut.xinv.n1", 3, -1.0)], binary)
    assert worst["device"] == "xdut.xinv.xmn" and worst["pair"] == "d-s"
    assert worst["volts"] == pytest.approx(4.3)
    assert worst["ratio"] == pytest.approx(4.3 / 3.6)
    assert worst["at"] == pytest.approx(3e-9)
    assert worst["signed"] > 0


def test_worse_device_in_both_orders(tmp_path):
    # vhv at 4.5 V stresses xps drain to source; n1 at -1.0 or -1.5 V stresses xmn
    worst = run_scan(tmp_path, [("xdut.xinv.n1", 3, -1.0), ("vhv", 6, 4.5)])
    assert (worst["device"], worst["pair"]) == ("xdut.xps", "d-s")
    assert worst["volts"] == pytest.approx(4.5) and worst["signed"] < 0 and worst["at"] == pytest.approx(6e-9)
    worst = run_scan(tmp_path, [("xdut.xinv.n1", 3, -1.5), ("vhv", 6, 4.5)])
    assert (worst["device"], worst["pair"]) == ("xdut.xinv.xmn", "d-s")
    assert worst["volts"] == pytest.approx(4.8)


def test_worse_device_in_both_netlist_orders(tmp_path):
    # xps moved ahead of xinv, which holds xmn
    moved = tmp_path / "cells.spice"
    lines = open(CELLS).read().splitlines()
    pmos = next(line for line in lines if line.startswith("xps "))
    lines.remove(pmos)
    lines.insert(lines.index(".subckt stress_stage vdd vss vhv in out") + 1, pmos)
    moved.write_text("\n".join(lines) + "\n")
    for n1, device in ((-1.0, "xdut.xps"), (-1.5, "xdut.xinv.xmn")):
        raw = write_raw(tmp_path / "case.raw", waveforms([("xdut.xinv.n1", 3, n1), ("vhv", 6, 4.5)]))
        for cells in (CELLS, str(moved)):
            worst = stress.scan(raw, [RUN, cells])
            assert (worst["device"], worst["pair"]) == (device, "d-s")


def test_isolation_against_the_substrate_has_its_own_limit(tmp_path):
    # nwell at 11.5 V over the substrate, isolated well 2.5 V below it
    worst = run_scan(tmp_path, [("xdut.xinv.nw", 8, 11.5), ("xdut.xinv.pw", 8, 9.0)])
    assert (worst["device"], worst["pair"]) == ("xdut.xinv.xiso", "nwell-bn")
    assert worst["ratio"] == pytest.approx(11.5 / 10.8)
    # the same well 4 V above its isolated p-well breaks the 3.6 V limit instead
    worst = run_scan(tmp_path, [("xdut.xinv.nw", 8, 11.5), ("xdut.xinv.pw", 8, 7.5)])
    assert (worst["device"], worst["pair"]) == ("xdut.xinv.xiso", "isosub-nwell")
    assert worst["ratio"] == pytest.approx(4.0 / 3.6)


def test_pmos_well_against_the_substrate(tmp_path):
    # every terminal of xtap on one net at 11 V: only its well to substrate counts
    worst = run_scan(tmp_path, [("well", 9, 11.0)])
    assert (worst["device"], worst["pair"]) == ("xtap", "b-substrate")
    assert worst["ratio"] == pytest.approx(11.0 / 10.8)


def test_scope_limits_the_devices(tmp_path):
    excursions = [("xdut.xinv.n1", 3, -1.0), ("vhv", 6, 4.5)]
    worst = run_scan(tmp_path, excursions, scopes=["xdut.xinv"])
    assert worst["device"] == "xdut.xinv.xmn" and worst["volts"] == pytest.approx(4.3)
    assert worst["low_voltage"] == 1
    assert run_scan(tmp_path, excursions)["low_voltage"] == 2
    assert run_scan(tmp_path, excursions, scopes=["xref"])["devices"] == 1


def test_scope_without_devices_fails(tmp_path):
    with pytest.raises(stress.DataError):
        run_scan(tmp_path, scopes=["xnothing"])


def test_missing_node_fails_unless_out_of_scope(tmp_path):
    with pytest.raises(stress.DataError, match="xdut.xinv.n1"):
        run_scan(tmp_path, drop=["xdut.xinv.n1"])
    assert run_scan(tmp_path, drop=["xdut.xinv.n1"], scopes=["xref"])["devices"] == 1


# ---------------------------------------------------------------- files

def test_command_line_figures(tmp_path, capsys):
    raw = write_raw(tmp_path / "case.raw", waveforms([("xdut.xinv.n1", 3, -1.0)]))
    assert stress.main([raw, RUN, CELLS]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = [line for line in printed if " = " in line]
    assert figures == ["stress_ratio = 1.19444", "stress_volts = 4.3"]
    assert any("xdut.xinv.xmn d-s" in line for line in printed)
    assert any("left out 2 sg13_lv devices" in line for line in printed)
    assert stress.main([raw, RUN, CELLS, "--prefix", "stress_hv", "--scope", "xref"]) == 0
    printed = capsys.readouterr().out
    assert "stress_hv_ratio = 0.916667\n" in printed and "stress_hv_volts = 3.3\n" in printed


def test_command_line_missing_node_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "case.raw", waveforms(drop=["vhv"]))
    assert stress.main([raw, RUN, CELLS]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: ") and "vhv" in captured.err and " = " not in captured.out


def garbled(tmp_path, kind):
    path = tmp_path / f"{kind}.raw"
    vectors = waveforms()
    if kind == "truncated":
        write_raw(path, vectors)
        path.write_bytes(path.read_bytes()[:-12])
    elif kind == "text":
        path.write_text("this is no raw file\n")
    elif kind == "complex":
        write_raw(path, vectors, flags="complex")
    elif kind == "points":
        write_raw(path, vectors, binary=False, points=POINTS + 1)
    elif kind == "word":
        write_raw(path, vectors, binary=False)
        path.write_text(path.read_text().replace("3.300000000000000e+00", "3.3e+zz", 1))
    elif kind == "second_plot":
        write_raw(path, vectors, tail=b"Title: * another\n")
    elif kind == "empty":
        path.write_bytes(b"")
    return str(path)


@pytest.mark.parametrize("kind", ["truncated", "text", "complex", "points", "word", "second_plot", "empty"])
def test_garbled_raw_fails(tmp_path, kind, capsys):
    assert stress.main([garbled(tmp_path, kind), RUN, CELLS]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_missing_files_fail(tmp_path, capsys):
    raw = write_raw(tmp_path / "case.raw", waveforms())
    assert stress.main([str(tmp_path / "no.raw"), RUN, CELLS]) == 1
    assert stress.main([raw, str(tmp_path / "no_run.sp"), CELLS]) == 1
    assert stress.main([raw, RUN, str(tmp_path / "no_cells.spice")]) == 1
    assert capsys.readouterr().err.count("error: ") == 3


def test_netlist_errors_fail(tmp_path):
    raw = write_raw(tmp_path / "case.raw", waveforms())
    cells = tmp_path / "cells.spice"
    cells.write_text(open(CELLS).read().replace("xinv vdd vss in mid stress_inv", "xinv vdd vss in stress_inv"))
    with pytest.raises(stress.DataError, match="ports"):
        stress.scan(raw, [RUN, str(cells)])
    cells.write_text(open(CELLS).read().replace(".ends stress_stage\n", ""))
    with pytest.raises(stress.DataError, match="no .ends"):
        stress.scan(raw, [RUN, str(cells)])
    cells.write_text(open(CELLS).read().replace("xmp y a vdd vdd sg13_hv_pmos", "xmp y a vdd sg13_hv_pmos"))
    with pytest.raises(stress.DataError, match="terminals"):
        stress.scan(raw, [RUN, str(cells)])


def test_reads_what_ngspice_writes(tmp_path):
    # a divider two levels down, written by ngspice itself in both formats
    deck = tmp_path / "divider.sp"
    deck.write_text("\n".join([
        "* divider",
        ".subckt half a b",
        "r1 a mid 1k",
        "r2 mid b 1k",
        ".ends",
        ".subckt outer p q",
        "xi p q half",
        ".ends",
        "v1 top 0 pwl(0 0 1u 2)",
        "xo top 0 outer",
        ".control",
        "set num_threads=1",
        "tran 0.1u 1u",
        "write binary.raw v(top) v(xo.xi.mid)",
        "set filetype=ascii",
        "write ascii.raw v(top) v(xo.xi.mid)",
        ".endc",
        ".end",
    ]) + "\n")
    assert shutil.which("ngspice"), "ngspice is needed to check the raw reader"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    for name in ("binary.raw", "ascii.raw"):
        variables, values = stress.read_raw(str(tmp_path / name))
        voltages = stress.node_voltages(variables, values)
        assert variables[0] == ("time", "time") and set(voltages) == {"top", "xo.xi.mid"}
        assert values.shape[0] > 10
        assert np.allclose(voltages["top"], 2 * values[:, 0] / 1e-6, atol=1e-9)
        assert np.allclose(voltages["xo.xi.mid"], voltages["top"] / 2, atol=1e-9)
