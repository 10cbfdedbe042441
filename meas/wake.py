"""Wake time: from an en rise to the last time the output's envelope at fc is outside 1 dB of its final
value (bench data formats, wake). The envelope is the amplitude at fc over a sliding window of 8
consecutive samples (two periods at fc, rectangular, coherent at fc), as gain in dB against vin_pp, each
window stamped with the time of its last sample."""
import numpy as np

from meas import FAIL_US, MeasError
from meas.tone import amplitude, gain_db

SPAN = 8     # samples a window: two periods at fc
N_FINAL = 16  # windows averaged for the final value
SPREAD_DB = 0.1  # the most that the final's windows may spread: more is a final still moving


def envelope(tk, xk, f_c, vin_pp):
    """(stamps, gain_db) of every window of SPAN consecutive samples."""
    tk = np.asarray(tk, dtype=float)
    xk = np.asarray(xk, dtype=float)
    if tk.size < SPAN:
        raise MeasError(f"envelope: {tk.size} samples, fewer than one window of {SPAN}")
    stamps = tk[SPAN - 1:]
    gains = np.empty(stamps.size)
    for i in range(stamps.size):
        app = amplitude(tk[i:i + SPAN], xk[i:i + SPAN], f_c, window="rect")
        # a window of exact zeros has no gain in dB: read it as far below any final value
        gains[i] = gain_db(app, vin_pp) if app > 0.0 else -np.inf
    return stamps, gains


def wake(stamps, gains, rise, end, ts, expect_db=0.0, tol_db=1.0, band_db=1.0):
    """(wake_us, final_db) for one event: en rises at `rise`, its active window ends at `end`.
    final = mean gain over the last N_FINAL windows stamped at or before end; those windows must start
    after rise (else MeasError: the bench's window is too short). wake = stamp of the last window in
    (rise, end] whose gain is outside final +- band_db, minus rise; 0 when every window after rise is
    inside. It is FAIL_US (99) when no window after rise is inside, when the last window before end is
    outside (never settled), when |final - expect_db| > tol_db (settled to a wrong gain), when the final's
    windows spread over more than SPREAD_DB (still moving), or when the first of them starts at or before
    the last window outside the band (the final overlaps the settling)."""
    stamps = np.asarray(stamps, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if not end > rise:
        raise MeasError(f"wake: end {end:.6e} s not after rise {rise:.6e} s")
    sel = (stamps > rise) & (stamps <= end)
    if not np.any(sel):
        raise MeasError(f"wake: no envelope window stamped in ({rise:.6e}, {end:.6e}] s")
    s, g = stamps[sel], gains[sel]
    if s.size < N_FINAL or s[-N_FINAL] - (SPAN - 1) * ts < rise - 1e-3 * ts:
        raise MeasError(f"wake: the active window from {rise:.6e} to {end:.6e} s is too short for the "
                        f"final value ({N_FINAL} windows of {SPAN} samples after the rise)")
    last = g[-N_FINAL:]
    if not np.all(np.isfinite(last)):
        return FAIL_US, float("-inf")
    final = float(np.mean(last))
    outside = np.abs(g - final) > band_db
    if np.all(outside) or outside[-1] or abs(final - expect_db) > tol_db:
        return FAIL_US, final
    # a final still moving is no final (design review V4)
    if float(np.max(last) - np.min(last)) > SPREAD_DB:
        return FAIL_US, final
    if not np.any(outside):
        return 0.0, final
    t_last = s[np.nonzero(outside)[0][-1]]
    # the final's windows must all start after the last window outside the band
    if s[-N_FINAL] - (SPAN - 1) * ts <= t_last + 1e-3 * ts:
        return FAIL_US, final
    return (t_last - rise) * 1e6, final


def worst(values):
    """The largest of the wake (or start) times: the worst case."""
    values = [float(v) for v in values]
    if not values:
        raise MeasError("worst of no values")
    return max(values)
