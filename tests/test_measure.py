# ============================================================================
# test_measure.py  Measurement cases with known answers
# ============================================================================

import numpy as np
import pytest

from godrate.measure import (crossing_rate, dac_linearity, filter_mean,
                             pulse_area, time_constant)

STEP = 10e-6


def dips(starts, depth=0.1, width=0.4e-3, duration=1.0, edge=20e-6):
    """Baseline 0 with trapezoidal dips to -depth starting at the given times."""
    times = [0.0]
    values = [0.0]
    for start in starts:
        times += [start, start + edge, start + width, start + width + edge]
        values += [0.0, -depth, -depth, 0.0]
    times.append(duration)
    values.append(0.0)
    return np.array(times), np.array(values)


# ----------------------------------------------------------------------------
# Crossing rate
# ----------------------------------------------------------------------------

def test_periodic_dips_count_once_each():
    t, v = dips(np.arange(0.005, 1.0, 0.01))
    assert crossing_rate(t, v, -0.05, 0.0, 1.0) == pytest.approx(100.0)


def test_counts_downward_edges_only():
    # one fall at 0.2 s and one rise at 0.6 s
    t = np.array([0.0, 0.2, 0.2001, 0.6, 0.6001, 1.0])
    v = np.array([0.0, 0.0, -0.1, -0.1, 0.0, 0.0])
    assert crossing_rate(t, v, -0.05, 0.0, 0.5) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        crossing_rate(t, v, -0.05, 0.5, 1.0)


def test_threshold_below_signal_is_not_crossed():
    t, v = dips(np.arange(0.005, 1.0, 0.01), depth=0.1)
    with pytest.raises(ValueError):
        crossing_rate(t, v, -0.15, 0.0, 1.0)
    with pytest.raises(ValueError):
        crossing_rate(t, v, +0.05, 0.0, 1.0)


def test_refractory_hides_second_dip():
    pairs = np.arange(0.005, 1.0, 0.01)
    close = np.sort(np.concatenate([pairs, pairs + 0.6e-3]))
    apart = np.sort(np.concatenate([pairs, pairs + 1.5e-3]))
    t, v = dips(close)
    assert crossing_rate(t, v, -0.05, 0.0, 1.0) == pytest.approx(100.0)
    assert crossing_rate(t, v, -0.05, 0.0, 1.0, refractory=0.0) == pytest.approx(200.0)
    t, v = dips(apart)
    assert crossing_rate(t, v, -0.05, 0.0, 1.0) == pytest.approx(200.0)


def test_refractory_reaches_across_window_start():
    t, v = dips([0.4995, 0.5003, 0.7])
    assert crossing_rate(t, v, -0.05, 0.5, 1.0) == pytest.approx(2.0)


def test_array_threshold():
    t, v = dips(np.arange(0.005, 1.0, 0.01), depth=0.1)
    vth = np.where(t < 0.5, -0.05, -0.2)
    assert crossing_rate(t, v, vth, 0.0, 1.0) == pytest.approx(50.0)


@pytest.mark.parametrize("case", ["empty", "length", "nan", "window", "order"])
def test_crossing_rate_rejects_bad_input(case):
    t, v = dips(np.arange(0.005, 1.0, 0.01))
    arguments = {
        "empty": ([], [], -0.05, 0.0, 1.0),
        "length": (t, v[:-1], -0.05, 0.0, 1.0),
        "nan": (t, np.where(t > 0.5, np.nan, v), -0.05, 0.0, 1.0),
        "window": (t, v, -0.05, 0.0, 2.0),
        "order": (t[::-1], v, -0.05, 0.0, 1.0),
    }[case]
    with pytest.raises(ValueError):
        crossing_rate(*arguments)


# ----------------------------------------------------------------------------
# Filter mean and pulse area
# ----------------------------------------------------------------------------

def test_filter_mean_weights_uneven_steps():
    # samples crowd the start, so a plain sample mean reads low
    t = np.concatenate([np.linspace(0.0, 0.1, 200), np.linspace(0.2, 1.0, 5)])
    assert np.mean(t) < 0.2
    assert filter_mean(t, 2.0 * t + 1.0, 0.0, 1.0) == pytest.approx(2.0)
    assert filter_mean(t, -t, 0.25, 0.75) == pytest.approx(-0.5)


def test_filter_mean_rejects_bad_input():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        filter_mean(t, t, 0.5, 0.5)
    with pytest.raises(ValueError):
        filter_mean(t, t, 0.51, 0.52)
    with pytest.raises(ValueError):
        filter_mean(t[:1], t[:1], 0.0, 1.0)
    with pytest.raises(ValueError):
        filter_mean(t, np.full(11, np.inf), 0.0, 1.0)


def pulse_trace(height):
    t = np.arange(0.0, 3e-3, STEP)
    return t, 0.5 + np.where((t >= 1e-3) & (t < 2e-3), height, 0.0)


def test_pulse_area_of_40mv_by_1ms():
    t, v = pulse_trace(0.040)
    assert pulse_area(t, v, 0.5, 0.0, t[-1]) == pytest.approx(40e-6, rel=0.02)
    t, v = pulse_trace(-0.040)
    assert pulse_area(t, v, 0.5, 0.0, t[-1]) == pytest.approx(-40e-6, rel=0.02)


def test_pulse_area_rejects_bad_input():
    t, v = pulse_trace(0.040)
    with pytest.raises(ValueError):
        pulse_area(t, v, np.nan, 0.0, t[-1])
    with pytest.raises(ValueError):
        pulse_area(t, v[1:], 0.5, 0.0, t[-1])
    with pytest.raises(ValueError):
        pulse_area(t, v, 0.5, -1e-3, t[-1])


# ----------------------------------------------------------------------------
# Time constant
# ----------------------------------------------------------------------------

def step_response(tau, swing, stop=0.25, t_step=0.01):
    t = np.arange(0.0, stop, 1e-4)
    settled = 1.0 - np.exp(-np.clip(t - t_step, 0.0, None) / tau)
    return t, 0.5 + swing * settled


@pytest.mark.parametrize("tau", [0.010, 0.020])
@pytest.mark.parametrize("swing", [0.008, -0.008])
def test_time_constant_of_step(tau, swing):
    t, v = step_response(tau, swing)
    assert time_constant(t, v, 0.01) == pytest.approx(tau, rel=0.01)


def test_time_constant_rejects_bad_input():
    t, v = step_response(0.020, 0.008, stop=0.07)
    with pytest.raises(ValueError):
        time_constant(t, v, 0.01)
    t = np.linspace(0.0, 0.2, 100)
    with pytest.raises(ValueError):
        time_constant(t, np.full(100, 0.5), 0.01)
    with pytest.raises(ValueError):
        time_constant(t, np.linspace(0.5, 0.6, 100), 0.3)
    with pytest.raises(ValueError):
        time_constant([], [], 0.0)


# ----------------------------------------------------------------------------
# DAC linearity
# ----------------------------------------------------------------------------

LSB = 0.004


def ideal_levels():
    return 0.5 - LSB * np.arange(64)


def test_ideal_dac():
    result = dac_linearity(ideal_levels())
    assert result["lsb"] == pytest.approx(LSB)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["reversals"] == 0


@pytest.mark.parametrize("first, second", [(+0.3, -0.2), (-0.3, +0.2),
                                           (+0.2, -0.3), (-0.2, +0.3)])
def test_inl_takes_largest_magnitude_in_either_order(first, second):
    levels = ideal_levels()
    levels[10] -= first * LSB
    levels[40] -= second * LSB
    result = dac_linearity(levels)
    assert result["inl_lsb"] == pytest.approx(0.3)
    assert result["inl"][10] == pytest.approx(first)
    assert result["inl"][40] == pytest.approx(second)


@pytest.mark.parametrize("first, second", [(+0.4, -0.1), (-0.1, +0.4)])
def test_dnl_takes_largest_magnitude_in_either_order(first, second):
    levels = ideal_levels()
    levels[11:] -= first * LSB
    levels[41:] -= second * LSB
    levels[-1] = ideal_levels()[-1]
    result = dac_linearity(levels)
    assert result["dnl"][10] == pytest.approx(first, abs=0.02)
    assert result["dnl"][40] == pytest.approx(second, abs=0.02)
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=0.02)


def test_reversals_count_steps_that_do_not_fall():
    levels = ideal_levels()
    levels[20], levels[21] = levels[21], levels[20]
    levels[50] = levels[49]
    result = dac_linearity(levels)
    assert result["reversals"] == 2
    assert result["dnl"][19] == pytest.approx(1.0)
    assert result["dnl"][20] == pytest.approx(-2.0)


@pytest.mark.parametrize("case", ["short", "nan", "rising", "flat", "matrix"])
def test_dac_rejects_bad_input(case):
    levels = {
        "short": ideal_levels()[:63],
        "nan": np.where(np.arange(64) == 5, np.nan, ideal_levels()),
        "rising": ideal_levels()[::-1],
        "flat": np.full(64, 0.5),
        "matrix": ideal_levels().reshape(8, 8),
    }[case]
    with pytest.raises(ValueError):
        dac_linearity(levels)
