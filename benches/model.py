# ============================================================================
# model.py  Verilog-A model against the transistors at 100 spikes/s
# ============================================================================

import os
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

# Put the project root on the path; python3 puts only benches/ there
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from godrate import model_fit
from godrate.measure import DRIFT_BOUND, level_crossings, settled, window_drift
from godrate.waveform import read_wrdata, require

DECKS = ROOT / "benches" / "model"
RATE = 100

# Zero-rate run, s: servo released at 100 ms, level read 100 ms later
ZERO_STOP = 0.30
ZERO_WINDOW = (0.20, 0.30)

# 100/s run, s: spikes from 100 ms, as the servo lets go, and the level read
# over ten whole periods from 150 ms later, eight time constants at 19.5 ms
SPIKES_ON = 0.10
RATE_STOP = 0.35
RATE_WINDOW = (0.25, 0.35)

# Largest time step of the model runs, s
MODEL_STEP = 10e-6


def write_channel(folder, kind, spiking, parameters=None):
    """Fill channel.sp for the transistors or the model, quiet or at 100/s."""
    folder.mkdir(parents=True, exist_ok=True)
    servo = "{vtarget}" if spiking else "{vmid}"
    blocks = Template((DECKS / f"blocks_{kind}.spice").read_text()).substitute(
        servo_level=servo)
    if kind == "model":
        (folder / "cards.spice").write_text(model_fit.model_cards(parameters))
        netlist_line, osdi, max_step = "", model_fit.osdi_lines(), f"{MODEL_STEP:g}"
    else:
        netlist_line = f".include {os.environ['SIGNOFF_NETLIST']}"
        osdi, max_step = "", "1m"
    stop = RATE_STOP if spiking else ZERO_STOP
    spikes_on = SPIKES_ON if spiking else stop
    model_fit.write_spikes(folder, spikes_on, stop, stop)
    deck = Template((DECKS / "channel.sp").read_text()).substitute(
        title=f"{kind}, {'100/s' if spiking else 'zero rate'}",
        header=os.environ["SIGNOFF_HEADER"], netlist_line=netlist_line, root=ROOT,
        spikes_on=f"{spikes_on:g}",
        servo_level=servo, blocks=blocks, osdi=osdi, stop=f"{stop:g}",
        max_step=max_step)
    (folder / "run.sp").write_text(deck)
    return folder


def read_level(folder, window, pulses, vdd):
    """Settled mean of vrate over window, its drift, and the pulse count check."""
    t, vrate, pulse = require(read_wrdata(folder / "channel.txt"),
                              "time", "v(vrate)", "v(pulse)")
    starts, _ = level_crossings(t, pulse, 0.5 * vdd)
    count = np.count_nonzero((starts >= window[0]) & (starts < window[1]))
    if count != pulses:
        raise ValueError(f"{folder.name}: {count} pulses in the window, {pulses} spikes")
    return window_drift(t, vrate, *window)


def levels(work, kind, parameters, vdd):
    """Zero-rate and 100/s levels of one kind, both runs at once."""
    folders = [write_channel(work / f"{kind}_zero", kind, False, parameters),
               write_channel(work / f"{kind}_{RATE}", kind, True, parameters)]
    cpu = model_fit.run_decks(folders)
    zero = read_level(folders[0], ZERO_WINDOW, 0, vdd)
    spiking = read_level(folders[1], RATE_WINDOW,
                         round(RATE * (RATE_WINDOW[1] - RATE_WINDOW[0])), vdd)
    return zero, spiking, sum(cpu.values())


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    began = time.time()

    parameters = model_fit.fit_and_report(work)

    # Model first: it takes seconds, and a failed model stops the bench early
    found = {}
    for kind in ("model", "transistor"):
        zero, spiking, seconds = levels(work, kind, parameters, vdd)
        found[kind] = spiking[0] - zero[0]
        print(f"{kind}: zero-rate level {zero[0] * 1e3:.4f} mV "
              f"(drift {zero[1] * 1e6:+.2f} uV), {RATE}/s level "
              f"{spiking[0] * 1e3:.4f} mV (drift {spiking[1] * 1e6:+.2f} uV), "
              f"{found[kind] * 1e6:.2f} uV above zero rate, {seconds:.0f} CPU s")
        print(f"{kind}_zero_mv = {zero[0] * 1e3:.5f}")
        print(f"{kind}_level_uv = {found[kind] * 1e6:.3f}")
        print(f"{kind}_drift_uv = {max(abs(zero[1]), abs(spiking[1])) * 1e6:.2f}")
        print(f"{kind}_cpu_s = {seconds:.1f}")
        unsettled = [name for name, level in (("zero rate", zero), (f"{RATE}/s", spiking))
                     if not settled(level[1])]
        if unsettled:
            raise ValueError(f"{kind}: {', '.join(unsettled)} drifts beyond "
                             f"{DRIFT_BOUND * 1e6:.0f} uV between window halves")

    if not found["transistor"] > 0:
        raise ValueError("the transistors' level at 100/s is not above their zero-rate level")
    error = 100 * abs(found["model"] - found["transistor"]) / found["transistor"]
    print(f"bench_wall_s = {time.time() - began:.0f}")
    print(f"error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
