import pytest

from corlex import span_prediction as prediction
from corlex.figures import parse_figures


def test_known_span():
    # 100 nA of difference current between the ends against I_D = 64 nA: 128 * 100 / 64.
    assert prediction.predict_span(-50.0, 50.0, 64.0) == pytest.approx(200.0, rel=1e-9)


def test_span_follows_difference_current_and_de_integration_current():
    base = prediction.predict_span(-50.0, 50.0, 64.0)
    assert prediction.predict_span(-100.0, 100.0, 64.0) == pytest.approx(2 * base)
    assert prediction.predict_span(-50.0, 50.0, 128.0) == pytest.approx(base / 2)


def test_swapped_ends_give_a_negative_span():
    assert prediction.predict_span(50.0, -50.0, 64.0) < 0


def test_zero_de_integration_current_fails():
    with pytest.raises(ValueError):
        prediction.predict_span(-50.0, 50.0, 0.0)


@pytest.mark.parametrize("order", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_spread_takes_the_worst_corner_in_either_order(order):
    spans = {"tt": 200.0, order[0]: 190.0, order[1]: 214.0}
    assert prediction.scale_spread(spans) == pytest.approx(0.07, rel=1e-9)


def test_parse_keeps_only_figures():
    text = "Doing analysis at TEMP = 27\nvl_mv = 285.4\nib_na = 122\nnote: something\n"
    figures = parse_figures(text)
    assert figures == {"vl_mv": 285.4, "ib_na": 122.0}


def test_parse_fails_on_garbled_value():
    with pytest.raises(ValueError):
        parse_figures("vl_mv = 28x5\n")


def test_parse_fails_on_nan_and_on_no_figures():
    with pytest.raises(ValueError):
        parse_figures("vl_mv = nan\n")
    with pytest.raises(ValueError):
        parse_figures("Error: simulation interrupted\n")


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        prediction.main([str(tmp_path)])


def test_corners_without_tt_fail(tmp_path):
    with pytest.raises(ValueError):
        prediction.main([str(tmp_path), "--corners", "slow_cold,fast_hot"])
