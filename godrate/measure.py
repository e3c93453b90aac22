# ============================================================================
# measure.py  Rates, settled levels, pulses, linearity, codes, DAC
# ============================================================================

import re

import numpy as np

DAC_CODES = 64
SETTLED_TIME_CONSTANTS = 5.0

# Largest difference of a window's two half means, V: 1/s of rate at 40 uVs
DRIFT_BOUND = 40e-6

# A code bit between these shares of the supply is neither 0 nor 1
BIT_LOW = 0.1
BIT_HIGH = 0.9
CODE_BITS = 6


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _trace(t, v, minimum=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} samples, value has {len(v)}")
    if len(t) < minimum:
        raise ValueError(f"need at least {minimum} samples, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _window(t, t_start, t_stop):
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"window {t_start} to {t_stop} is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} leaves the trace "
                         f"{t[0]} to {t[-1]}")
    if np.count_nonzero((t >= t_start) & (t <= t_stop)) < 2:
        raise ValueError("window holds fewer than two samples")


def _integral(t, v, t_start, t_stop):
    """Trapezoidal integral over the window, ends interpolated."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, v)], v[inside],
                             [np.interp(t_stop, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


# ----------------------------------------------------------------------------
# Crossing rate
# ----------------------------------------------------------------------------

def downward_crossings(t, v, vth):
    """Times at which v falls from at or above vth to below it, interpolated."""
    t, v = _trace(t, v)
    vth = np.broadcast_to(np.asarray(vth, dtype=float), v.shape)
    if not np.all(np.isfinite(vth)):
        raise ValueError("non-finite threshold")
    over = v - vth
    index = np.nonzero((over[:-1] >= 0) & (over[1:] < 0))[0]
    fraction = over[index] / (over[index] - over[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def refractory_filter(times, refractory):
    """Crossings counted by a one-shot that ignores them for refractory after each."""
    counted = []
    last = -np.inf
    for time in times:
        if time - last >= refractory:
            counted.append(time)
            last = time
    return np.array(counted)


def crossing_rate(t, v, vth, t_start, t_stop, refractory=1e-3):
    """Counted downward crossings of vth per second over the window.

    The refractory runs from the trace's start, so a crossing counted just
    before the window can hide one just inside it, as in the pulse former.
    """
    if refractory < 0:
        raise ValueError("refractory must not be negative")
    t, v = _trace(t, v)
    _window(t, t_start, t_stop)
    counted = refractory_filter(downward_crossings(t, v, vth), refractory)
    count = np.count_nonzero((counted >= t_start) & (counted < t_stop))
    if count == 0:
        raise ValueError("no downward crossing of vth in the window")
    return count / (t_stop - t_start)


# ----------------------------------------------------------------------------
# Filter mean and pulse area
# ----------------------------------------------------------------------------

def filter_mean(t, v, t_start, t_stop):
    """Time-weighted mean over the window, trapezoidal."""
    t, v = _trace(t, v)
    _window(t, t_start, t_stop)
    return _integral(t, v, t_start, t_stop) / (t_stop - t_start)


def pulse_area(t, v, vmid, t_start, t_stop):
    """Integral of v - vmid over the window, V s."""
    t, v = _trace(t, v)
    if not np.isfinite(vmid):
        raise ValueError("non-finite mid-level")
    _window(t, t_start, t_stop)
    return _integral(t, v - vmid, t_start, t_stop)


# ----------------------------------------------------------------------------
# Settled level
# ----------------------------------------------------------------------------

def window_drift(t, v, t_start, t_stop):
    """Mean over the window and its drift: second half's mean less the first's."""
    t, v = _trace(t, v)
    _window(t, t_start, t_stop)
    middle = 0.5 * (t_start + t_stop)
    _window(t, t_start, middle)
    _window(t, middle, t_stop)
    first = _integral(t, v, t_start, middle) / (middle - t_start)
    second = _integral(t, v, middle, t_stop) / (t_stop - middle)
    return 0.5 * (first + second), second - first


def settled(drift, bound=DRIFT_BOUND):
    """True where a window's drift is within bound; a non-finite drift is not."""
    if not bound > 0:
        raise ValueError(f"drift bound {bound} must be positive")
    return bool(np.isfinite(drift) and abs(drift) <= bound)


# ----------------------------------------------------------------------------
# Time constant
# ----------------------------------------------------------------------------

def time_constant(t, v, t_step):
    """Time constant of a step response that starts at t_step.

    The initial value is v at t_step and the final value is the last sample.
    The time constant is the time from t_step to the first crossing of 63.2%
    of the way, interpolated.  The record must run on for five time
    constants after the step, or the final value is not settled.
    """
    t, v = _trace(t, v, minimum=3)
    if not (t[0] <= t_step < t[-1]):
        raise ValueError(f"step time {t_step} is outside the trace")
    initial = float(np.interp(t_step, t, v))
    final = float(v[-1])
    swing = final - initial
    if abs(swing) <= 1e-9 * max(1.0, abs(initial), abs(final)):
        raise ValueError("no step in the response")

    after = t > t_step
    times = np.concatenate([[t_step], t[after]])
    progress = np.concatenate([[0.0], (v[after] - initial) / swing])
    level = 1.0 - np.exp(-1.0)
    reached = np.nonzero(progress >= level)[0]
    if len(reached) == 0:
        raise ValueError("response never reaches 63.2% after the step")
    index = reached[0]
    fraction = (level - progress[index - 1]) / (progress[index] - progress[index - 1])
    crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    tau = crossing - t_step
    if t[-1] - t_step < SETTLED_TIME_CONSTANTS * tau:
        raise ValueError(f"record ends {t[-1] - t_step:.4g} s after the step, "
                         f"under {SETTLED_TIME_CONSTANTS:g} time constants")
    return tau


# ----------------------------------------------------------------------------
# DAC linearity
# ----------------------------------------------------------------------------

def dac_linearity(levels):
    """INL, DNL and reversals of the threshold DAC against its endpoint line.

    Levels are the thresholds in code order, falling as the code rises.  INL
    and DNL are in codes, positive where a level lies further below mid-level
    than the line puts it.  The returned inl_lsb and dnl_lsb are the largest
    magnitudes; inl and dnl hold the signed values per code and per step.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) != DAC_CODES:
        raise ValueError(f"need {DAC_CODES} levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("non-finite level")
    lsb = (levels[0] - levels[-1]) / (DAC_CODES - 1)
    if lsb <= 0:
        raise ValueError("levels do not fall from the first code to the last")

    inl = (levels[0] - levels) / lsb - np.arange(DAC_CODES)
    dnl = -np.diff(levels) / lsb - 1.0
    return {
        "lsb": lsb,
        "inl": inl,
        "dnl": dnl,
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "reversals": int(np.count_nonzero(np.diff(levels) >= 0)),
    }


# ----------------------------------------------------------------------------
# Pulse edges
# ----------------------------------------------------------------------------

def level_crossings(t, v, level):
    """Rising and falling crossings of level, interpolated.

    A rise goes from below level to at or above it, a fall from at or above
    it to below.
    """
    t, v = _trace(t, v)
    if not np.isfinite(level):
        raise ValueError("non-finite level")
    over = v - level
    rise = np.nonzero((over[:-1] < 0) & (over[1:] >= 0))[0]
    fall = np.nonzero((over[:-1] >= 0) & (over[1:] < 0))[0]

    def at(index):
        fraction = over[index] / (over[index] - over[index + 1])
        return t[index] + fraction * (t[index + 1] - t[index])

    return at(rise), at(fall)


def single_pulse(t, v, level, t_start, t_stop):
    """Rise and fall of the one high pulse inside the window.

    The signal must be low at the window's start, and the window must hold
    exactly one rise and one fall, the fall after the rise.
    """
    t, v = _trace(t, v)
    _window(t, t_start, t_stop)
    if np.interp(t_start, t, v) >= level:
        raise ValueError("pulse is high at the start of the window")
    rise, fall = level_crossings(t, v, level)
    rise = rise[(rise > t_start) & (rise < t_stop)]
    fall = fall[(fall > t_start) & (fall < t_stop)]
    if len(rise) != 1 or len(fall) != 1 or not fall[0] > rise[0]:
        raise ValueError(f"window holds {len(rise)} rising and {len(fall)} "
                         f"falling pulse edges, not one pulse")
    return float(rise[0]), float(fall[0])


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def linearity_error(rates, outputs):
    """Largest deviation of outputs from their least-squares line over rates.

    The line has a slope and an offset, so a zero-rate level error alone
    reads 0. The error is in percent of the output at the highest rate, which
    must be positive. Rates may come in any order; at least three distinct
    rates are needed, since any two lie on a line. Returns error_pct, slope,
    offset and the deviations in the order given.
    """
    rates = np.asarray(rates, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if rates.ndim != 1 or outputs.shape != rates.shape:
        raise ValueError(f"rates of shape {rates.shape} and outputs of shape "
                         f"{outputs.shape} do not pair")
    if not (np.all(np.isfinite(rates)) and np.all(np.isfinite(outputs))):
        raise ValueError("non-finite rate or output")
    if len(np.unique(rates)) != len(rates):
        raise ValueError("repeated rate")
    if len(rates) < 3:
        raise ValueError(f"need at least three rates, got {len(rates)}")
    top = outputs[np.argmax(rates)]
    if not top > 0:
        raise ValueError("no output above the zero-rate level at the highest rate")

    slope, offset = np.polyfit(rates, outputs, 1)
    deviation = outputs - (offset + slope * rates)
    return {
        "error_pct": float(100.0 * np.max(np.abs(deviation)) / top),
        "slope": float(slope),
        "offset": float(offset),
        "deviation": deviation,
    }


# ----------------------------------------------------------------------------
# Logged figures and codes
# ----------------------------------------------------------------------------

def logged_value(log, name):
    """The one value that an ngspice log prints as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not finite")
    return value


def code_from_bits(levels, vdd):
    """Code from its bit voltages, least significant bit first.

    A bit between 10% and 90% of the supply is undecided and fails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODE_BITS,):
        raise ValueError(f"need {CODE_BITS} bit levels, got shape {levels.shape}")
    if not (np.isfinite(vdd) and vdd > 0) or not np.all(np.isfinite(levels)):
        raise ValueError("non-finite bit level or supply")
    code = 0
    for bit, level in enumerate(levels):
        if BIT_LOW * vdd < level < BIT_HIGH * vdd:
            raise ValueError(f"code bit {bit} at {level:.3g} V, neither 0 nor 1")
        code |= int(level > 0.5 * vdd) << bit
    return code


def logged_code(log, prefix, vdd):
    """Code from the bit levels that a log prints as prefix0 to prefix5."""
    return code_from_bits([logged_value(log, f"{prefix}{bit}")
                           for bit in range(CODE_BITS)], vdd)
