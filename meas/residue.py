"""The residue of the previous sample a phase in one resonator section's sampled output.

The ideal section is v(n) = a2 v(n-2) + b u(n-1) with a2 = -C/(C+CD) and no v(n-1) term (architecture,
the section's difference equation); a drawn section leaves a fraction a1 of the previous phase's output
in each new one, v(n) = a1 v(n-1) + a2 v(n-2) + b u(n-1), and its poles z^2 = a1 z + a2 turn from +-j r
by about a1 / (2 r) rad, so fc falls by a fraction a1 / (pi r).

a1 and a2 are fitted (least squares), not compared to the ideal ones, and on the free response only, so
that the input's sampling instant and path do not enter: the output after the integrators' release from
reset is the driven steady state plus a free ring-down that obeys the recurrence without the u term. The
steady state is fitted on the bench's settled window (a constant, the tone at fc, the tone at fs/3 that
the three paths leave, and its two products with fc) and subtracted from the ring-down; a1 and a2 then
come from the remainder's own recurrence.
"""
import math

import numpy as np

from meas import MeasError

# samples of the ring-down that the fit predicts, and how many it leaves out after the release: the phase
# in which rst falls is still a reset one (the clock generator takes rst at a phase's start), and the
# next two phases fill v(n-1) and v(n-2) of the first whole recurrence
FIT_SAMPLES = 24
SKIP = 3


def _fold(f, fs):
    """f aliased into [0, fs/2]."""
    f = math.fmod(abs(f), fs)
    return fs - f if f > fs / 2 else f


def steady_freqs(fc, fs):
    """The frequencies of the steady-state fit besides the constant: fc, fs/3, and fc -+ fs/3 folded.
    Raises MeasError when two of them, or one and 0 or fs/2, fall closer than 1% of fs."""
    freqs = [_fold(fc, fs), _fold(fs / 3.0, fs), _fold(fc - fs / 3.0, fs), _fold(fc + fs / 3.0, fs)]
    marks = [0.0, fs / 2.0] + freqs
    for i in range(len(marks)):
        for j in range(i + 1, len(marks)):
            if abs(marks[i] - marks[j]) < 0.01 * fs:
                raise MeasError(f"residue: steady-state tones at {marks[i]:.6g} and {marks[j]:.6g} Hz "
                                f"coincide (fc {fc:.6g} Hz, fs {fs:.6g} Hz)")
    return freqs


def _basis(t, freqs):
    cols = [np.ones_like(t)]
    for f in freqs:
        cols += [np.cos(2.0 * np.pi * f * t), np.sin(2.0 * np.pi * f * t)]
    return np.column_stack(cols)


def _fit_a(vh, idx):
    a = np.column_stack([vh[idx - 1], vh[idx - 2]])
    coef, _, rank, _ = np.linalg.lstsq(a, vh[idx], rcond=None)
    if rank < 2:
        raise MeasError("residue: the ring-down does not determine two coefficients (no free response)")
    return float(coef[0]), float(coef[1])


def pole(a1, a2, fs):
    """(frequency in Hz, r^2) of the complex poles of z^2 = a1 z + a2; MeasError if they are real."""
    disc = -a2 - a1 * a1 / 4.0
    if not disc > 0.0:
        raise MeasError(f"residue: a1 {a1:.6g}, a2 {a2:.6g} give real poles (no resonance)")
    return math.atan2(math.sqrt(disc), a1 / 2.0) / (2.0 * math.pi) * fs, -a2


def residue(tk, v, ts, fc, t_rel, t0, t1):
    """Fit of the section's free response. tk: nominal sample instants (uniform, spacing ts), v: the
    samples; t_rel: the release of the integrators from reset; [t0, t1): the settled window.
    Returns dict a1 (the residue), drift (a1 of the fit's second half minus its first), a2, pole_hz,
    r2 (= -a2), and the rms of the steady fit over the window (steady_rms). Raises MeasError on
    non-finite or non-uniform samples, a ring-down that runs into the window or out of the record, a
    window too short for the steady fit, or a fit that gives no resonance."""
    tk = np.asarray(tk, dtype=float)
    v = np.asarray(v, dtype=float)
    if tk.size != v.size or tk.size < 2:
        raise MeasError(f"residue: {tk.size} instants and {v.size} values")
    if not (np.all(np.isfinite(tk)) and np.all(np.isfinite(v))):
        raise MeasError("residue: a sample is not finite")
    if not ts > 0.0 or np.max(np.abs(np.diff(tk) - ts)) > 1e-6 * ts:
        raise MeasError("residue: sample instants are not uniformly spaced by ts")
    fs = 1.0 / ts
    freqs = steady_freqs(fc, fs)
    win = (tk >= t0) & (tk < t1)
    nw = int(np.count_nonzero(win))
    if nw < 2 * (1 + 2 * len(freqs)):
        raise MeasError(f"residue: the settled window holds {nw} samples, fewer than twice the steady "
                        f"fit's {1 + 2 * len(freqs)} terms")
    k_r = int(np.searchsorted(tk, t_rel))   # the first instant at or after the release
    first = k_r + SKIP
    last = first + FIT_SAMPLES - 1
    if k_r < 1 or last >= tk.size:
        raise MeasError("residue: the ring-down after the release is not inside the record")
    if tk[last] >= t0:
        raise MeasError(f"residue: the ring-down's fit runs to {tk[last]:.6e} s, into the settled window "
                        f"from {t0:.6e} s")
    coef, _, rank, _ = np.linalg.lstsq(_basis(tk[win], freqs), v[win], rcond=None)
    if rank < 1 + 2 * len(freqs):
        raise MeasError("residue: the settled window does not determine the steady state")
    steady_rms = float(np.sqrt(np.mean((v[win] - _basis(tk[win], freqs) @ coef) ** 2)))
    vh = v - _basis(tk, freqs) @ coef
    idx = np.arange(first, last + 1)
    a1, a2 = _fit_a(vh, idx)
    half = FIT_SAMPLES // 2
    a1_first, _ = _fit_a(vh, idx[:half])
    a1_second, _ = _fit_a(vh, idx[half:])
    f_pole, r2 = pole(a1, a2, fs)
    return {"a1": a1, "drift": a1_second - a1_first, "a2": a2, "pole_hz": f_pole, "r2": r2,
            "steady_rms": steady_rms}
