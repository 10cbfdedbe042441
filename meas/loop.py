"""Loop gain of a feedback loop from an AC sweep: its phase margin and unity-gain frequency (bench data
formats, bias_start: loop_a.dat and loop_b.dat, written by ngspice's wrdata with wr_singlescale and
wr_vecnames; per loop a column of gain in dB and one of continuous phase in degrees)."""
import math

import numpy as np

from meas import MeasError
from meas.io import read_table


def read_ac(path, columns):
    """Read an AC table and return {name: array} for 'frequency' and each name in columns (the checks of
    meas.io.read_table), failing as well on a frequency that is not positive and increasing."""
    out = read_table(path, "frequency", columns)
    f = out["frequency"]
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise MeasError(f"{path}: frequency is not positive and increasing")
    return out


def margin(f, gain_db, phase_deg):
    """(phase margin in degrees, unity-gain frequency in Hz) of a negative-feedback loop T, read at its
    last fall through 0 dB: between the highest-frequency point at which the gain is above 0 dB and the
    next point, gain and phase interpolated linearly in log f. The phase there is taken modulo 360 into
    (-360, 0], and the margin is 180 degrees plus it, in (-180, 180]: a loop at or past -180 degrees
    reads 0 or less. Only the neighbourhood of the unity gain is read, since T taken from a follower's
    closed-loop response, T = H/(1 - H), is wrong where its gain nears the amplifier's common-mode
    rejection (at low frequencies). A gain at or under 0 dB over the whole sweep has no margin: (0.0,
    0.0), a failing figure. A gain above 0 dB at the sweep's highest frequency raises MeasError."""
    f = np.asarray(f, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    p = np.asarray(phase_deg, dtype=float)
    if not (f.shape == g.shape == p.shape) or f.ndim != 1 or len(f) < 2:
        raise MeasError("margin: frequency, gain and phase must be equal one-dimensional arrays of two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g)) and np.all(np.isfinite(p))):
        raise MeasError("margin: a value is not finite")
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise MeasError("margin: frequency is not positive and increasing")
    above = np.nonzero(g > 0.0)[0]
    if len(above) == 0:
        return 0.0, 0.0
    k = int(above[-1])  # g[k] > 0 >= g[k+1]
    if k == len(f) - 1:
        raise MeasError(f"margin: the loop gain is still above 0 dB at {f[-1]:.4g} Hz, the sweep's end")
    x0, x1 = math.log10(f[k]), math.log10(f[k + 1])
    a = g[k] / (g[k] - g[k + 1])
    ugf = 10.0 ** (x0 + a * (x1 - x0))
    p0 = p[k] - 360.0 * math.floor(p[k] / 360.0)           # [0, 360)
    p1 = p[k + 1] - 360.0 * math.floor(p[k + 1] / 360.0)
    if p1 - p0 > 180.0:                                     # the same turn for both points
        p1 -= 360.0
    elif p0 - p1 > 180.0:
        p1 += 360.0
    phase = p0 + a * (p1 - p0)
    phase -= 360.0 * math.ceil(phase / 360.0)               # (-360, 0]
    return 180.0 + phase, ugf


def worst_margin(margins):
    """The lowest of several (phase margin, unity-gain frequency) pairs, by margin: the worst load."""
    margins = [(float(pm), float(u)) for pm, u in margins]
    if not margins:
        raise MeasError("worst of no margins")
    return min(margins, key=lambda m: m[0])
