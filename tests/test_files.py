"""Readers and command line on the files in tests/cases."""

import subprocess
import sys
from pathlib import Path

import pytest

from extractor import ExtractionError, read_bounds, read_readings, read_tables
from noise_model import TRUTH

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(readings, tables="typical.csv", bounds="bounds.toml", extra=()):
    command = [sys.executable, "-m", "extractor", str(CASES / readings), "--tables", str(CASES / tables),
               "--bounds", str(CASES / bounds), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def parse(output):
    figures = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unparsed line {line!r}"
        figures[name] = float(value)
    return figures


def test_command_line_recovers_parameters():
    done = run("readings_typical.csv")
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert set(figures) == {"fmin_db", "rn_ohm", "gopt_ms", "bopt_ms", "gamma_opt_mag", "gamma_opt_deg", "residual_db"}

    # Readings are written to 1e-6 dB, so agreement is to a few parts in 1e4.
    assert figures["fmin_db"] == pytest.approx(TRUTH.fmin_db, abs=2e-3)
    assert figures["rn_ohm"] == pytest.approx(TRUTH.rn, rel=1e-3)
    assert figures["gopt_ms"] == pytest.approx(TRUTH.gopt * 1e3, abs=0.01)
    assert figures["bopt_ms"] == pytest.approx(TRUTH.bopt * 1e3, abs=0.01)
    assert figures["gamma_opt_mag"] == pytest.approx(abs(TRUTH.gamma_opt), abs=1e-3)
    assert figures["gamma_opt_deg"] == pytest.approx(-61.03, abs=0.01)


REFUSED = {
    "readings_text.csv": "not a number",
    "readings_nan.csv": "not a finite number",
    "readings_repeat.csv": "repeated",
    "readings_unknown.csv": "not in the tables",
    "readings_no_nf_unit.csv": "column 'nf' has no unit",
    "readings_linear_column.csv": "unknown column 'nf_linear'",
    "readings_no_temp_unit.csv": "column 'temp' has no unit",
    "readings_missing_column.csv": "missing column 'temp_k'",
    "readings_three.csv": "at least 4",
    "readings_celsius.csv": "die temperature",
    "readings_mixed_temp.csv": "temp_k differs",
    "readings_linear_as_db.csv": "outside its window",
    "absent.csv": "cannot read",
}


@pytest.mark.parametrize("name", REFUSED)
def test_command_line_refuses(name):
    done = run(name)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "refused" in done.stderr and REFUSED[name] in done.stderr


def test_command_line_refuses_singular_tables():
    done = run("readings_typical.csv", tables="singular.csv")
    assert done.returncode == 1
    assert "condition number" in done.stderr


@pytest.mark.parametrize("tables, bounds", [("absent.csv", "bounds.toml"), ("typical.csv", "absent.toml")])
def test_command_line_refuses_missing_tables(tables, bounds):
    done = run("readings_typical.csv", tables=tables, bounds=bounds)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_readers():
    tables = read_tables(CASES / "typical.csv")
    assert sorted(tables) == [0, 1, 2, 3, 4, 5]
    assert tables[5].gs == 0.0307 and tables[5].bs == -0.0283 and tables[5].ga == 0.56
    bounds = read_bounds(CASES / "bounds.toml")
    assert bounds.window_temp_k == (253.0, 358.0) and bounds.window_low_db == (1.75, 1.82)
    assert bounds.window(305.5) == pytest.approx((1.785, 1.915))
    nf_db_by_state, temp_k = read_readings(CASES / "readings_typical.csv")
    assert temp_k == 300.0 and sorted(nf_db_by_state) == [0, 1, 2, 3, 4, 5]


@pytest.mark.parametrize(
    "text, message",
    [
        ("state,gs_s,bs_s,ga\n0,0.02,0.0,0.9\n", "missing column 'df_buffer'"),
        ("state,gs,bs_s,ga,df_buffer\n0,0.02,0.0,0.9,0.003\n", "column 'gs' has no unit"),
        ("state,gs_s,bs_s,ga,df_buffer\n0,-0.02,0.0,0.9,0.003\n", "gs_s must be positive"),
        ("state,gs_s,bs_s,ga,df_buffer\n0,0.02,0.0,1.5,0.003\n", "ga must lie"),
        ("state,gs_s,bs_s,ga,df_buffer\n1,0.02,0.0,0.9,0.003\n", "no through state"),
        ("state,gs_s,bs_s,ga,df_buffer\n0,0.02,0.0,0.9\n", "4 fields"),
        ("state,gs_s,bs_s,ga,df_buffer\n", "no data rows"),
    ],
)
def test_garbled_tables_refused(tmp_path, text, message):
    path = tmp_path / "tables.csv"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        read_tables(path)


BOUNDS_TEXT = ("condition_max = 100.0\nresidual_corner_db = 0.02\nwindow_state = 0\nwindow_temp_k = [253.0, 358.0]\n"
               "window_low_db = [1.75, 1.82]\nwindow_high_db = [1.87, 1.96]\nwindow_margin_db = 0.03\n")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("window_margin_db = 0.03\n", "", "missing key 'window_margin_db'"),
        ("residual_corner_db = 0.02", "residual_corner_db = 'x'", "finite"),
        ("residual_corner_db = 0.02", "residual_corner_db = nan", "finite"),
        ("window_low_db = [1.75, 1.82]", "window_low_db = [1.95, 1.82]", "below"),
        ("window_temp_k = [253.0, 358.0]", "window_temp_k = [358.0, 253.0]", "rise"),
        ("window_temp_k = [253.0, 358.0]", "window_temp_k = [253.0]", "two numbers"),
        ("window_high_db = [1.87, 1.96]", "window_high_db = 1.9", "two numbers"),
        ("residual_corner_db", "residual_max_db", "residual_corner_db"),
        ("condition_max = 100.0", "condition_max = = 1", "bounds.toml"),
        ("window_state = 0", "window_state = 0.5", "state number"),
        ("window_state = 0", "window_state = -1", "state number"),
        ("window_state = 0\n", "", "missing key 'window_state'"),
        ("window_margin_db = 0.03", "window_margin_db = -0.03", "negative"),
    ],
)
def test_garbled_bounds_refused(tmp_path, old, new, message):
    assert old in BOUNDS_TEXT
    path = tmp_path / "bounds.toml"
    path.write_text(BOUNDS_TEXT.replace(old, new))
    with pytest.raises(ExtractionError, match=message):
        read_bounds(path)


def test_command_line_scatter(tmp_path):
    # A reading 0.3 dB off makes a residual near 0.02 dB, which 0.05 dB of stated scatter bears and 0.005 dB does not.
    lines = (CASES / "readings_typical.csv").read_text().splitlines()
    lines[4] = lines[4].replace("4.897441", "5.197441")
    (tmp_path / "readings.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "bounds.toml").write_text(BOUNDS_TEXT.replace("residual_corner_db = 0.02", "residual_corner_db = 0.0"))
    loose = run(tmp_path / "readings.csv", bounds=tmp_path / "bounds.toml", extra=("--scatter", "0.05"))
    tight = run(tmp_path / "readings.csv", bounds=tmp_path / "bounds.toml", extra=("--scatter", "0.005"))
    assert loose.returncode == 0, loose.stderr
    assert 0.01 < parse(loose.stdout)["residual_db"] < 0.05
    assert tight.returncode == 1 and "residual" in tight.stderr


@pytest.mark.parametrize("value", ["-0.05", "nan", "x"])
def test_command_line_refuses_garbled_scatter(value):
    done = run("readings_typical.csv", extra=("--scatter", value))
    assert done.returncode != 0
    assert done.stdout == ""
