import math

import numpy as np
import pytest

from corlex import model_params as mp

COMPARATOR = {"lsb_mv": 1.2, "delay_ns": 30.0, "delay_ref_ns": 40.0, "hold_us": 77.0,
              "hold_ref_us": 1.0}
INTEGRATOR = {"ip_na": 60.0, "id_na": 60.0, "amp_gain_db": 60.0}
WLR = {"gout_ns": 0.05}


def comparator_figures(offset_mv, drift_mv_per_us):
    """Trip errors that a comparator with this offset and drift would print (delay ramp included)."""
    slope_mv_per_ns = COMPARATOR["lsb_mv"] / 200.0
    figures = dict(COMPARATOR)
    for trip, hold, delay in (("trip_error_mv", "hold_us", "delay_ns"),
                              ("trip_error_ref_mv", "hold_ref_us", "delay_ref_ns")):
        crossing_us = figures[hold] - figures[delay] * 1e-3
        level = offset_mv + drift_mv_per_us * crossing_us
        figures[trip] = level - slope_mv_per_ns * figures[delay]
    return figures


def curve_text(tag, rows):
    return "\n".join(f"{tag} " + " ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"


# LOG PAIR
def test_logpair_table_sorts_by_current():
    currents = 63e-9 * 10 ** (np.arange(25) / 10 - 1.2)
    vsg = 0.4 + 0.034 * np.log(currents / 63e-9)
    table = mp.logpair_table(curve_text("logpair_curve", np.column_stack([currents, vsg])[::-1]))
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[0, 1] == pytest.approx(vsg[0])


def test_logpair_table_fails_when_vsg_falls():
    currents = 63e-9 * 10 ** (np.arange(25) / 10 - 1.2)
    with pytest.raises(ValueError):
        mp.logpair_table(curve_text("logpair_curve", np.column_stack([currents, -np.log(currents)])))


def test_too_few_rows_fail():
    with pytest.raises(ValueError):
        mp.logpair_table(curve_text("logpair_curve", [[1e-9, 0.3], [2e-9, 0.32]]))


def test_garbled_row_fails():
    rows = [[63e-9 * 1.1 ** k, 0.3 + 0.001 * k] for k in range(25)]
    text = curve_text("logpair_curve", rows).replace("logpair_curve 6.3", "logpair_curve nan 6.3", 1)
    with pytest.raises(ValueError):
        mp.logpair_table(text)


# WLR
def test_wlr_gm_of_a_quadratic_is_its_slope_at_each_midpoint():
    vd = np.linspace(-0.15, 0.15, 31)
    gm0, bow = 0.4e-6, 0.5e-6
    iout = 1e-9 + gm0 * vd + bow * vd ** 2
    table = mp.wlr_table(curve_text("wlr_curve", np.column_stack([np.full(31, 1e-8), vd, iout, np.full(31, 1e-7)])))
    middle = (table[:, 0] + table[:, 1]) / 2
    assert np.allclose(table[:, 2], gm0 + 2 * bow * middle, rtol=1e-6)
    assert table[0, 2] < table[-1, 2]


def test_wlr_falling_output_gives_negative_gm():
    vd = np.linspace(-0.15, 0.15, 31)
    table = mp.wlr_table(curve_text("wlr_curve", np.column_stack([np.full(31, 1e-8), vd, -0.4e-6 * vd, np.full(31, 1e-7)])))
    assert np.allclose(table[:, 2], -0.4e-6)


@pytest.mark.parametrize("point", [0, 17, 30])
@pytest.mark.parametrize("tail", [0.6e-9, 1.1e-7])
def test_wlr_point_with_another_tail_current_fails(point, tail):
    vd = np.linspace(-0.15, 0.15, 31)
    rows = np.column_stack([np.full(31, 1e-8), vd, -0.4e-6 * vd, np.full(31, 1e-7)])
    rows[point, 3] = tail
    with pytest.raises(ValueError):
        mp.wlr_table(curve_text("wlr_curve", rows))


def test_wlr_tail_within_its_spread_passes():
    vd = np.linspace(-0.15, 0.15, 31)
    rows = np.column_stack([np.full(31, 1e-8), vd, -0.4e-6 * vd, 1e-7 * (1 + 0.002 * np.sin(vd * 40))])
    assert mp.wlr_table(curve_text("wlr_curve", rows)).shape == (30, 3)


def test_wlr_three_column_line_fails():
    vd = np.linspace(-0.15, 0.15, 31)
    with pytest.raises(ValueError):
        mp.wlr_table(curve_text("wlr_curve", np.column_stack([np.full(31, 1e-8), vd, -0.4e-6 * vd])))


# SCALARS
def test_scalars_recover_offset_drift_and_capacitance():
    values = mp.scalars(INTEGRATOR, comparator_figures(0.1, 0.002), WLR)
    assert values["cmp_offset"] == pytest.approx(0.1e-3, rel=1e-6)
    assert values["cmp_drift"] == pytest.approx(0.002e-3 / 1e-6, rel=1e-6)
    assert values["c_int"] == pytest.approx(60e-9 * 200e-9 / 1.2e-3, rel=1e-9)
    assert values["amp_gain"] == pytest.approx(1000.0)
    assert values["cmp_delay"] == pytest.approx(30e-9)


def test_scalars_keep_the_sign_of_offset_and_drift():
    values = mp.scalars(INTEGRATOR, comparator_figures(-0.1, -0.002), WLR)
    assert values["cmp_offset"] == pytest.approx(-0.1e-3, rel=1e-6)
    assert values["cmp_drift"] == pytest.approx(-0.002e-3 / 1e-6, rel=1e-6)


def test_missing_figure_fails():
    figures = comparator_figures(0.1, 0.002)
    del figures["hold_ref_us"]
    with pytest.raises(KeyError):
        mp.scalars(INTEGRATOR, figures, WLR)


def test_negative_current_fails():
    with pytest.raises(ValueError):
        mp.scalars({**INTEGRATOR, "id_na": -60.0}, comparator_figures(0.1, 0.0), WLR)


# KICK
def test_kick_table_in_volts_sorted_by_current():
    logs = {20: "lsb_mv = 1.2\nkick_lsb = -0.1\n", 2: "lsb_mv = 1.2\nkick_lsb = 0.3\n"}
    table = mp.kick_table(logs)
    assert table[0, 0] == pytest.approx(2e-9)
    assert table[0, 1] == pytest.approx(0.36e-3)
    assert table[1, 1] == pytest.approx(-0.12e-3)


def test_kick_log_without_figures_fails():
    with pytest.raises(ValueError):
        mp.kick_table({2: "Error: no convergence\n", 20: "lsb_mv = 1.2\nkick_lsb = 0.1\n"})


# PARAMETER FILE
def test_parameter_file_refuses_a_non_finite_value(tmp_path):
    values = mp.scalars(INTEGRATOR, comparator_figures(0.1, 0.0), WLR)
    values["i_p"] = math.nan
    with pytest.raises(ValueError):
        mp.write_parameters(tmp_path / "p.txt", "tt", values, np.ones((2, 2)), np.ones((2, 3)),
                            np.ones((2, 2)))
