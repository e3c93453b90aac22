# ============================================================================
# test_recording.py  Recordings, templates and the PWL writer
# ============================================================================

import re

import numpy as np
import pytest

from godrate import recording as rec
from godrate.measure import crossing_rate


def test_seed_names_give_fixed_streams():
    first = rec.generator("poisson_000").standard_normal(4)
    again = rec.generator("poisson_000").standard_normal(4)
    other = rec.generator("poisson_001").standard_normal(4)
    np.testing.assert_array_equal(first, again)
    assert not np.allclose(first, other)
    assert rec.seed_names(3) == ["poisson_000", "poisson_001", "poisson_002"]


@pytest.mark.parametrize("name", ["", "Poisson", "7seed", "seed-a", 12])
def test_unreadable_seed_names_fail(name):
    with pytest.raises(ValueError):
        rec.generator(name)


def test_spike_is_negative_first():
    offset = np.arange(0.0, 1.2e-3, 1e-6)
    shape = rec.spike_shape(offset, 0.1)
    assert shape.min() == pytest.approx(-0.1, rel=1e-4)
    assert offset[np.argmin(shape)] == pytest.approx(0.15e-3, abs=2e-6)
    assert shape.max() == pytest.approx(0.04, rel=1e-4)
    assert offset[np.argmax(shape)] == pytest.approx(0.6e-3, abs=2e-6)
    assert np.all(shape[offset >= 0.9e-3] == 0.0)


def test_background_is_band_limited_at_15mv():
    noise = rec.background(rec.generator("noise_check"), 100000)
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(0.015, rel=1e-9)
    assert abs(noise.mean()) < 1e-12
    power = np.abs(np.fft.rfft(noise)) ** 2
    frequency = np.fft.rfftfreq(noise.size, rec.SAMPLE_STEP)
    inside = (frequency > 400) & (frequency < 4900)
    assert power[inside].sum() / power.sum() > 0.95
    assert power[frequency > 6000].sum() / power.sum() < 0.01


def test_poisson_recording():
    first = rec.poisson_recording("poisson_000", 10.0)
    again = rec.poisson_recording("poisson_000", 10.0)
    np.testing.assert_array_equal(first.signal, again.signal)
    assert first.time[1] == pytest.approx(20e-6)
    assert first.spike_times.size / 10.0 == pytest.approx(200.0, abs=20.0)
    assert first.amplitudes.min() >= 0.060
    assert first.amplitudes.max() <= 0.150
    assert abs(np.median(first.signal)) < 0.003


def test_periodic_template():
    times, amplitudes = rec.periodic_spikes(50.0, 0.6)
    np.testing.assert_allclose(np.diff(times), 0.02)
    assert times.size == 30
    assert np.all(amplitudes == 0.1)
    with pytest.raises(ValueError):
        rec.periodic_spikes(2000.0, 0.6)


def test_periodic_window():
    whole, _ = rec.periodic_spikes(50.0, 1.5)
    times, _ = rec.periodic_spikes(50.0, 1.5, start=0.6, stop=0.8)
    np.testing.assert_allclose(times, whole[(whole >= 0.6) & (whole < 0.8)])
    assert times.size == 10
    assert times[0] == pytest.approx(0.61)
    for start, stop in [(0.8, 0.6), (-0.1, 0.5), (0.5, 2.0)]:
        with pytest.raises(ValueError):
            rec.periodic_spikes(50.0, 1.5, start=start, stop=stop)


def test_last_step_ladder():
    ladder = rec.amplitude_ladder()
    np.testing.assert_allclose(np.sort(ladder), 0.060 + 0.001 * np.arange(91))
    assert not np.all(np.diff(ladder) > 0)
    np.testing.assert_array_equal(ladder, rec.amplitude_ladder())
    times, amplitudes = rec.last_step_spikes(1.0)
    np.testing.assert_allclose(np.diff(times), 5.13e-3)
    np.testing.assert_array_equal(amplitudes[91:182], ladder)


def read_pwl(path):
    text = path.read_text()
    body = text[text.index("pwl(") + 4:text.index("+ )")]
    numbers = np.array(re.sub(r"^\+", " ", body, flags=re.M).split(), dtype=float)
    return text, numbers[0::2], numbers[1::2]


def test_writer_round_trip(tmp_path):
    path = tmp_path / "periodic_100.spice"
    assert rec.main(["periodic", "--rate", "100", "--duration", "0.5",
                     "--out", str(path)]) == 0
    text, times, values = read_pwl(path)
    lines = text.splitlines()
    assert lines[0].startswith("* periodic_100  made by python3 -m godrate.recording")
    assert lines[1] == ".subckt periodic_100 out ref"
    assert lines[-1] == ".ends periodic_100"
    assert np.all(np.diff(times) > 0)
    assert values.min() == pytest.approx(-0.1)
    assert values.max() == pytest.approx(0.04)

    sample = np.linspace(0.0, 0.5, 50001)
    signal = np.interp(sample, times, values)
    assert crossing_rate(sample, signal, -0.05, 0.0, 0.5) == pytest.approx(100.0)


def test_poisson_writer_keeps_sample_step(tmp_path):
    path = tmp_path / "poisson_000.spice"
    rec.main(["poisson", "--seed", "poisson_000", "--duration", "0.05",
              "--out", str(path)])
    _, times, values = read_pwl(path)
    np.testing.assert_allclose(np.diff(times), 20e-6, rtol=1e-5)
    expected = rec.poisson_recording("poisson_000", 0.05).signal
    np.testing.assert_allclose(values, expected, atol=1e-6)


def test_writer_rejects_bad_breakpoints(tmp_path):
    with pytest.raises(ValueError):
        rec.write_subckt(tmp_path / "x.spice", "x", [0.0, 0.0], [0.0, 1.0], "x")
    with pytest.raises(ValueError):
        rec.write_subckt(tmp_path / "x.spice", "x-y", [0.0, 1.0], [0.0, 1.0], "x")
