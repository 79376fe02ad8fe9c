"""The reference grid's fit, its grid and the corners it reads."""

import math
from pathlib import Path

import pytest

from benches import noise_grid

ROOT = Path(__file__).resolve().parent.parent
FMIN, RN, YOPT = 1.8, 15.0, complex(0.0187, 0.0159)


def factors(admittances, fmin=FMIN, rn=RN, yopt=YOPT):
    return [fmin + rn / y.real * abs(y - yopt) ** 2 for y in admittances]


def admittances():
    return [1 / (noise_grid.Z0 * (1 + g) / (1 - g)) for g in noise_grid.grid()]


def test_fit_recovers_known_parameters():
    result = noise_grid.fit(admittances(), factors(admittances()))
    assert result["fmin_db"] == pytest.approx(10 * math.log10(FMIN), abs=1e-9)
    assert result["rn_ohm"] == pytest.approx(RN, rel=1e-9)
    assert result["gopt_ms"] == pytest.approx(YOPT.real * 1e3, rel=1e-9)
    assert result["bopt_ms"] == pytest.approx(YOPT.imag * 1e3, rel=1e-9)
    assert result["residual_db"] < 1e-9


@pytest.mark.parametrize("change", [dict(rn=2 * RN), dict(yopt=complex(YOPT.real, -YOPT.imag)), dict(fmin=1 + 2 * (FMIN - 1))])
def test_fit_follows_a_changed_device(change):
    result = noise_grid.fit(admittances(), factors(admittances(), **change))
    expected = {"rn": RN, "yopt": YOPT, "fmin": FMIN} | change
    assert result["rn_ohm"] == pytest.approx(expected["rn"], rel=1e-6)
    assert result["bopt_ms"] == pytest.approx(expected["yopt"].imag * 1e3, rel=1e-6)
    assert result["fmin_db"] == pytest.approx(10 * math.log10(expected["fmin"]), abs=1e-6)


def test_fit_refuses_too_few_points():
    with pytest.raises(noise_grid.GridError, match="fewer than four"):
        noise_grid.fit(admittances()[:3], factors(admittances()[:3]))


def test_grid_surrounds_its_centre_and_stays_inside_the_chart():
    points = noise_grid.grid()
    assert len(points) == noise_grid.SIDE ** 2
    assert sum(points) / len(points) == pytest.approx(noise_grid.CENTRE)
    with pytest.raises(noise_grid.GridError, match="0.95"):
        noise_grid.grid(centre=complex(0.7, 0.0))


def test_corners_come_from_the_limits_file():
    corners = noise_grid.read_corners()
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert (corners["ss_hot"].process, corners["ss_hot"].vdd, corners["ss_hot"].temp, corners["ss_hot"].cap) == ("ss", 1.08, 85.0, "wcs")
    assert "mos_ff" in corners["ff_cold"].header() and "res_bcs" in corners["ff_cold"].header()
    assert "res_typ" in corners["tt"].header()


@pytest.mark.parametrize("text, message", [("kind = 'models'\n", "names no corner"),
                                           ("[[corner]]\nname = 'tt'\nvdd = 1.2\ntemp = 27\n", "no process"),
                                           ("[[corner]\n", "cannot read")])
def test_garbled_limits_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(noise_grid.GridError, match=message):
        noise_grid.read_corners(path)


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(noise_grid.GridError, match="unknown corner sf_hot"):
        noise_grid.corner_files("sf_hot", tmp_path)
