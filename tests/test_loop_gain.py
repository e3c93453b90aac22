# ============================================================================
# test_loop_gain.py  Loop-gain crossings and margins with known answers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from loop_gain import margin, read_loop, unity_crossings  # noqa: E402

FREQ = np.logspace(-3, 7, 401)


def loop(gain, poles, zeros=()):
    """dB and continuous phase of gain x prod(1 + s/z) / prod(1 + s/p)."""
    s = 2j * np.pi * FREQ
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    return 20 * np.log10(np.abs(value)), np.degrees(np.unwrap(np.angle(value)))


def test_one_pole_crosses_at_gain_bandwidth():
    # 60 dB and a 1 Hz pole: 0 dB near 1 kHz, 90 degrees of margin
    db, deg = loop(1000.0, [1.0])
    crossover, phase_margin, dc_gain = margin(FREQ, db, deg)
    assert crossover == pytest.approx(1000.0, rel=1e-3)
    assert phase_margin == pytest.approx(90.0, abs=0.1)
    assert dc_gain == pytest.approx(60.0, abs=1e-3)


def test_second_pole_at_crossover_leaves_45_degrees():
    # second pole placed on the crossing of the two-pole response
    db, deg = loop(1000.0, [1.0, 1000.0])
    crossover, phase_margin, _ = margin(FREQ, db, deg)
    expected = 1000.0 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert phase_margin == pytest.approx(180 - 90 - np.degrees(np.arctan(expected / 1000.0)),
                                         abs=0.2)


def test_phase_started_a_turn_away_reads_the_same():
    db, deg = loop(1000.0, [1.0])
    assert margin(FREQ, db, deg - 360.0)[1] == pytest.approx(90.0, abs=0.1)


def test_two_crossings_give_no_value():
    # a zero lifts the gain back over 0 dB after the first crossing
    db, deg = loop(10.0, [1.0], zeros=[100.0, 200.0])
    assert len(unity_crossings(FREQ, db)) == 2
    with pytest.raises(ValueError, match="2 times"):
        margin(FREQ, db, deg)


def test_loop_below_0_db_gives_no_value():
    db, deg = loop(0.5, [1.0])
    with pytest.raises(ValueError, match="not above 0 dB"):
        margin(FREQ, db, deg)


def test_reads_ngspice_wrdata(tmp_path):
    db, deg = loop(1000.0, [1.0])
    path = tmp_path / "gain.txt"
    rows = [" frequency loop_db loop_deg"]
    rows += [f" {f:.10e} {d:.10e} {p:.10e}" for f, d, p in zip(FREQ, db, deg)]
    path.write_text("\n".join(rows) + "\n")
    freq, read_db, read_deg = read_loop(path)
    assert margin(freq, read_db, read_deg)[0] == pytest.approx(1000.0, rel=1e-3)
