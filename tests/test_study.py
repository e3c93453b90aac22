# ============================================================================
# test_study.py  Ideal-block channel of the search study
# ============================================================================

import numpy as np
import pytest

from godrate import recording as rec
from godrate import study
from godrate.measure import crossing_rate


@pytest.fixture(scope="module")
def short_recording():
    return rec.poisson_recording("study_check", 2.0)


def test_all_code_crossings_match_measure(short_recording):
    code, times = study.code_crossings(short_recording.signal, rec.SAMPLE_STEP)
    code, times = study.counted_pulses(code, times)
    for dac_code in (0, 3, 10, 18, 25):
        counted = np.count_nonzero((code == dac_code) & (times < 2.0))
        expected = crossing_rate(short_recording.time, short_recording.signal,
                                 -0.004 * dac_code, 0.0, 2.0)
        assert counted / 2.0 == pytest.approx(expected)


def test_rate_table_of_one_pulse():
    code = np.array([5])
    start = np.array([0.0123])
    vrate = study.rate_table(code, start, 40)
    edge = np.arange(40) * 0.01
    tau = 0.020
    inside = np.clip(edge - start[0], 0.0, 1e-3)
    expected = 0.040 * (np.exp(inside / tau) - 1.0) * np.exp(-(edge - start[0]) / tau)
    expected[edge < start[0]] = 0.0
    np.testing.assert_allclose(vrate[5], expected, atol=1e-12)
    assert np.all(vrate[np.arange(64) != 5] == 0.0)


def test_pulse_train_mean_is_area_times_rate():
    # a period that shares none with the clock, so the edges see every phase
    period = 9.73e-3
    times = np.arange(0.0, 20.0, period)
    vrate = study.rate_table(np.zeros(times.size, dtype=int), times, 2000)
    assert vrate[0, 200:].mean() == pytest.approx(40e-6 / period, rel=0.005)


def test_search_on_table_lands_on_trip():
    vrate = np.repeat((0.008 - 0.00025 * np.arange(64))[:, None], 6000, axis=1)
    assert study.run_search(vrate, 1.0, 0.004, 32) == 16
    assert study.run_search(vrate, 1.0, 0.004, 0) == 15
    assert study.run_search(vrate, 0.5, 0.004, 32) == 0
