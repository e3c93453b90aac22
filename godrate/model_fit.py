# ============================================================================
# model_fit.py  Block runs and parameter fits of the Verilog-A model
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from godrate import recording as rec
from godrate.measure import (DRIFT_BOUND, level_crossings, pulse_area, settled,
                             single_pulse, window_drift)
from godrate.waveform import read_wrdata, require

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model"
MODULES = ("detect_comparator", "pulse_former", "rate_filter", "rate_comparator")

# Runs of ngspice at once inside one bench
JOBS = 2

# Comparator sweeps, V: a coarse one finds the trip and its span, a fine one
# of FINE_POINTS steps over FINE_SPANS spans either side (at least one
# coarse step) gives the gain
COARSE_SPAN = 30e-3
COARSE_STEP = 0.2e-3
FINE_SPANS = 5
FINE_POINTS = 1000

# Rate comparator step, V and s: through the coarse trip, this far each side
RATE_OVERDRIVE = 1e-3
RATE_STEP_TIME = 0.5e-3
RATE_STEP_STOP = 5.5e-3

# Pulse run, s: one spike of the 100/s template at 255 ms, 155 ms after the
# servo lets go; the idle levels are read before it, the pulse area over
# 4 ms and the filter's response to the end of the run, six time constants
SPIKE_TIME = 0.255
SPIKE_GATE = (0.2545, 0.2580)
IDLE_WINDOW = (0.200, 0.254)
PULSE_WINDOW = (0.254, 0.258)
PULSE_STOP = 0.37

# Filter run, s: servo released at 120 ms, step of 40 mV at 250 ms, levels
# read over 50 ms before it, clear of its edge, and 170 ms after it
STEP_TIME = 0.25
STEP_RISE = 1e-6
PRE_WINDOW = (0.199, 0.249)
POST_WINDOW = (0.42, 0.47)
FILTER_STOP = 0.47

# Share of the step over which the trajectory is fitted: clear of the
# filter's inner poles at the start and of the settled level at the end
TRAJECTORY = (0.85, 0.05)

# Compression voltage search, V, and the model's integration step for one
# pulse, share of the pulse width
VLIN_RANGE = (1e-3, 10.0)
VLIN_POINTS = 400
PULSE_STEPS = 400

LOG_FAILURE = re.compile(r"\berror\b|timestep too small|simulation interrupted|aborted",
                         re.IGNORECASE)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def comparator_fit(x, out, vdd, rising):
    """Trip, gain and swing of a comparator's DC transfer.

    The model is out = vdd (lo + (hi - lo) (1 + tanh(s gain (x - trip))) / 2)
    with s = +1 where out rises with x and -1 where it falls. lo and hi are
    the ends of the sweep as shares of vdd, the trip is the crossing of
    their midpoint, and the gain comes from the span between the 25% and
    75% crossings, where tanh is +-0.5. The transfer must cross each level
    once. A transfer that jumps within one sweep step (a regenerative
    comparator) gets the gain of a transition one step wide, and resolved
    is then false.
    """
    x = np.asarray(x, dtype=float)
    out = np.asarray(out, dtype=float)
    if x.ndim != 1 or out.shape != x.shape or x.size < 5:
        raise ValueError("sweep and output must pair, five points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(out))):
        raise ValueError("non-finite sweep point")
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep must rise strictly")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} must be positive")

    first, last = out[0], out[-1]
    low, high = (first, last) if rising else (last, first)
    if not high - low > 0.5 * vdd:
        raise ValueError(f"output swings {low:.3g} to {high:.3g} V, not a "
                         f"{'rising' if rising else 'falling'} comparator at {vdd:g} V")

    def crossing(share):
        level = low + share * (high - low)
        rise, fall = level_crossings(x, out, level)
        found = rise if rising else fall
        if len(found) != 1 or len(rise) + len(fall) != 1:
            raise ValueError(f"output crosses {share:.0%} of its swing "
                             f"{len(rise) + len(fall)} times, not once")
        return float(found[0])

    trip = crossing(0.5)
    span = abs(crossing(0.75) - crossing(0.25))
    step = float(np.max(np.diff(x)))
    return {"trip": trip, "gain": 2 * math.atanh(0.5) / max(span, step),
            "out_lo": low / vdd, "out_hi": high / vdd, "resolved": span >= 2 * step}


def pulse_fit(t, vpulse, vmid, pulse, vdd, idle_window=IDLE_WINDOW,
              window=PULSE_WINDOW):
    """Idle level, width and amplitude of one pulse.

    The idle level is the mean of vpulse - vmid over idle_window, the width
    runs between the crossings of half the supply by the pulse signal, and
    the amplitude is the area above the idle level over window divided by
    the width, so that amplitude x width keeps the area.
    """
    t = np.asarray(t, dtype=float)
    above = np.asarray(vpulse, dtype=float) - np.asarray(vmid, dtype=float)
    idle, _ = window_drift(t, above, *idle_window)
    rise, fall = single_pulse(t, pulse, 0.5 * vdd, *window)
    width = fall - rise
    area = pulse_area(t, above, idle, *window)
    if not area > 0:
        raise ValueError(f"pulse area {area:.3g} V s above the idle level is not positive")
    return {"idle": idle, "width": width, "amplitude": area / width,
            "area": area, "rise": rise}


def first_crossing(t, v, level, after, rising):
    """Time of the first rising or falling crossing of level after a time."""
    rise, fall = level_crossings(t, v, level)
    found = rise if rising else fall
    found = found[found > after]
    if len(found) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of "
                         f"{level:.4g} V after {after:.4g} s")
    return float(found[0])


def detect_lag(t, vin, vth, det, vdd, vos, after):
    """Output lag of the detection comparator: delay from vin falling
    through its trip vth + vos to det rising through half the supply, over
    ln 2, the delay of a first-order lag to half its step."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(vth, dtype=float) + vos - np.asarray(vin, dtype=float)
    start = first_crossing(t, difference, 0.0, after, rising=True)
    stop = first_crossing(t, det, 0.5 * vdd, start, rising=True)
    return (stop - start) / math.log(2.0)


def step_lag(t, out, vdd, step_time):
    """Output lag of a comparator after an input step that makes it rise:
    delay from the step to the output at half the supply, over ln 2."""
    return (first_crossing(t, out, 0.5 * vdd, step_time, rising=True)
            - step_time) / math.log(2.0)


def log_sinh(z):
    """log(sinh(z)) for positive z without overflow."""
    z = np.asarray(z, dtype=float)
    return z + np.log1p(-np.exp(-2.0 * z)) - math.log(2.0)


def trajectory_fit(t, y, vlin):
    """Rate and residual of log(sinh(y / vlin)) against t.

    The trajectory of dy/dt = -k vlin tanh(y / vlin) obeys
    sinh(y / vlin) = sinh(y0 / vlin) exp(-k t), a line in t.
    """
    z = log_sinh(y / vlin)
    slope, offset = np.polyfit(t, z, 1)
    residual = z - (offset + slope * t)

    # Residual in the units of y, so that every vlin is judged alike
    weight = vlin * np.tanh(y / vlin) / y
    return -slope, float(np.sqrt(np.mean((residual * y * weight) ** 2)))


def compression_fit(t, y, bounds=VLIN_RANGE, iterations=60):
    """Gm/C and compression voltage of a positive, decaying step error y(t).

    A golden-section search on log(vlin) picks the vlin whose trajectory
    line fits best; the rate of that line is Gm/C.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape or t.size < 10:
        raise ValueError("trajectory must pair time and error, ten points or more")
    if not np.all(y > 0):
        raise ValueError("step error must stay positive")

    def cost(log_vlin):
        return trajectory_fit(t, y, math.exp(log_vlin))[1]

    low, high = math.log(bounds[0]), math.log(bounds[1])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    cost_low, cost_high = cost(inner_low), cost(inner_high)
    for _ in range(iterations):
        if cost_low <= cost_high:
            high, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = high - ratio * (high - low)
            cost_low = cost(inner_low)
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + ratio * (high - low)
            cost_high = cost(inner_high)
    vlin = math.exp(0.5 * (low + high))
    rate, _ = trajectory_fit(t, y, vlin)
    return {"gm_c": rate, "vlin": vlin}


def filter_fit(t, vrate, vin, vmid, step_time=STEP_TIME, pre=PRE_WINDOW,
               post=POST_WINDOW, trajectory=TRAJECTORY):
    """Follower gain, offset, Gm/C and compression from a settled step.

    Both levels must be settled (window halves within the drift bound).
    With the pair difference e = vos + gain_dc (vin - vmid) - (vrate - vmid),
    the settled levels give gain_dc and vos, and after the step the error
    y = v_final - vrate obeys dy/dt = -gm_c vlin tanh(y / vlin).
    """
    t = np.asarray(t, dtype=float)
    vrate = np.asarray(vrate, dtype=float)
    before, drift_before = window_drift(t, vrate, *pre)
    after, drift_after = window_drift(t, vrate, *post)
    for name, drift in (("before", drift_before), ("after", drift_after)):
        if not settled(drift):
            raise ValueError(f"filter level {name} the step drifts by "
                             f"{drift * 1e6:.1f} uV against {DRIFT_BOUND * 1e6:g}")
    input_before, _ = window_drift(t, vin, *pre)
    input_after, _ = window_drift(t, vin, *post)
    if not abs(input_after - input_before) > 1e-3:
        raise ValueError("no input step between the windows")
    gain_dc = (after - before) / (input_after - input_before)
    vos = (before - vmid) - gain_dc * (input_before - vmid)

    swing = after - before
    if not swing > 0:
        raise ValueError("the filter does not rise with its input step")
    error = (after - vrate) / swing
    first, last = trajectory
    use = (t > step_time) & (t < post[0])
    use &= (error < first) & (error > last)
    if np.count_nonzero(use) < 10:
        raise ValueError("too few points on the step trajectory")
    fit = compression_fit(t[use], error[use] * swing)
    return {"gain_dc": gain_dc, "vos": vos, "drift_before": drift_before,
            "drift_after": drift_after, **fit}


def pulse_response(t, vrate, gm_c, start, zero_window=IDLE_WINDOW):
    """Integral of vrate above its settled level from start, V s.

    The level before the pulse must be settled. The run ends on the
    filter's exponential tail, whose remainder, the last deviation over
    gm_c, is added.
    """
    t = np.asarray(t, dtype=float)
    vrate = np.asarray(vrate, dtype=float)
    zero, drift = window_drift(t, vrate, *zero_window)
    if not settled(drift):
        raise ValueError(f"filter level before the pulse drifts by "
                         f"{drift * 1e6:.1f} uV against {DRIFT_BOUND * 1e6:g}")
    if not gm_c > 0:
        raise ValueError(f"Gm/C of {gm_c} is not positive")
    integral = pulse_area(t, vrate, zero, start, t[-1])
    return integral + (vrate[-1] - zero) / gm_c, zero


def model_pulse_gain(vlin, gm_c, gain_dc, amplitude, width, steps=PULSE_STEPS):
    """Output integral over input area of the model filter for one pulse.

    The pulse is amplitude for width. During it the deviation y of vrate
    from its zero-rate level obeys dy/dt = gm_c vlin tanh((gain_dc amplitude
    - y) / vlin), integrated by RK4, and after it the tail's integral is
    exact: with sinh(y / vlin) = S exp(-gm_c t), it is vlin / gm_c times
    the integral of asinh(s) / s from 0 to S. vlin may be an array.
    """
    scalar = np.ndim(vlin) == 0
    vlin = np.atleast_1d(np.asarray(vlin, dtype=float))
    drive = gain_dc * amplitude
    step = width / steps
    y = np.zeros_like(vlin)
    inside = 0.0

    def slope(level):
        return gm_c * vlin * np.tanh((drive - level) / vlin)

    for _ in range(steps):
        k1 = slope(y)
        k2 = slope(y + 0.5 * step * k1)
        k3 = slope(y + 0.5 * step * k2)
        k4 = slope(y + step * k3)
        change = step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        inside = inside + step * (y + 0.5 * change)
        y = y + change

    # Tail: the integral of asinh(s)/s on a log grid, s from S 1e-9 to S
    top = np.sinh(np.minimum(y / vlin, 700.0))
    share = np.logspace(-9, 0, 2000)
    s = np.outer(top, share)
    tail = np.trapezoid(np.arcsinh(s), np.log(share), axis=1) + 1e-9 * top
    gain = (inside + vlin / gm_c * tail) / (amplitude * width)
    return float(gain[0]) if scalar else gain


def pulse_compression(charge_gain, gm_c, gain_dc, amplitude, width,
                      bounds=VLIN_RANGE, points=VLIN_POINTS):
    """Compression voltage at which the model filter passes one pulse with
    the charge gain of the transistors.

    The model's gain rises with vlin towards gain_dc. A transistor gain at
    or above the model's largest takes the upper bound (no compression);
    one below the smallest fails.
    """
    grid = np.logspace(math.log10(bounds[0]), math.log10(bounds[1]), points)
    gains = model_pulse_gain(grid, gm_c, gain_dc, amplitude, width)
    if np.any(np.diff(gains) <= 0):
        raise ValueError("model pulse gain does not rise with vlin")
    if charge_gain >= gains[-1]:
        return float(grid[-1])
    if charge_gain < gains[0]:
        raise ValueError(f"pulse charge gain {charge_gain:.4g} is below the "
                         f"model's smallest, {gains[0]:.4g}")
    return float(np.exp(np.interp(charge_gain, gains, np.log(grid))))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def corner():
    """Corner supply and bench references from signoff's environment."""
    names = {"vdd": "SIGNOFF_VDD", "vmid": "SIGNOFF_VMID", "vref": "SIGNOFF_VREF",
             "vtarget": "SIGNOFF_VTARGET", "ibias": "SIGNOFF_IBIAS"}
    missing = [variable for variable in names.values() if variable not in os.environ]
    if missing:
        raise KeyError(f"not set: {', '.join(missing)}")
    return {name: float(os.environ[variable]) for name, variable in names.items()}


def write_spikes(folder, start, stop, duration, rate=100.0):
    """The 100/s template's spikes that start from start to before stop.

    A gated template puts every spike's breakpoints into the transient, so
    each run gets only the spikes that it passes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    if start < stop:
        times, amplitudes = rec.periodic_spikes(rate, duration, start=start, stop=stop)
    else:
        times, amplitudes = np.array([]), np.array([])
    breaks, values = rec.spike_pwl(times, amplitudes, duration)
    rec.write_subckt(folder / "spikes.spice", "spikes", breaks, values,
                     f"spikes  {rate:g}/s template from {start:g} s to {stop:g} s")


def write_deck(folder, deck, **fields):
    """Fill a deck template of benches/model into folder/run.sp."""
    folder.mkdir(parents=True, exist_ok=True)
    text = Template((DECKS / deck).read_text()).substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, **fields)
    (folder / "run.sp").write_text(text)
    return folder


def run_decks(folders, jobs=JOBS):
    """ngspice on run.sp in each folder, at most jobs at once; CPU s of each.

    A run fails on a non-zero exit or on an error line in its log.
    """
    waiting = list(folders)
    running = {}
    cpu = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            folder = waiting.pop(0)
            with open(folder / "run.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                           stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = folder
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder = running.pop(pid)
        cpu[folder] = usage.ru_utime + usage.ru_stime
        lines = [line.strip() for line in (folder / "run.log").read_text().splitlines()
                 if LOG_FAILURE.search(line)]
        if os.waitstatus_to_exitcode(status) != 0 or lines:
            failed.append(f"{folder.name} ({'; '.join(lines[:2]) or 'exit status'})")
    if failed:
        raise RuntimeError(f"ngspice failed in {', '.join(failed)}")
    return cpu


def comparator_sweeps(work, coarse=None):
    """Folders of the detection and rate comparator sweeps: coarse, or fine
    about the coarse fits given."""
    folders = []
    for name in ("detect", "rate"):
        if coarse is None:
            start, stop, step, tag = -COARSE_SPAN, COARSE_SPAN, COARSE_STEP, "coarse"
        else:
            trip = coarse[name]["trip"]
            half = max(FINE_SPANS * 2 * math.atanh(0.5) / coarse[name]["gain"],
                       COARSE_STEP)
            start, stop = trip - half, trip + half
            step, tag = 2 * half / FINE_POINTS, "fine"
        folders.append(write_deck(work / f"fit_{name}_{tag}", f"fit_{name}.sp",
                                  start=f"{start:.9g}", stop=f"{stop:.9g}",
                                  step=f"{step:.9g}"))
    return folders


def read_sweep(folder, name, vdd):
    data = read_wrdata(folder / f"fit_{name}.txt")
    column = "v(det)" if name == "detect" else "v(rate_hi)"
    x, out = require(data, "v-sweep", column)
    return comparator_fit(x, out, vdd, rising=(name == "rate"))


def fit_corner(work):
    """Run the block decks in work and fit every model parameter.

    Returns the parameters by model, the fit's side figures and the CPU
    seconds of the block runs.
    """
    levels = corner()
    vdd = levels["vdd"]
    cpu = {}

    # Pulse and filter runs with the coarse sweeps
    pulse_folder = write_deck(work / "fit_pulse", "fit_pulse.sp",
                              spike=f"{SPIKE_TIME:g}", stop=f"{PULSE_STOP:g}")
    write_spikes(pulse_folder, *SPIKE_GATE, PULSE_STOP)
    filter_folder = write_deck(work / "fit_filter", "fit_filter.sp",
                               step_time=f"{STEP_TIME:g}",
                               step_end=f"{STEP_TIME + STEP_RISE:.9g}",
                               stop=f"{FILTER_STOP:g}")
    coarse_folders = comparator_sweeps(work)
    cpu.update(run_decks([filter_folder, pulse_folder] + coarse_folders))
    coarse = {name: read_sweep(folder, name, vdd)
              for name, folder in zip(("detect", "rate"), coarse_folders)}
    fine_folders = comparator_sweeps(work, coarse)
    trip = coarse["rate"]["trip"]
    step_folder = write_deck(work / "fit_rate_step", "fit_rate_step.sp",
                             below=f"{trip - RATE_OVERDRIVE:.9g}",
                             above=f"{trip + RATE_OVERDRIVE:.9g}",
                             step_time=f"{RATE_STEP_TIME:g}",
                             step_end=f"{RATE_STEP_TIME + 1e-6:.9g}",
                             stop=f"{RATE_STEP_STOP:g}")
    cpu.update(run_decks(fine_folders + [step_folder]))
    detect = read_sweep(fine_folders[0], "detect", vdd)
    rate = read_sweep(fine_folders[1], "rate", vdd)

    t, rate_hi = require(read_wrdata(step_folder / "fit_rate_step.txt"),
                         "time", "v(rate_hi)")
    rate_lag = step_lag(t, rate_hi, vdd, RATE_STEP_TIME)

    t, vrate, vstep = require(read_wrdata(filter_folder / "fit_filter.txt"),
                              "time", "v(vrate)", "v(vpulse)")
    loop = filter_fit(t, vrate, vstep, levels["vmid"])

    t, vpulse, vmid, pulse, det, vin, vth, vrate = require(
        read_wrdata(pulse_folder / "fit_pulse.txt"), "time", "v(vpulse)", "v(vmid)",
        "v(pulse)", "v(det)", "v(vin)", "v(vth)", "v(vrate)")
    shape = pulse_fit(t, vpulse, vmid, pulse, vdd)
    lag = detect_lag(t, vin, vth, det, vdd, detect["trip"], SPIKE_GATE[0])

    # Compression from the filter's output integral for the one pulse
    charge, _ = pulse_response(t, vrate, loop["gm_c"], PULSE_WINDOW[0])
    charge_gain = charge / shape["area"]
    vlin = pulse_compression(charge_gain, loop["gm_c"], loop["gain_dc"],
                             shape["amplitude"], shape["width"])

    parameters = {
        "detect_comparator": {"vos": detect["trip"], "gain": detect["gain"],
                              "out_lo": detect["out_lo"], "out_hi": detect["out_hi"],
                              "tau": lag},
        "pulse_former": {"width": shape["width"], "amplitude": shape["amplitude"],
                         "idle": shape["idle"]},
        "rate_filter": {"gm_c": loop["gm_c"], "vlin": vlin,
                        "gain_dc": loop["gain_dc"], "vos": loop["vos"]},
        "rate_comparator": {"trip": rate["trip"], "gain": rate["gain"],
                            "out_lo": rate["out_lo"], "out_hi": rate["out_hi"],
                            "tau": rate_lag},
    }
    figures = {"pulse_area_uvs": shape["area"] * 1e6,
               "pulse_charge_gain": charge_gain,
               "step_vlin_mv": loop["vlin"] * 1e3,
               "filter_drift_uv": 1e6 * max(abs(loop["drift_before"]),
                                            abs(loop["drift_after"]))}
    return parameters, figures, cpu


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

def model_cards(parameters):
    """ngspice .model lines, one model per block, named BLOCK_va."""
    lines = []
    for block in MODULES:
        values = " ".join(f"{name}={value:.9g}"
                          for name, value in parameters[block].items())
        lines.append(f".model {block}_va {block}_model {values}")
    return "\n".join(lines) + "\n"


def osdi_lines():
    """.control lines that load the compiled model; every file must exist."""
    missing = [name for name in MODULES if not (OSDI / f"{name}.osdi").is_file()]
    if missing:
        raise FileNotFoundError(f"no {', '.join(missing)} in {OSDI}: run make model")
    return "\n".join(f"pre_osdi {OSDI / name}.osdi" for name in MODULES) + "\n"


def printed(parameters):
    """The parameters as 'block_name = value' lines."""
    return [f"{block}_{name} = {value:.6g}"
            for block in MODULES for name, value in parameters[block].items()]


def fit_and_report(work):
    """Fit the corner in work, print its parameters and figures, return them."""
    parameters, figures, cpu = fit_corner(work)
    for line in printed(parameters):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_cpu_s = {sum(cpu.values()):.1f}")
    return parameters


def main():
    fit_and_report(Path(os.environ["SIGNOFF_DIR"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
