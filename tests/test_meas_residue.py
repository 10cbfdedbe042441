"""Tests of meas/residue.py: a section's output made by its own difference equation with a known residue
a1, released from reset into a tone at fc with a fixed pattern of period 3 (the three paths), must give
a1 back, a factor of 2 and a sign apart, and the poles' frequency and r^2; garbled input fails."""
import math

import numpy as np
import pytest

from meas import MeasError
from meas.residue import pole, residue, steady_freqs

TS = 1 / 42.8e6
FC = 10.7e6
A2 = -9.0 / 13.0       # -C/(C+CD), C = 9 units, CD = 4
B = 4.0 / 13.0         # CI/(C+CD)
K_REL = 32             # the first instant after the release is sample 32
T_REL = (K_REL - 0.5) * TS
T0 = T_REL + 1.1e-6
T1 = T0 + 0.6e-6


def section_sequence(a1, n=110, a1_late=None, k_late=None, a2=A2, b=B, pattern=(1e-3, -2e-3, 0.5e-3)):
    """(instants, samples): reset (0) up to sample K_REL, then v(k) = a1 v(k-1) + a2 v(k-2) + b u(k-1)
    with u a 200 mVpp tone at fc plus a fixed pattern of period 3. Made as the driven steady state s (the
    recurrence run from 2000 samples before) plus the free part h, which starts at -s on the last two
    reset samples and rings down by h(k) = a h(k-1) + a2 h(k-2), with a = a1_late from sample k_late on
    (a residue that changes during the ring-down) and a1 before."""
    k = np.arange(-2000, n)
    u = 0.1 * np.cos(2 * math.pi * FC * k * TS + 0.4) + np.array(pattern)[k % 3]
    s = np.zeros(k.size)
    for i in range(2, k.size):
        s[i] = a1 * s[i - 1] + a2 * s[i - 2] + b * u[i - 1]
    s = s[2000:]
    h = np.zeros(n)
    h[K_REL - 1], h[K_REL] = -s[K_REL - 1], -s[K_REL]
    for i in range(K_REL + 1, n):
        a = a1_late if (a1_late is not None and i >= k_late) else a1
        h[i] = a * h[i - 1] + a2 * h[i - 2]
    v = s + h
    v[:K_REL + 1] = 0.0
    return np.arange(n) * TS, v


def exact_pole_hz(a1, a2):
    return math.atan2(math.sqrt(-a2 - a1 * a1 / 4), a1 / 2) / (2 * math.pi) / TS


@pytest.mark.parametrize("a1", [0.013, 0.0065, -0.01, 0.0])
def test_known_residue(a1):
    tk, v = section_sequence(a1)
    r = residue(tk, v, TS, FC, T_REL, T0, T1)
    assert r["a1"] == pytest.approx(a1, abs=2e-5)      # 0.013 against 0.0065: a factor of 2, and the sign
    assert r["a2"] == pytest.approx(A2, abs=2e-5)
    assert r["r2"] == pytest.approx(-A2, abs=2e-5)
    assert abs(r["drift"]) < 1e-4
    assert r["pole_hz"] == pytest.approx(exact_pole_hz(a1, A2), abs=200.0)
    assert r["steady_rms"] < 1e-5      # what is left of the ring-down in the window


def test_residue_moves_the_pole_down():
    # a positive residue pulls the pole below fs/4: a1 / (pi r) of it, 0.5% for 1.3% at r^2 = 9/13
    f, r2 = pole(0.013, A2, 1 / TS)
    assert f < FC and (FC - f) / FC == pytest.approx(0.013 / (math.pi * math.sqrt(9 / 13)), rel=0.02)
    f, _ = pole(-0.013, A2, 1 / TS)
    assert f > FC
    assert pole(0.0, A2, 1 / TS)[0] == pytest.approx(FC, abs=1e-3)


@pytest.mark.parametrize("early, late", [(0.010, 0.014), (0.014, 0.010)])
def test_drift_signed(early, late):
    # the ring-down's residue changes where the fit's second half starts (the fit predicts 24 samples from
    # the third after the release): each half reads its own value
    tk, v = section_sequence(early, a1_late=late, k_late=K_REL + 3 + 12)
    r = residue(tk, v, TS, FC, T_REL, T0, T1)
    assert (r["drift"] > 0) == (late > early)
    assert r["drift"] == pytest.approx(late - early, abs=1e-4)


def test_real_poles_fail():
    with pytest.raises(MeasError):
        pole(2.0, -0.69, 1 / TS)


def test_garbled_inputs_fail():
    tk, v = section_sequence(0.01)
    bad = v.copy()
    bad[50] = float("nan")
    with pytest.raises(MeasError):
        residue(tk, bad, TS, FC, T_REL, T0, T1)                    # a sample not finite
    with pytest.raises(MeasError):
        residue(np.delete(tk, 40), np.delete(v, 40), TS, FC, T_REL, T0, T1)   # a sample missing
    with pytest.raises(MeasError):
        residue(tk, v, TS, FC, T0 - 10 * TS, T0, T1)              # ring-down into the window
    with pytest.raises(MeasError):
        residue(tk[:K_REL + 10], v[:K_REL + 10], TS, FC, T_REL, T0, T1)   # record ends in the ring-down
    with pytest.raises(MeasError):
        residue(tk, v, TS, FC, T_REL, T0, T0 + 8 * TS)            # window too short for the steady fit
    with pytest.raises(MeasError):
        residue(tk, np.zeros_like(v), TS, FC, T_REL, T0, T1)      # no free response at all


def test_coinciding_tones_fail():
    with pytest.raises(MeasError):
        steady_freqs(1 / TS / 3, 1 / TS)                           # fc at fs/3
