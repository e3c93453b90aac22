# ============================================================================
# last_step.py  Last search step on transistors around the model's code
# ============================================================================

import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

# Put the project root on the path; python3 puts only benches/ there
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from godrate import recording as rec
from godrate import study
from godrate.measure import DRIFT_BOUND, logged_code, logged_value, settled
from godrate.search import CODE_MAX

SEARCH_TEMPLATE = ROOT / "tests/cases/last_step_search.spice"
STEP_TEMPLATE = ROOT / "tests/cases/last_step.spice"
DECK = ROOT / "benches/last_step_deck.sp"
LOGIC = ROOT / "benches/include/logic_cosim.spice"

# Transistor timeline, s (the deck's clock, reset and resume)
SAMPLES_FROM = 0.755
DECISION = 1.385
STOP = 1.390
BEFORE = 1.380
AFTER = 1.3895

# Spikes start this long before the first sample: five time constants at
# the filter's largest corner value (18.8 ms), from its quiet level
SETTLING = 0.100

# Quiet window for the filters' drift, s: from 300 ms after the servo lets
# go at 100 ms, before the first spike at 655 ms
QUIET_FROM = 0.400
QUIET_TO = 0.600


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def read_pwl(path):
    """Breakpoints of the one PWL source in a recording subcircuit."""
    text = Path(path).read_text()
    body = re.search(r"pwl\((.*?)\)", text, re.S | re.I)
    if not body:
        raise ValueError(f"{path}: no PWL source")
    numbers = np.array(body.group(1).replace("+", " ").split(), dtype=float)
    if numbers.size < 4 or numbers.size % 2:
        raise ValueError(f"{path}: PWL breakpoints are not pairs")
    times, values = numbers[0::2], numbers[1::2]
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: PWL times do not ascend")
    return times, values


def template_spikes(path):
    """Spike times and amplitudes of the last-step template in path.

    The spikes come from godrate.recording, and the file must hold exactly
    them: every negative peak of its PWL is checked against them.
    """
    times, values = read_pwl(path)
    duration = times[-1]
    spike_times, amplitudes = rec.last_step_spikes(duration)
    peaks = spike_times + 0.5 * rec.NEGATIVE_PHASE
    index = np.clip(np.searchsorted(times, peaks), 1, times.size - 1)
    index -= (peaks - times[index - 1]) < (times[index] - peaks)

    # The file keeps eight digits of time and six of value
    if (not np.allclose(times[index], peaks, rtol=0, atol=1e-6)
            or not np.allclose(values[index], -amplitudes, rtol=1e-5, atol=0)):
        raise ValueError(f"{path}: spikes differ from the last-step template")
    return spike_times, amplitudes, duration


# ----------------------------------------------------------------------------
# Centre code from the ideal-block search
# ----------------------------------------------------------------------------

def centre_code(corner):
    """Final code of the ideal-block search on the long template.

    The search, the filter table and the trip-point shift are those of the
    search study, with the pulse-area factor of the corner.
    """
    spike_times, amplitudes, duration = template_spikes(SEARCH_TEMPLATE)
    count = int(round(duration / rec.SAMPLE_STEP)) + 1
    sample_times = np.arange(count) * rec.SAMPLE_STEP
    signal = np.zeros(count)
    rec.add_spikes(sample_times, signal, spike_times, amplitudes, rec.SAMPLE_STEP)

    code, times = study.code_crossings(signal, rec.SAMPLE_STEP)
    code, times = study.counted_pulses(code, times)
    edges = int(round(duration / study.CLOCK_PERIOD))
    vrate = study.rate_table(code, times, edges + 1)

    shift, _ = study.calibration_shift(100)
    final = study.run_search(vrate, study.CORNERS[corner], study.TARGET - shift,
                             study.CALIBRATED_STEPS)
    return final, shift


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def write_spikes(path, start, stop, duration):
    """The step template's spikes that start from start to stop, quiet before."""
    spike_times, amplitudes, length = template_spikes(STEP_TEMPLATE)
    if length < duration:
        raise ValueError(f"{STEP_TEMPLATE}: shorter than the run")
    keep = (spike_times >= start) & (spike_times < stop)
    times, values = rec.spike_pwl(spike_times[keep], amplitudes[keep], duration)
    rec.write_subckt(path, "spikes", times, values,
                     f"spikes  last_step template from {start:g} s to {stop:g} s")


def write_deck(folder, preset):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic_cosim.spice").write_text(
        LOGIC.read_text().replace("$ROOT", str(ROOT)))
    write_spikes(folder / "spikes.spice", SAMPLES_FROM - SETTLING, DECISION, STOP)

    bits = {f"p{bit}": (preset >> bit) & 1 for bit in range(6)}
    deck = Template(DECK.read_text()).substitute(
        bits, preset=preset, root=ROOT,
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        spikes_on=f"{SAMPLES_FROM - SETTLING:g}", stop=STOP, before=BEFORE,
        after=AFTER, quiet_from=f"{QUIET_FROM:g}", quiet_to=f"{QUIET_TO:g}",
        quiet_mid=f"{0.5 * (QUIET_FROM + QUIET_TO):g}")
    (folder / "run.sp").write_text(deck)


def read_run(folder, preset, vdd):
    """End code of one run, and its filters' drift over the quiet window."""
    log = (folder / "run.log").read_text()
    if re.search(r"^error|timestep too small|simulation interrupted", log,
                 re.M | re.I):
        raise RuntimeError(f"{folder.name}: ngspice stopped; see {folder}/run.log")
    drift = max(abs(logged_value(log, "drift_rate_uv")),
                abs(logged_value(log, "drift_tref_uv"))) * 1e-6
    start = logged_code(log, "before", vdd)
    if start != preset:
        raise RuntimeError(f"{folder.name}: code {start} before the decision, "
                           f"preset {preset}")
    if (logged_value(log, "busy_before") < 0.5 * vdd
            or logged_value(log, "done_after") < 0.5 * vdd):
        raise RuntimeError(f"{folder.name}: the step did not run to its end")
    return logged_code(log, "after", vdd), drift


def run_both(folders):
    """Both decks at once, one ngspice thread each; CPU seconds of each."""
    running = {}
    for folder in folders:
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
        running[process.pid] = folder
    cpu = {}
    failed = []
    while running:
        pid, status, usage = os.wait4(-1, 0)
        folder = running.pop(pid)
        cpu[folder] = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(folder.name)
    if failed:
        raise RuntimeError(f"ngspice failed in {', '.join(failed)}")
    return cpu


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in study.CORNERS:
        raise ValueError(f"no pulse-area factor for corner {corner}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"])

    began = time.process_time()
    centre, shift = centre_code(corner)
    print(f"centre code {centre} comes from the ideal-block search, because "
          f"this bench does not run the Verilog-A model's search yet (trip shift "
          f"{shift * 1e3:.3f} mV, {time.process_time() - began:.0f} s)")
    print(f"centre_code = {centre}")
    presets = [centre - 1, centre + 1]
    if min(presets) < 0 or max(presets) > CODE_MAX:
        raise ValueError(f"centre code {centre} leaves no code on each side")

    folders = [work / f"preset_{preset}" for preset in presets]
    for folder, preset in zip(folders, presets):
        write_deck(folder, preset)
    cpu = run_both(folders)

    errors = []
    drifts = []
    for folder, preset in zip(folders, presets):
        end, drift = read_run(folder, preset, vdd)
        errors.append(abs(end - centre))
        drifts.append(drift)
        print(f"preset {preset}: end code {end}, quiet drift {drift * 1e6:.1f} uV, "
              f"{cpu[folder]:.0f} CPU s")
    print(f"drift_uv = {max(drifts) * 1e6:.2f}")
    if not all(settled(drift) for drift in drifts):
        raise RuntimeError(f"a filter drifts beyond {DRIFT_BOUND * 1e6:.0f} uV "
                           f"over {QUIET_FROM:g} to {QUIET_TO:g} s; the step "
                           f"started from an unsettled level")
    print(f"error_codes = {max(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
