# ============================================================================
# recording.py  Fixed-seed recordings and templates for ngspice
# ============================================================================

import argparse
import re
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Spike shape: a negative half-sine, then a positive half-sine at 0.4 of the
# amplitude, so a spike lasts 0.9 ms and its amplitude is the negative peak.
NEGATIVE_PHASE = 0.3e-3
POSITIVE_PHASE = 0.6e-3
POSITIVE_RATIO = 0.4
SPIKE_LENGTH = NEGATIVE_PHASE + POSITIVE_PHASE

# Poisson recording
SAMPLE_STEP = 20e-6
POISSON_RATE = 200.0
AMPLITUDE_MIN = 0.060
AMPLITUDE_MAX = 0.150
NOISE_RMS = 0.015
NOISE_BAND = (300.0, 5000.0)

# Last-step template
LAST_STEP_INTERVAL = 5.13e-3
LADDER_STEP = 0.001
LADDER_SEED = "ladder_shuffle"

SEGMENTS_PER_PHASE = 8
SEED_PATTERN = re.compile(r"[a-z][a-z0-9_]*\Z")


@dataclass
class Recording:
    """Sampled signal relative to the mid-level, with its spikes."""
    name: str
    time: np.ndarray
    signal: np.ndarray
    spike_times: np.ndarray
    amplitudes: np.ndarray


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def generator(seed_name):
    """Generator seeded by the CRC-32 of a readable seed name."""
    if not isinstance(seed_name, str) or not SEED_PATTERN.match(seed_name):
        raise ValueError(f"seed name {seed_name!r} must be lower-case letters, "
                         "digits and underscores, starting with a letter")
    return np.random.default_rng(zlib.crc32(seed_name.encode("ascii")))


def seed_names(count, prefix="poisson", first=0):
    """Seed names such as poisson_000, poisson_001, ..."""
    if count < 1 or first < 0:
        raise ValueError("need at least one seed name from index 0 up")
    return [f"{prefix}_{index:03d}" for index in range(first, first + count)]


# ----------------------------------------------------------------------------
# Spike shape
# ----------------------------------------------------------------------------

def spike_shape(offset, amplitude):
    """Spike value at time offsets from its start; zero outside the spike."""
    offset = np.asarray(offset, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    negative = (offset >= 0) & (offset < NEGATIVE_PHASE)
    positive = (offset >= NEGATIVE_PHASE) & (offset < SPIKE_LENGTH)
    value = np.where(negative,
                     -amplitude * np.sin(np.pi * offset / NEGATIVE_PHASE), 0.0)
    value = np.where(positive,
                     POSITIVE_RATIO * amplitude
                     * np.sin(np.pi * (offset - NEGATIVE_PHASE) / POSITIVE_PHASE),
                     value)
    return value


def spike_breakpoints(start, amplitude):
    """PWL breakpoints of one spike, exact at both peaks."""
    phase = np.linspace(0.0, 1.0, SEGMENTS_PER_PHASE + 1)
    negative_times = start + phase * NEGATIVE_PHASE
    negative_values = -amplitude * np.sin(np.pi * phase)
    positive_times = start + NEGATIVE_PHASE + phase[1:] * POSITIVE_PHASE
    positive_values = POSITIVE_RATIO * amplitude * np.sin(np.pi * phase[1:])
    times = np.concatenate([negative_times, positive_times])
    values = np.concatenate([negative_values, positive_values])
    values[[0, -1]] = 0.0
    return times, values


# ----------------------------------------------------------------------------
# Recordings
# ----------------------------------------------------------------------------

def background(rng, count, step=SAMPLE_STEP, rms=NOISE_RMS, band=NOISE_BAND):
    """Band-limited Gaussian noise scaled to exactly the given rms."""
    if count < 16:
        raise ValueError("background needs at least 16 samples")

    # Draw the spectrum of a power-of-two block directly, since the DFT of
    # white Gaussian noise is white complex Gaussian, and keep the block's
    # first samples, which stay stationary.
    length = 1 << int(np.ceil(np.log2(count)))
    frequency = np.fft.rfftfreq(length, step)
    inside = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    spectrum = np.zeros(frequency.size, dtype=complex)
    spectrum[inside] = (rng.standard_normal(inside.size)
                        + 1j * rng.standard_normal(inside.size))
    noise = np.fft.irfft(spectrum, length)[:count]

    noise -= noise.mean()
    return noise * (rms / np.sqrt(np.mean(noise ** 2)))


def add_spikes(time, signal, spike_times, amplitudes, step):
    """Add sampled spikes into signal in place."""
    span = int(np.ceil(SPIKE_LENGTH / step)) + 1
    first = np.ceil(spike_times / step - 1e-9).astype(int)
    index = first[:, None] + np.arange(span)[None, :]
    inside = index < len(time)
    index = np.where(inside, index, 0)
    values = spike_shape(time[index] - spike_times[:, None], amplitudes[:, None])
    np.add.at(signal, index[inside], values[inside])


def poisson_recording(seed_name, duration, step=SAMPLE_STEP, rate=POISSON_RATE,
                      amplitude_range=(AMPLITUDE_MIN, AMPLITUDE_MAX),
                      noise_rms=NOISE_RMS):
    """Poisson biphasic spikes over band-limited background."""
    if duration <= 0 or step <= 0 or rate <= 0:
        raise ValueError("duration, step and rate must be positive")
    rng = generator(seed_name)
    count = int(round(duration / step)) + 1
    time = np.arange(count) * step

    spike_count = rng.poisson(rate * duration)
    spike_times = np.sort(rng.uniform(0.0, duration, spike_count))
    amplitudes = rng.uniform(amplitude_range[0], amplitude_range[1], spike_count)

    signal = background(rng, count, step, noise_rms)
    add_spikes(time, signal, spike_times, amplitudes, step)
    return Recording(seed_name, time, signal, spike_times, amplitudes)


def periodic_spikes(rate, duration, amplitude=0.100, start=0.0, stop=None):
    """Spike times and amplitudes of a periodic template, first at half a period.

    Only the spikes that start from start to before stop are kept, on the
    same period grid, so a bench can put rates in turn without gating.
    """
    if rate <= 0 or duration <= 0 or amplitude <= 0:
        raise ValueError("rate, duration and amplitude must be positive")
    if 1.0 / rate <= SPIKE_LENGTH:
        raise ValueError(f"rate {rate}/s leaves no gap between spikes")
    stop = duration if stop is None else stop
    if not 0 <= start < stop <= duration:
        raise ValueError("the window must lie within the duration")
    times = np.arange(0.5 / rate, duration - SPIKE_LENGTH, 1.0 / rate)
    times = times[(times >= start) & (times < stop)]
    return times, np.full(len(times), float(amplitude))


def amplitude_ladder():
    """The 60 to 150 mV ladder in 1 mV steps, in its fixed shuffled order."""
    steps = int(round((AMPLITUDE_MAX - AMPLITUDE_MIN) / LADDER_STEP))
    ladder = AMPLITUDE_MIN + LADDER_STEP * np.arange(steps + 1)
    return generator(LADDER_SEED).permutation(ladder)


def last_step_spikes(duration, interval=LAST_STEP_INTERVAL):
    """Spike times and amplitudes of the last-step template."""
    if duration <= 0:
        raise ValueError("duration must be positive")
    times = np.arange(0.5 * interval, duration - SPIKE_LENGTH, interval)
    ladder = amplitude_ladder()
    return times, ladder[np.arange(len(times)) % len(ladder)]


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def spike_pwl(spike_times, amplitudes, duration):
    """Breakpoints of a spike train without background."""
    times = [np.array([0.0])]
    values = [np.array([0.0])]
    for start, amplitude in zip(spike_times, amplitudes):
        spike_t, spike_v = spike_breakpoints(start, amplitude)
        times.append(spike_t)
        values.append(spike_v)
    times.append(np.array([duration]))
    values.append(np.array([0.0]))
    times = np.concatenate(times)
    values = np.concatenate(values)
    if np.any(np.diff(times) <= 0):
        raise ValueError("spikes overlap, so the breakpoints do not ascend")
    return times, values


def write_subckt(path, name, times, values, title, pairs_per_line=4):
    """Write .subckt NAME out ref holding one PWL source."""
    if not SEED_PATTERN.match(name):
        raise ValueError(f"subcircuit name {name!r} is not a plain identifier")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("PWL needs at least two breakpoints of time and value")
    if np.any(np.diff(times) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("PWL times must ascend and values must be finite")

    lines = [f"* {title}", f".subckt {name} out ref", "vsrc out ref pwl("]
    for first in range(0, len(times), pairs_per_line):
        pairs = zip(times[first:first + pairs_per_line],
                    values[first:first + pairs_per_line])
        lines.append("+ " + "  ".join(f"{t:.8g} {v:.6g}" for t, v in pairs))
    lines += ["+ )", f".ends {name}", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m godrate.recording",
        description="Write a recording or template as a SPICE subcircuit.")
    parser.add_argument("kind", choices=["periodic", "poisson", "last_step"])
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--name", help="subcircuit name (default: file stem)")
    parser.add_argument("--duration", type=float, required=True, help="s")
    parser.add_argument("--rate", type=float, default=100.0,
                        help="periodic rate, 1/s")
    parser.add_argument("--amplitude", type=float, default=0.100,
                        help="periodic amplitude, V")
    parser.add_argument("--start", type=float, default=0.0,
                        help="periodic: first spike at or after this time, s")
    parser.add_argument("--stop", type=float,
                        help="periodic: no spike from this time on, s")
    parser.add_argument("--seed", default="poisson_000",
                        help="seed name of a Poisson recording")
    parser.add_argument("--step", type=float, default=SAMPLE_STEP,
                        help="Poisson sample step, s")
    args = parser.parse_args(argv)

    out = Path(args.out)
    name = args.name or out.stem
    command = "python3 -m godrate.recording " + " ".join(
        argv if argv is not None else sys.argv[1:])

    if args.kind == "poisson":
        recording = poisson_recording(args.seed, args.duration, args.step)
        times, values = recording.time, recording.signal
    else:
        if args.kind == "periodic":
            spike_times, amplitudes = periodic_spikes(args.rate, args.duration,
                                                      args.amplitude, args.start,
                                                      args.stop)
        else:
            spike_times, amplitudes = last_step_spikes(args.duration)
        times, values = spike_pwl(spike_times, amplitudes, args.duration)

    write_subckt(out, name, times, values, f"{name}  made by {command}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
