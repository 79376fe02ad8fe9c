"""Readers of the datasheet's plot script on small files with known contents."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_columns_read_back(tmp_path):
    path = write(tmp_path, "gain.txt", " frequency gain\n 2.3e9 21.5\n 2.4e9 -22.75\n")
    frequency, gain = plots.read_columns(path, ("frequency", "gain"), 2)
    assert frequency == [2.3e9, 2.4e9]
    assert gain == [21.5, -22.75]


@pytest.mark.parametrize("text", [
    " frequency gain\n 2.3e9 21.5\n 2.4e9 oops\n",
    " frequency gain\n 2.3e9 21.5\n 2.4e9\n",
    " frequency gain\n 2.3e9 nan\n",
    " frequency nf\n 2.3e9 21.5\n",
    " frequency gain\n",
    "",
])
def test_garbled_columns_fail(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_columns(write(tmp_path, "gain.txt", text), ("frequency", "gain"))


def test_row_count_is_held(tmp_path):
    path = write(tmp_path, "gain.txt", " frequency gain\n 2.3e9 21.5\n")
    with pytest.raises(plots.PlotError, match="1 rows, not 61"):
        plots.read_columns(path, ("frequency", "gain"), 61)


def test_missing_files_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_columns(tmp_path / "absent.txt", ("frequency", "gain"))
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(tmp_path / "values.csv")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_smith(tmp_path / "smith.csv")


def test_worst_of_each_row(tmp_path):
    for first, second in (("2.5", "3.1"), ("3.1", "2.5")):
        path = write(tmp_path, "values.csv",
                     f"row,where,value,unit,netlist\nnf,tt,{first},dB,schematic\nnf,tt,{second},dB,schematic\n")
        values = plots.read_values(path)
        assert plots.worst(values, "nf", "tt", max) == 3.1
        assert plots.worst(values, "nf", "tt", min) == 2.5
    with pytest.raises(plots.PlotError, match="no nf at ss_hot"):
        plots.worst(values, "nf", "ss_hot", max)


def test_unmeasured_value_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nnf,tt,,dB,schematic\n")
    with pytest.raises(plots.PlotError, match="reads ''"):
        plots.read_values(path)


def test_smith_points_are_counted(tmp_path):
    lines = ["kind,index,gamma_real,gamma_imag,nf_db"]
    lines += [f"state,{n},0.1,-0.{n + 1},3.0" for n in range(6)]
    lines += ["reference,0,-0.15,-0.44,2.3", "extracted,0,-0.15,-0.44,2.3"]
    lines += [f"grid,{n},0.0,-0.3,2.5" for n in range(1, 50)]
    points = plots.read_smith(write(tmp_path, "smith.csv", "\n".join(lines) + "\n"))
    assert points["state"][5] == complex(0.1, -0.6)
    assert len(points["grid"]) == 49
    with pytest.raises(plots.PlotError, match="48 grid points"):
        plots.read_smith(write(tmp_path, "smith.csv", "\n".join(lines[:-1]) + "\n"))


def test_hull_drops_inner_points():
    square = [(0, 0), (1, 0), (1, 1), (0, 1)]
    assert sorted(plots.hull(square + [(0.5, 0.5), (0.2, 0.7)])) == sorted(square)
