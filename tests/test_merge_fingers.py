# ------------------------------------------------------------------------------
# test_merge_fingers.py    Known answers for the finger merge
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import merge_fingers  # noqa: E402

HEADER = [
    "* cell, extracted by Magic",
    ".subckt cell d g s vss",
]

# Two fingers of one device, the second drawn the other way round, a fully
# shorted dummy, a device of the same size elsewhere and a capacitor.
NETLIST = HEADER + [
    "X0 d g s vss sg13_hv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=12u pre_layout=0",
    "X1 s g d vss sg13_hv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=1u l=12u pre_layout=0",
    "X2 vss vss vss vss sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=9u l=5u pre_layout=0",
    "X3 d g vss vss sg13_hv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=12u pre_layout=0",
    "Cw0 d vss 1.5e-15",
    ".ends cell",
]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    merged, removed, dropped = merge_fingers.merge(NETLIST)
    found = devices(merged)
    assert (removed, dropped) == (1, 1)
    assert len(found) == 2
    first = dict(word.split("=") for word in found[0][6:])
    assert found[0][1:5] == ["d", "g", "s", "vss"]
    assert float(first["w"]) == pytest.approx(2e-6)
    assert first["ng"] == "2"
    # drain areas follow the net, not the order of the terminals
    assert float(first["ad"]) == pytest.approx(0.2e-12 + 0.7e-12)
    assert float(first["as"]) == pytest.approx(0.3e-12 + 0.5e-12)
    assert float(first["ps"]) == pytest.approx(3e-6 + 5e-6)


def test_other_lines_are_kept_in_place():
    merged, _, _ = merge_fingers.merge(NETLIST)
    assert merged[:2] == HEADER
    assert "Cw0 d vss 1.5e-15" in merged
    assert merged[-1] == ".ends cell"


def test_single_device_is_written_unchanged_in_size():
    merged, _, _ = merge_fingers.merge(NETLIST)
    single = dict(word.split("=") for word in devices(merged)[1][6:])
    assert float(single["w"]) == pytest.approx(1e-6) and "ng" not in single


def test_unequal_widths_are_not_merged():
    lines = HEADER + [
        "X0 d g s vss sg13_hv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=12u",
        "X1 d g s vss sg13_hv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=2u l=12u",
    ]
    assert len(devices(merge_fingers.merge(lines)[0])) == 2


@pytest.mark.parametrize("line", [
    "X0 d g s vss sg13_hv_nmos ad=0.2p pd=2u as=0.3p ps=3u l=12u",
    "X0 d g s vss sg13_hv_nmos ad=0.2q pd=2u as=0.3p ps=3u w=1u l=12u",
    "X0 d g s vss sg13_hv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=12u ng=2",
    "X0 d g s vss sg13_hv_nmos ad pd=2u as=0.3p ps=3u w=1u l=12u",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEADER + [line])


def test_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(NETLIST) + "\n")
    target = tmp_path / "cell.merged.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    assert len(devices(target.read_text().splitlines())) == 2


def test_missing_or_empty_input_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
