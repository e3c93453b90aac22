# ============================================================================
# loop_gain.py  Unity-gain crossing and phase margin of a loop
# ============================================================================

import numpy as np


def read_loop(path):
    """Frequency, loop gain in dB and continuous phase in degrees.

    The file is an ngspice wrdata of two real vectors (loop_db, loop_deg)
    over an AC sweep with wr_singlescale and wr_vecnames set; ngspice
    writes each as a real and an imaginary column.
    """
    rows = [line.split() for line in open(path) if line.strip()]
    names, data = rows[0], np.array(rows[1:], dtype=float)
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two frequency points")

    def column(name):
        if name not in names:
            raise ValueError(f"{path}: no {name} column")
        return data[:, names.index(name)]

    freq, db, deg = column("frequency"), column("loop_db"), column("loop_deg")
    if not (np.all(np.isfinite(db)) and np.all(np.isfinite(deg))):
        raise ValueError(f"{path}: loop gain holds a value that is not a number")
    return freq, db, deg


def unity_crossings(freq, db):
    """Frequencies at which the gain passes 0 dB, interpolated in log f."""
    above = db > 0
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = db[index] / (db[index] - db[index + 1])
        logf = np.log10(freq[index]) + fraction * (
            np.log10(freq[index + 1]) - np.log10(freq[index]))
        found.append(10 ** logf)
    return found


def margin(freq, db, deg):
    """(crossover_hz, phase_margin_deg, dc_gain_db) of a loop that starts
    above 0 dB and crosses it exactly once; anything else raises."""
    if not db[0] > 0:
        raise ValueError(f"loop gain {db[0]:.2f} dB at {freq[0]:g} Hz, "
                         f"not above 0 dB at the sweep's start")
    crossings = unity_crossings(freq, db)
    if len(crossings) != 1:
        listed = ", ".join(f"{f:.4g} Hz" for f in crossings) or "none"
        raise ValueError(f"loop gain crosses 0 dB {len(crossings)} times "
                         f"({listed}), not once")
    # phase from the sweep's start, which a negative-feedback loop holds
    # near 0 degrees, whatever multiple of 360 cph starts it at
    deg = deg - 360.0 * np.round(deg[0] / 360.0)
    crossover = crossings[0]
    phase = np.interp(np.log10(crossover), np.log10(freq), deg)
    return crossover, 180.0 + phase, db[0]
