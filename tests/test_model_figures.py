import numpy as np
import pytest

from corlex import model_figures as mf

RAMP = mf.log_ramp(2e-9, 2e-6, 1024)
X = np.log(RAMP / 63e-9)
SCALE = 200 / (X[-1] - X[0])


def converter(bow=0.0, tilt_end=0.0, tilt_start=0.0):
    """Codes of a converter whose code rises with ln(Iin), bent by bow LSB at mid-scale, or
    bent near one end."""
    u = (X - X[0]) / (X[-1] - X[0])
    bend = 4 * bow * u * (1 - u) + tilt_end * u ** 8 - tilt_start * (1 - u) ** 8
    return np.floor(30.5 + SCALE * (X - X[0]) + bend).astype(int)


def test_ideal_converter_has_small_errors():
    dnl, inl = mf.linearity(RAMP, converter())
    assert dnl < 0.25
    assert inl < 0.15


@pytest.mark.parametrize("bow", [3.0, -3.0])
def test_bow_gives_its_inl_in_either_sign(bow):
    _, inl = mf.linearity(RAMP, converter(bow))
    assert inl == pytest.approx(3.0, abs=0.25)


@pytest.mark.parametrize("ends", [(3.0, 0.0), (0.0, 3.0)])
def test_worst_inl_found_near_either_end(ends):
    _, inl = mf.linearity(RAMP, converter(tilt_end=ends[0], tilt_start=ends[1]))
    assert 1.5 < inl < 3.2


def test_missing_code_gives_dnl_of_one():
    codes = converter()
    codes = np.where(codes > 100, codes + 1, codes)
    dnl, _ = mf.linearity(RAMP, codes)
    assert dnl == pytest.approx(1.0, abs=0.01)


def test_double_width_code_gives_dnl_near_one():
    codes = converter()
    codes = np.where(codes > 100, codes - 1, codes)
    codes = np.where(codes >= 150, codes + 1, codes)
    dnl, _ = mf.linearity(RAMP, codes)
    assert dnl == pytest.approx(1.0, abs=0.3)


def test_ramp_that_is_not_uniform_fails():
    with pytest.raises(ValueError):
        mf.linearity(RAMP * (1 + 0.01 * np.sin(np.arange(1024))), converter())


def test_monotonic_in_both_orders():
    assert mf.monotonic(np.array([30, 60, 90])) == 1
    assert mf.monotonic(np.array([90, 60, 30])) == 0
    assert mf.monotonic(np.array([30, 60, 60])) == 0


def test_span_is_last_less_first():
    assert mf.span(np.array([32, 128, 232])) == 200


def test_results_read_and_checked():
    text = "2.0e-09 32 0 0 1\n2.0e-06 232 0 0 1\n"
    currents, codes = mf.read_results(text, 2)
    assert list(codes) == [32, 232]
    assert currents[1] == pytest.approx(2e-6)


@pytest.mark.parametrize("text", ["2.0e-09 32 0 0 1\n",
                                  "2.0e-09 32 0 0 1\n2.0e-06 x 0 0 1\n",
                                  "2.0e-09 32 0 0 1\n2.0e-06 232 0 0 0\n",
                                  "2.0e-09 32 0 0 1\n2.0e-06 300 0 0 1\n"])
def test_short_garbled_or_invalid_results_fail(text):
    with pytest.raises(ValueError):
        mf.read_results(text, 2)
