# ============================================================================
# test_measure.py  Measurement cases with known answers
# ============================================================================

import numpy as np
import pytest

from godrate.measure import (DRIFT_BOUND, code_from_bits, crossing_rate,
                             dac_linearity, filter_mean, level_crossings,
                             linearity_error, logged_code, logged_value,
                             pulse_area, settled, single_pulse, time_constant,
                             window_drift)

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
# Settled level
# ----------------------------------------------------------------------------

def test_drift_of_a_ramp_is_half_its_rise():
    t = np.linspace(0.0, 1.0, 1001)
    mean, drift = window_drift(t, 0.5 + 100e-6 * t, 0.2, 0.6)
    assert mean == pytest.approx(0.5 + 40e-6, abs=1e-12)
    assert drift == pytest.approx(20e-6, abs=1e-12)
    mean, drift = window_drift(t, 0.5 - 100e-6 * t, 0.2, 0.6)
    assert drift == pytest.approx(-20e-6, abs=1e-12)


def test_ripple_of_whole_periods_does_not_drift():
    # 2 mV of ripple at 100/s, five periods in each half
    t = np.arange(0.0, 0.3, 10e-6)
    v = 0.504 + 1e-3 * np.sin(2 * np.pi * 100 * t)
    mean, drift = window_drift(t, v, 0.1, 0.2)
    assert mean == pytest.approx(0.504, abs=1e-7)
    assert abs(drift) < 1e-7


def test_settled_bound():
    assert settled(39e-6)
    assert settled(-39e-6)
    assert not settled(41e-6)
    assert not settled(-41e-6)
    assert not settled(np.nan)
    assert DRIFT_BOUND == pytest.approx(40e-6)
    with pytest.raises(ValueError):
        settled(1e-6, bound=0.0)


def test_drift_rejects_bad_input():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        window_drift(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        window_drift(t, t, 0.50, 0.55)
    with pytest.raises(ValueError):
        window_drift(t, t[:-1], 0.0, 1.0)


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


# ----------------------------------------------------------------------------
# Pulse edges
# ----------------------------------------------------------------------------

def square(t, rise, fall, high=1.2):
    return np.where((t >= rise) & (t < fall), high, 0.0)


def test_pulse_edges_interpolate_to_half_supply():
    # a 1.2 V ramp over 10 us on each edge crosses 0.6 V at its middle
    t = np.array([0.0, 1e-3, 1.01e-3, 2e-3, 2.01e-3, 3e-3])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    rise, fall = single_pulse(t, v, 0.6, 0.0, 3e-3)
    assert rise == pytest.approx(1.005e-3, abs=1e-12)
    assert fall == pytest.approx(2.005e-3, abs=1e-12)
    assert fall - rise == pytest.approx(1e-3, abs=1e-12)


def test_crossings_keep_their_direction():
    t = np.arange(0.0, 5e-3, 1e-6)
    rise, fall = level_crossings(t, square(t, 1e-3, 2e-3), 0.6)
    assert rise == pytest.approx([1e-3], abs=2e-6)
    assert fall == pytest.approx([2e-3], abs=2e-6)


@pytest.mark.parametrize("case", ["inverted", "two", "none", "high_at_start",
                                  "unended"])
def test_single_pulse_rejects_wrong_edges(case):
    t = np.arange(0.0, 5e-3, 1e-6)
    v = {
        "inverted": 1.2 - square(t, 1e-3, 2e-3),
        "two": square(t, 1e-3, 1.5e-3) + square(t, 2e-3, 2.5e-3),
        "none": np.zeros_like(t),
        "high_at_start": square(t, 0.0, 2e-3),
        "unended": square(t, 1e-3, 1.0),
    }[case]
    with pytest.raises(ValueError):
        single_pulse(t, v, 0.6, 0.5e-3, 4.5e-3)


def test_single_pulse_rejects_garbled_trace():
    t = np.arange(0.0, 5e-3, 1e-6)
    v = square(t, 1e-3, 2e-3)
    with pytest.raises(ValueError):
        single_pulse(t, v[:-1], 0.6, 0.5e-3, 4.5e-3)
    with pytest.raises(ValueError):
        single_pulse(t, np.where(t > 3e-3, np.nan, v), 0.6, 0.5e-3, 4.5e-3)
    with pytest.raises(ValueError):
        single_pulse(t, v, 0.6, 0.5e-3, 6e-3)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

RATES = np.array([20.0, 50.0, 100.0, 150.0, 200.0])
SLOPE = 40e-6


def test_perfect_line_reads_zero_whatever_its_offset():
    for offset in (0.0, 0.3e-3, -0.3e-3):
        result = linearity_error(RATES, offset + SLOPE * RATES)
        assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)
        assert result["slope"] == pytest.approx(SLOPE, rel=1e-9)
        assert result["offset"] == pytest.approx(offset, abs=1e-12)


def test_one_point_off_reads_its_leverage_share():
    # the 100/s point 0.1 mV high keeps 1 - h of it as its own deviation,
    # h = 1/5 + (100 - 104)^2 / 21320, against 8 mV at 200/s
    outputs = SLOPE * RATES
    outputs[2] += 0.1e-3
    result = linearity_error(RATES, outputs)
    share = 1.0 - (0.2 + 16.0 / 21320.0)
    assert result["error_pct"] == pytest.approx(100 * 0.1e-3 * share / 8e-3, rel=1e-9)
    assert result["deviation"][2] == pytest.approx(0.1e-3 * share, rel=1e-9)
    outputs[2] -= 0.2e-3
    assert linearity_error(RATES, outputs)["deviation"][2] == pytest.approx(
        -0.1e-3 * share, rel=1e-9)


def test_rates_in_either_order_read_alike():
    outputs = 0.2e-3 + SLOPE * RATES + np.array([10, -20, 5, 30, -10]) * 1e-6
    forward = linearity_error(RATES, outputs)
    order = np.array([4, 1, 3, 0, 2])
    shuffled = linearity_error(RATES[order], outputs[order])
    assert shuffled["error_pct"] == pytest.approx(forward["error_pct"], rel=1e-12)
    assert shuffled["slope"] == pytest.approx(forward["slope"], rel=1e-12)
    assert shuffled["deviation"] == pytest.approx(forward["deviation"][order], abs=1e-15)


def test_error_takes_share_of_highest_rate_output():
    # doubling every output leaves the share alone; halving the top one does not
    outputs = SLOPE * RATES
    outputs[1] += 0.05e-3
    once = linearity_error(RATES, outputs)["error_pct"]
    assert linearity_error(RATES, 2 * outputs)["error_pct"] == pytest.approx(once)
    assert once == pytest.approx(100 * 0.05e-3 * (1 - (0.2 + 54.0**2 / 21320)) / 8e-3,
                                 rel=1e-9)


@pytest.mark.parametrize("case", ["one", "two", "length", "nan", "repeated",
                                  "negative", "matrix"])
def test_linearity_rejects_bad_input(case):
    outputs = SLOPE * RATES
    rates, values = {
        "one": (RATES[:1], outputs[:1]),
        "two": (RATES[:2], outputs[:2]),
        "length": (RATES, outputs[:-1]),
        "nan": (RATES, np.where(RATES == 50, np.nan, outputs)),
        "repeated": (np.array([20.0, 50.0, 50.0, 200.0]), outputs[:4]),
        "negative": (RATES, -outputs),
        "matrix": (RATES.reshape(1, 5), outputs.reshape(1, 5)),
    }[case]
    with pytest.raises(ValueError):
        linearity_error(rates, values)


# ----------------------------------------------------------------------------
# Logged figures and codes
# ----------------------------------------------------------------------------

LOG = """No. of Data Rows : 13912
before5             =  0.000000e+00
before4             =  1.200000e+00
before3             =  1.200000e+00
before2             =  0.000000e+00
before1             =  1.200000e+00
before0             =  1.199000e+00
busy_before         =  1.200000e+00
"""


def test_logged_value_reads_the_named_figure():
    assert logged_value(LOG, "busy_before") == pytest.approx(1.2)
    assert logged_value(LOG, "before0") == pytest.approx(1.199)


@pytest.mark.parametrize("text", [LOG.replace("busy_before", "busy_after"),
                                  LOG + "busy_before = 1.2\n",
                                  LOG.replace("1.200000e+00\n", "nan\n"),
                                  LOG.replace("busy_before         =  1.200000e+00",
                                              "busy_before         =  1.2O")])
def test_logged_value_rejects_missing_repeated_or_garbled(text):
    with pytest.raises(ValueError):
        logged_value(text, "busy_before")


def test_code_reads_least_significant_bit_first():
    assert logged_code(LOG, "before", 1.2) == 0b011011
    assert code_from_bits([1.2, 0, 0, 0, 0, 0], 1.2) == 1
    assert code_from_bits([0, 0, 0, 0, 0, 1.2], 1.2) == 32
    assert code_from_bits([0.05, 1.15, 0.0, 1.2, 0.1, 1.1], 1.2) == 0b101010


@pytest.mark.parametrize("levels", [[0.6, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0.2, 0],
                                    [0, 0, 0, 0, 1.0, 0], [0, 0, 0, 0, 0],
                                    [0, 0, 0, 0, 0, 0, 0], [0, 0, np.nan, 0, 0, 0]])
def test_code_rejects_undecided_missing_or_garbled_bits(levels):
    with pytest.raises(ValueError):
        code_from_bits(levels, 1.2)


def test_code_rejects_missing_bit_in_log():
    with pytest.raises(ValueError):
        logged_code(LOG.replace("before3 ", "beforeX "), "before", 1.2)
