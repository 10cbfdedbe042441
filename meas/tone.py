"""Amplitude and phase of one tone in a set of uniformly spaced samples: a single-bin DFT at the tone's
frequency, Hann or rectangular window.

The window leaks the tone's own mirror (its -f component) into the bin unless the window is coherent;
that term is known from the window and is solved out (two real unknowns, two equations), so that a pure
tone reads its own amplitude and phase at any frequency away from 0 and fs/2. For a coherent window the
mirror term is zero and this is the plain DFT bin. The result is the weighted least-squares fit of a
constant, a cosine and a sine at f with the window as weight: the constant takes the output's offset,
which would otherwise leak into a tone a few bins from 0 (the 1 MHz supply tone).

With line=True a straight line is fitted beside the constant: a slow ramp under the tone (a reference still
settling) then adds nothing to the reading, where a rectangular window of whole periods, which rejects a
constant, reads a ramp's projection on the tone's sine as tone.

Phasors are peak-to-peak and refer to the instants t as given: x = Re{X e^(j 2 pi f t)} / 2, so that
X = App e^(j phase) of tone().
"""
import numpy as np

from meas import MeasError


def _weights(n, window):
    if window == "hann":
        return 0.5 - 0.5 * np.cos(2.0 * np.pi * (np.arange(n) + 0.5) / n)
    if window == "rect":
        return np.ones(n)
    raise MeasError(f"unknown window {window!r} (hann or rect)")


def _checked(t, x, who):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    n = t.size
    if n < 8 or x.size != n:
        raise MeasError(f"{who}: need at least 8 samples and as many values ({n}, {x.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasError(f"{who}: a sample is not finite")
    dt = (t[-1] - t[0]) / (n - 1)
    if dt <= 0 or np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise MeasError(f"{who}: sample instants are not uniformly spaced")
    return t, x, n, dt


def _fit(t, x, freqs, window, line, who):
    """The weighted least-squares fit of a constant (and with line a straight line) and a cosine and a
    sine at each frequency; returns the peak-to-peak phasor at each frequency (see the module's text)."""
    n = t.size
    w = _weights(n, window)
    rows = [np.ones(n)]
    if line:
        # the line about the window's middle, scaled to +-0.5: the equations stay well conditioned
        rows.append((t - 0.5 * (t[0] + t[-1])) / (t[-1] - t[0]))
    for f in freqs:
        wt = 2.0 * np.pi * f * t
        rows += [np.cos(wt), np.sin(wt)]
    basis = np.vstack(rows)
    try:
        coef = np.linalg.solve((basis * w) @ basis.T, (basis * w) @ x)
    except np.linalg.LinAlgError as e:
        raise MeasError(f"{who}: the fit is singular ({e})") from e
    k = len(rows) - 2 * len(freqs)
    # a cos + b sin = Re{(a - j b) e^(j wt)}
    return [2.0 * complex(coef[k + 2 * i], -coef[k + 2 * i + 1]) for i in range(len(freqs))]


def _in_band(f, n, dt, who):
    """f must lie at least one bin (to a thousandth) from 0 and from fs/2 in n samples dt apart."""
    bins = f * n * dt
    if not (1.0 - 1e-3 <= bins <= n / 2.0 - 1.0 + 1e-3):
        raise MeasError(f"{who}: {f:.6g} Hz is {bins:.3f} bins from 0 in {n} samples; "
                        f"it must be at least one bin from 0 and from fs/2")


def tone(t, x, f, window="hann", line=False):
    """Peak-to-peak amplitude and phase (rad) of the component at f (Hz) of samples x taken at the
    uniformly spaced instants t, as x = (App/2) cos(2 pi f t + phase); with line, a straight line is
    fitted beside it. Raises MeasError for fewer than 8 samples, non-uniform instants, non-finite values,
    or f within one bin of 0 or fs/2."""
    p = phasor(t, x, f, window, (), line)
    return float(abs(p)), float(np.angle(p))


def phasors(t, x, freqs, window="hann", line=False):
    """Peak-to-peak phasors X (x = Re{X e^(j 2 pi f t)} / 2) of several tones at once: the weighted
    least-squares fit of a constant (with line, a straight line too) and a cosine and a sine at each
    frequency. A strong tone then costs a weak one beside it nothing even in a window that is coherent
    with neither. Raises MeasError as tone() does, and for two frequencies less than one bin apart (the
    fit cannot tell them apart)."""
    t, x, n, dt = _checked(t, x, "tones")
    freqs = [float(f) for f in freqs]
    if not freqs:
        raise MeasError("tones: no frequency")
    for f in freqs:
        _in_band(f, n, dt, "tones")
    for i, fa in enumerate(freqs):
        for fb in freqs[i + 1:]:
            if abs(fa - fb) * n * dt < 1.0 - 1e-3:
                raise MeasError(f"tones: {fa:.6g} and {fb:.6g} Hz are less than one bin apart")
    return _fit(t, x, freqs, window, line, "tones")


def tones(t, x, freqs, window="hann", line=False):
    """Peak-to-peak amplitudes of several tones at once (see phasors; tone() for one). The image bench:
    11.2 MHz and its image at 10.2 MHz, -40 to -70 dBc, in 1.5 us."""
    return [float(abs(p)) for p in phasors(t, x, freqs, window, line)]


def amplitude(t, x, f, window="hann", beside=(), line=False):
    """Peak-to-peak amplitude of the component at f (see tone); with beside, fitted together with those
    frequencies (see tones), so that a known tone near f (the paths' fixed tone at fs/3) adds nothing;
    with line, a straight line is fitted beside it (a slow ramp adds nothing)."""
    return float(abs(phasor(t, x, f, window, beside, line)))


def phasor(t, x, f, window="hann", beside=(), line=False):
    """Peak-to-peak phasor X of the component at f, x = Re{X e^(j 2 pi f t)} / 2 at the instants t (t
    absolute, so that windows at different times compare in phase); beside and line as in amplitude."""
    if beside:
        return phasors(t, x, [f] + list(beside), window, line)[0]
    t, x, n, dt = _checked(t, x, "tone")
    _in_band(f, n, dt, "tone")
    return _fit(t, x, [f], window, line, "tone")[0]


def gain_db(app, ref_pp):
    """20 log10(app / ref_pp); a zero or negative amplitude raises (no figure can be printed)."""
    if not (app > 0.0 and ref_pp > 0.0):
        raise MeasError(f"gain of amplitude {app!r} against {ref_pp!r}: not positive")
    return 20.0 * float(np.log10(app / ref_pp))


def drift_db(t, x, f, window="hann", beside=(), line=False):
    """How far a window's tone moved while it was measured: the amplitude at f over the second half of
    the samples against the first half, in dB (positive: still growing). An odd sample is left out of
    both halves. A settled tone reads 0; each half needs what tone() needs (8 samples, f a bin from 0),
    and with beside what tones() needs (each frequency a bin from the others in a half); with line, each
    half fits its own line."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    h = t.size // 2
    return gain_db(amplitude(t[-h:], x[-h:], f, window, beside, line),
                   amplitude(t[:h], x[:h], f, window, beside, line))


def conjugate_split(y_a, y_b):
    """A supply tone S at fc = fs/4 reaches a sampled output as Y = A S + B S*: A the plain response, B the
    mirror that a rising/falling asymmetry of the clock folds onto fc (the tone's image about fs/2 lands on
    -fc, which the samples read as the conjugate). y_a and y_b are the output phasors (phasor(), the same
    time origin) for a supply S_a and for S_b, the same tone a quarter period later: S_b = S_a e^(-j pi/2)
    = -j S_a with x = Re{X e^(j w t)} (a delay by d multiplies the phasor by e^(-j w d)). Then
    y_a = A S_a + B S_a* and y_b = -j A S_a + j B S_a*, so j y_b = A S_a - B S_a* and
        A S_a = (y_a + j y_b) / 2,   B S_a* = (y_a - j y_b) / 2.
    Returns (A S_a, B S_a*). Raises MeasError for a value that is not a finite number."""
    vals = []
    for name, y in (("y_a", y_a), ("y_b", y_b)):
        if isinstance(y, (bool, np.bool_)) or not isinstance(y, (int, float, complex, np.number)):
            raise MeasError(f"conjugate_split: {name} {y!r} is not a number")
        y = complex(y)
        if not (np.isfinite(y.real) and np.isfinite(y.imag)):
            raise MeasError(f"conjugate_split: {name} {y!r} is not finite")
        vals.append(y)
    y_a, y_b = vals
    return 0.5 * (y_a + 1j * y_b), 0.5 * (y_a - 1j * y_b)


def worst_phase_pp(y_a, y_b):
    """The output's peak-to-peak amplitude at the worst phase of the supply tone: Y(phi) = A S e^(j phi)
    + B S* e^(-j phi) peaks at abs(A S) + abs(B S*) (see conjugate_split). The sum does not depend on
    which of the two phases came first, and is never under the larger of abs(y_a) and abs(y_b)."""
    a_s, b_s = conjugate_split(y_a, y_b)
    return abs(a_s) + abs(b_s)
