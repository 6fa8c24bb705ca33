import pytest

from lucimo.lines import dc_error_pct, ideal_density, line_gain, line_input

FS = 5e6


def test_line_at_nominal():
    assert line_gain(100e3, 2e-12, FS) == pytest.approx(1.0)


def test_line_at_wcs_corner():
    # R and C_s both 10% high: R C_s f_s = 1.21.
    assert line_gain(110e3, 2.2e-12, FS) == pytest.approx(1 / 1.21, rel=1e-9)
    assert line_gain(90e3, 2.2e-12, FS) == pytest.approx(1 / 0.99, rel=1e-9)


def test_density_on_the_line():
    # (2d - 1) * 0.7 V = 0.35 V at unity gain.
    assert ideal_density(0.35, 0.7, 1.0) == pytest.approx(0.75)
    assert ideal_density(-0.35, 0.7, 1.0) == pytest.approx(0.25)
    assert line_input(0.75, 0.7, 1.0) == pytest.approx(0.35)


def test_error_at_hand_computed_point():
    # 0.35 V * 1.21 = 0.4235 V needed on the line, 0.35 V applied: 14.7% of 0.5 V.
    assert dc_error_pct(0.75, 0.35, 0.7, line_gain(110e3, 2.2e-12, FS)) == pytest.approx(14.7, abs=1e-6)


def test_error_catches_sign_and_scale():
    assert dc_error_pct(0.75, 0.35, 0.7, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert dc_error_pct(0.75, -0.35, 0.7, 1.0) == pytest.approx(140.0)
    assert dc_error_pct(0.75, 0.35, 0.7, 2.0) == pytest.approx(35.0)
    with pytest.raises(ValueError):
        dc_error_pct(0.75, 0.35, -0.7, 1.0)
