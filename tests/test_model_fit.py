# ============================================================================
# test_model_fit.py  Known answers for the model's parameter fits
# ============================================================================

import math

import numpy as np
import pytest

from godrate import model_fit as fit

VDD = 1.2


# ----------------------------------------------------------------------------
# Comparators
# ----------------------------------------------------------------------------

def transfer(x, trip, gain, sign, low=0.02, high=0.97):
    return VDD * (low + (high - low) * 0.5 * (1 + np.tanh(sign * gain * (x - trip))))


def test_comparator_rising():
    x = np.linspace(-2e-3, 2e-3, 4001)
    result = fit.comparator_fit(x, transfer(x, 0.3e-3, 2e4, +1), VDD, rising=True)
    assert result["trip"] == pytest.approx(0.3e-3, abs=1e-6)
    assert result["gain"] == pytest.approx(2e4, rel=0.01)
    assert result["out_lo"] == pytest.approx(0.02, abs=1e-4)
    assert result["out_hi"] == pytest.approx(0.97, abs=1e-4)
    assert result["resolved"]


def test_comparator_falling():
    x = np.linspace(-2e-3, 2e-3, 4001)
    result = fit.comparator_fit(x, transfer(x, -0.5e-3, 5e3, -1), VDD, rising=False)
    assert result["trip"] == pytest.approx(-0.5e-3, abs=1e-6)
    assert result["gain"] == pytest.approx(5e3, rel=0.01)


def test_comparator_wrong_direction_fails():
    x = np.linspace(-2e-3, 2e-3, 401)
    with pytest.raises(ValueError):
        fit.comparator_fit(x, transfer(x, 0, 2e4, -1), VDD, rising=True)


def test_comparator_jump_takes_one_step():
    x = np.linspace(-1e-3, 1e-3, 1001)
    out = np.where(x > 0.1e-3, 0.99 * VDD, 0.01 * VDD)
    result = fit.comparator_fit(x, out, VDD, rising=True)
    step = x[1] - x[0]
    assert not result["resolved"]
    assert result["gain"] == pytest.approx(2 * math.atanh(0.5) / step, rel=1e-6)
    assert 0.1e-3 - step < result["trip"] < 0.1e-3 + step


def test_comparator_two_crossings_fail():
    x = np.linspace(-2e-3, 2e-3, 401)
    out = np.where(np.abs(x) < 1e-3, VDD, 0.0)
    out[-1] = VDD
    with pytest.raises(ValueError):
        fit.comparator_fit(x, out, VDD, rising=True)


@pytest.mark.parametrize("damage", ["nan", "reversed", "short"])
def test_comparator_garbled_input_fails(damage):
    x = np.linspace(-2e-3, 2e-3, 401)
    out = transfer(x, 0, 2e4, +1)
    if damage == "nan":
        out[200] = np.nan
    elif damage == "reversed":
        x = x[::-1]
    else:
        x, out = x[:3], out[:3]
    with pytest.raises(ValueError):
        fit.comparator_fit(x, out, VDD, rising=True)


# ----------------------------------------------------------------------------
# Pulse and detection lag
# ----------------------------------------------------------------------------

def pulse_record(idle=0.8e-3, amplitude=40e-3, start=5.05e-3, width=1.0e-3):
    t = np.linspace(0, 8.5e-3, 8501)
    high = (t >= start) & (t < start + width)
    vmid = np.full_like(t, 0.5)
    vpulse = vmid + idle + amplitude * high
    pulse = VDD * high
    return t, vpulse, vmid, pulse


IDLE = (4.5e-3, 4.95e-3)
WINDOW = (4.5e-3, 8.5e-3)


def test_pulse_known_answer():
    result = fit.pulse_fit(*pulse_record(), VDD, IDLE, WINDOW)
    assert result["idle"] == pytest.approx(0.8e-3, abs=1e-9)
    assert result["width"] == pytest.approx(1.0e-3, rel=2e-3)
    assert result["area"] == pytest.approx(40e-6, rel=2e-3)
    assert result["amplitude"] == pytest.approx(40e-3, rel=3e-3)


def test_pulse_negative_area_fails():
    t, vpulse, vmid, pulse = pulse_record(amplitude=-40e-3)
    with pytest.raises(ValueError):
        fit.pulse_fit(t, vpulse, vmid, pulse, VDD, IDLE, WINDOW)


def test_pulse_missing_fails():
    t, vpulse, vmid, pulse = pulse_record()
    with pytest.raises(ValueError):
        fit.pulse_fit(t, vpulse, vmid, np.zeros_like(pulse), VDD, IDLE, WINDOW)


def test_detect_lag_known_answer():
    tau, vos = 2e-6, 5e-3
    t = np.arange(0, 200e-6, 0.05e-6)
    vth = np.full_like(t, 0.452)
    vin = 0.5 - 1000.0 * t
    crossing = (0.5 - 0.452 - vos) / 1000.0
    det = np.where(t > crossing, VDD * (1 - np.exp(-(t - crossing) / tau)), 0.0)
    assert fit.detect_lag(t, vin, vth, det, VDD, vos, 0.0) == pytest.approx(tau, rel=0.01)


def test_detect_lag_without_output_fails():
    t = np.arange(0, 200e-6, 0.05e-6)
    with pytest.raises(ValueError):
        fit.detect_lag(t, 0.5 - 1000.0 * t, np.full_like(t, 0.452),
                       np.zeros_like(t), VDD, 0.0, 0.0)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def trajectory(rate, vlin, start=40e-3):
    """Exact error of dy/dt = -rate vlin tanh(y / vlin) from start."""
    t = np.linspace(0, 0.1, 2001)
    y = vlin * np.arcsinh(np.sinh(start / vlin) * np.exp(-rate * t))
    return t, y


@pytest.mark.parametrize("vlin", [15e-3, 40e-3, 0.2])
def test_compression_known_answer(vlin):
    t, y = trajectory(55.0, vlin)
    keep = (y < 0.85 * 40e-3) & (y > 0.05 * 40e-3)
    result = fit.compression_fit(t[keep], y[keep])
    assert result["gm_c"] == pytest.approx(55.0, rel=1e-3)
    assert result["vlin"] == pytest.approx(vlin, rel=0.02)


def test_compression_linear_reaches_its_bound():
    t = np.linspace(0, 0.1, 2001)
    y = 40e-3 * np.exp(-55.0 * t)
    result = fit.compression_fit(t, y)
    assert result["gm_c"] == pytest.approx(55.0, rel=1e-4)
    assert result["vlin"] > 1.0


def test_compression_negative_error_fails():
    t, y = trajectory(55.0, 40e-3)
    with pytest.raises(ValueError):
        fit.compression_fit(t, -y)


def step_record(gain_dc=0.97, vos=1e-3, gm_c=50.0, vlin=30e-3, step_time=fit.STEP_TIME,
                stop=fit.FILTER_STOP, vmid=0.5):
    """Model filter from its own equation, integrated in 1 us steps."""
    t = np.linspace(0.0, stop, int(round(stop / 1e-6)) + 1)
    vin = np.where(t >= step_time, vmid + 40e-3, vmid)
    vrate = np.empty_like(t)
    v = vmid + vos
    for index, (time_point, u) in enumerate(zip(t, vin)):
        vrate[index] = v
        e = vos + gain_dc * (u - vmid) - (v - vmid)
        v += 1e-6 * gm_c * vlin * math.tanh(e / vlin)
    return t[::20], vrate[::20], vin[::20]


@pytest.fixture(scope="module")
def step():
    return step_record()


def test_filter_known_answer(step):
    t, vrate, vin = step
    result = fit.filter_fit(t, vrate, vin, 0.5)
    assert result["gain_dc"] == pytest.approx(0.97, rel=5e-4)
    assert result["vos"] == pytest.approx(1e-3, abs=1e-6)
    assert result["gm_c"] == pytest.approx(50.0, rel=0.01)
    assert result["vlin"] == pytest.approx(30e-3, rel=0.05)


def test_filter_unsettled_fails(step):
    t, vrate, vin = step
    drifting = vrate + 1e-2 * t
    with pytest.raises(ValueError):
        fit.filter_fit(t, drifting, vin, 0.5)


def test_filter_without_step_fails(step):
    t, vrate, _ = step
    with pytest.raises(ValueError):
        fit.filter_fit(t, vrate, np.full_like(t, 0.5), 0.5)


def test_pulse_response_known_answer():
    tau, start, height = 20e-3, 0.255, 3e-3
    t = np.linspace(0.0, fit.PULSE_STOP, 37001)
    vrate = 0.501 + np.where(t >= start, height * np.exp(-(t - start) / tau), 0.0)
    charge, zero = fit.pulse_response(t, vrate, 1 / tau, start)
    assert zero == pytest.approx(0.501, abs=1e-9)
    assert charge == pytest.approx(height * tau, rel=2e-3)


def test_pulse_response_unsettled_fails():
    t = np.linspace(0.0, fit.PULSE_STOP, 3701)
    with pytest.raises(ValueError):
        fit.pulse_response(t, 0.5 + 0.01 * t, 50.0, 0.255)


def brute_pulse_gain(vlin, gm_c, gain_dc, amplitude, width, step=1e-6, stop=0.4):
    y = 0.0
    total = 0.0
    for index in range(int(stop / step)):
        drive = gain_dc * amplitude if index * step < width else 0.0
        y += step * gm_c * vlin * math.tanh((drive - y) / vlin)
        total += step * y
    return total / (amplitude * width)


@pytest.mark.parametrize("vlin", [10e-3, 60e-3])
def test_model_pulse_gain_known_answer(vlin):
    exact = brute_pulse_gain(vlin, 55.0, 0.98, 40e-3, 1e-3)
    assert fit.model_pulse_gain(vlin, 55.0, 0.98, 40e-3, 1e-3) == pytest.approx(exact, rel=2e-3)


def test_model_pulse_gain_linear_is_dc_gain():
    assert fit.model_pulse_gain(10.0, 55.0, 0.98, 40e-3, 1e-3) == pytest.approx(0.98, rel=1e-4)


def test_pulse_compression_round_trip():
    gain = fit.model_pulse_gain(50e-3, 55.0, 1.0, 40e-3, 1e-3)
    assert fit.pulse_compression(gain, 55.0, 1.0, 40e-3, 1e-3) == pytest.approx(50e-3, rel=0.01)


def test_pulse_compression_bounds():
    assert fit.pulse_compression(1.01, 55.0, 1.0, 40e-3, 1e-3) == fit.VLIN_RANGE[1]
    with pytest.raises(ValueError):
        fit.pulse_compression(0.01, 55.0, 1.0, 40e-3, 1e-3)


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

def test_model_cards_name_every_block():
    parameters = {block: {"a": 1.5, "b": -2e-3} for block in fit.MODULES}
    cards = fit.model_cards(parameters).splitlines()
    assert cards[0] == ".model detect_comparator_va detect_comparator_model a=1.5 b=-0.002"
    assert len(cards) == len(fit.MODULES)
    assert fit.printed(parameters)[1] == "detect_comparator_b = -0.002"


def test_model_cards_missing_block_fails():
    with pytest.raises(KeyError):
        fit.model_cards({"detect_comparator": {"a": 1.0}})


def test_step_lag_known_answer():
    tau, step_time = 0.3e-3, 0.5e-3
    t = np.linspace(0, 5e-3, 5001)
    out = np.where(t > step_time, VDD * (1 - np.exp(-(t - step_time) / tau)), 0.0)
    assert fit.step_lag(t, out, VDD, step_time) == pytest.approx(tau, rel=0.01)


def test_step_lag_without_rise_fails():
    t = np.linspace(0, 5e-3, 501)
    with pytest.raises(ValueError):
        fit.step_lag(t, np.zeros_like(t), VDD, 0.5e-3)
