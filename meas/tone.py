"""Amplitude and phase of one tone in a set of uniformly spaced samples: a single-bin DFT at the tone's
frequency, Hann or rectangular window.

The window leaks the tone's own mirror (its -f component) into the bin unless the window is coherent;
that term is known from the window and is solved out (two real unknowns, two equations), so that a pure
tone reads its own amplitude and phase at any frequency away from 0 and fs/2. For a coherent window the
mirror term is zero and this is the plain DFT bin. The result is the weighted least-squares fit of a
constant, a cosine and a sine at f with the window as weight: the constant takes the output's offset,
which would otherwise leak into a tone a few bins from 0 (the 1 MHz supply tone).
"""
import numpy as np

from meas import MeasError


def _weights(n, window):
    if window == "hann":
        return 0.5 - 0.5 * np.cos(2.0 * np.pi * (np.arange(n) + 0.5) / n)
    if window == "rect":
        return np.ones(n)
    raise MeasError(f"unknown window {window!r} (hann or rect)")


def tone(t, x, f, window="hann"):
    """Peak-to-peak amplitude and phase (rad) of the component at f (Hz) of samples x taken at the
    uniformly spaced instants t, as x = (App/2) cos(2 pi f t + phase). Raises MeasError for fewer than 8
    samples, non-uniform instants, non-finite values, or f within one bin of 0 or fs/2."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    n = t.size
    if n < 8 or x.size != n:
        raise MeasError(f"tone: need at least 8 samples and as many values ({n}, {x.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasError("tone: a sample is not finite")
    dt = (t[-1] - t[0]) / (n - 1)
    if dt <= 0 or np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise MeasError("tone: sample instants are not uniformly spaced")
    bins = f * n * dt
    if not (1.0 <= bins <= n / 2.0 - 1.0):
        raise MeasError(f"tone: {f:.6g} Hz is {bins:.3f} bins from 0 in {n} samples; "
                        f"it must be at least one bin from 0 and from fs/2")
    w = _weights(n, window)
    wt = 2.0 * np.pi * f * t
    c, s = np.cos(wt), np.sin(wt)
    # x = d + a cos + b sin; the windowed projections on 1, cos and sin give three equations
    basis = np.vstack([np.ones(n), c, s])
    m = (basis * w) @ basis.T
    r = (basis * w) @ x
    _, a, b = np.linalg.solve(m, r)
    # a cos + b sin = A cos(wt + phase) with A = hypot(a, b), phase = atan2(-b, a)
    return 2.0 * float(np.hypot(a, b)), float(np.arctan2(-b, a))


def tones(t, x, freqs, window="hann"):
    """Peak-to-peak amplitudes of several tones at once: the weighted least-squares fit of a constant
    and a cosine and a sine at each frequency (tone() for one). A strong tone then costs a weak one
    beside it nothing even in a window that is coherent with neither (the image bench: 11.2 MHz and its
    image at 10.2 MHz, -40 to -70 dBc, in 1.5 us). Raises MeasError as tone() does, and for two
    frequencies less than one bin apart (the fit cannot tell them apart)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    n = t.size
    if n < 8 or x.size != n:
        raise MeasError(f"tones: need at least 8 samples and as many values ({n}, {x.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasError("tones: a sample is not finite")
    dt = (t[-1] - t[0]) / (n - 1)
    if dt <= 0 or np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise MeasError("tones: sample instants are not uniformly spaced")
    freqs = [float(f) for f in freqs]
    if not freqs:
        raise MeasError("tones: no frequency")
    for f in freqs:
        bins = f * n * dt
        if not (1.0 <= bins <= n / 2.0 - 1.0):
            raise MeasError(f"tones: {f:.6g} Hz is {bins:.3f} bins from 0 in {n} samples; "
                            f"it must be at least one bin from 0 and from fs/2")
    for i, fa in enumerate(freqs):
        for fb in freqs[i + 1:]:
            if abs(fa - fb) * n * dt < 1.0:
                raise MeasError(f"tones: {fa:.6g} and {fb:.6g} Hz are less than one bin apart")
    w = _weights(n, window)
    rows = [np.ones(n)]
    for f in freqs:
        wt = 2.0 * np.pi * f * t
        rows += [np.cos(wt), np.sin(wt)]
    basis = np.vstack(rows)
    coef = np.linalg.solve((basis * w) @ basis.T, (basis * w) @ x)
    return [2.0 * float(np.hypot(coef[1 + 2 * i], coef[2 + 2 * i])) for i in range(len(freqs))]


def amplitude(t, x, f, window="hann", beside=()):
    """Peak-to-peak amplitude of the component at f (see tone); with beside, fitted together with those
    frequencies (see tones), so that a known tone near f (the paths' fixed tone at fs/3) adds nothing."""
    if beside:
        return tones(t, x, [f] + list(beside), window)[0]
    return tone(t, x, f, window)[0]


def gain_db(app, ref_pp):
    """20 log10(app / ref_pp); a zero or negative amplitude raises (no figure can be printed)."""
    if not (app > 0.0 and ref_pp > 0.0):
        raise MeasError(f"gain of amplitude {app!r} against {ref_pp!r}: not positive")
    return 20.0 * float(np.log10(app / ref_pp))


def drift_db(t, x, f, window="hann", beside=()):
    """How far a window's tone moved while it was measured: the amplitude at f over the second half of
    the samples against the first half, in dB (positive: still growing). An odd sample is left out of
    both halves. A settled tone reads 0; each half needs what tone() needs (8 samples, f a bin from 0),
    and with beside what tones() needs (each frequency a bin from the others in a half)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    h = t.size // 2
    return gain_db(amplitude(t[-h:], x[-h:], f, window, beside), amplitude(t[:h], x[:h], f, window, beside))
