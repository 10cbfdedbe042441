"""The filter output as the next stage sees it: v(outp) - v(outn) at t_clk0 + k*ts - lead (bench data
formats, Sampling), by linear interpolation between the simulator's own time points.

Edge k of the clock is a rising one for even k and a falling one for odd k. At a duty other than 0.5
(the recorded duty sweeps) every falling edge, and so its sample, moves by (2 duty - 1) ts; the next stage
still takes the samples as uniform, so the windows return the nominal instants with the values read at
the real ones."""
import math

import numpy as np

from meas import MeasError


def sample_at(t, v, times):
    """v interpolated linearly at the given times; a time outside [t[0], t[-1]] raises MeasError."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasError("no sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasError(f"sample time outside the waveform: {times.min():.6e} to {times.max():.6e} s "
                        f"asked, {t[0]:.6e} to {t[-1]:.6e} s written")
    return np.interp(times, t, v)


def instants(t_clk0, ts, lead, k, duty=0.5):
    """Sample instants t_clk0 + k*ts - lead for the integers k, the odd (falling-edge) ones moved by
    (2 duty - 1) ts."""
    k = np.asarray(k)
    return t_clk0 + k.astype(float) * ts - lead + (k % 2) * (2.0 * duty - 1.0) * ts


def first_index(t_clk0, ts, lead, t):
    """The smallest k whose instant is at or after t (a tolerance of 1e-6 sample against rounding)."""
    return int(math.ceil((t - t_clk0 + lead) / ts - 1e-6))


def window(t, v, t_clk0, ts, lead, t0, t1, duty=0.5):
    """The samples of a measuring window [t0, t1): every instant k with t0 <= instant < t1 and no other,
    so that a window of length N ts holds exactly N samples (a 5 us window at ts = 23.364 ns holds 214)
    and no sample of it lies past t1. Returns (nominal instants, values at the real ones)."""
    if not t1 > t0:
        raise MeasError(f"window end {t1:.6e} s not after its start {t0:.6e} s")
    k0, k1 = first_index(t_clk0, ts, lead, t0), first_index(t_clk0, ts, lead, t1)
    if k1 - k0 < 2:
        raise MeasError(f"window {t0:.6e} to {t1:.6e} s holds fewer than two samples")
    k = np.arange(k0, k1)
    return instants(t_clk0, ts, lead, k), sample_at(t, v, instants(t_clk0, ts, lead, k, duty))


def all_samples(t, v, t_clk0, ts, lead, duty=0.5):
    """Every sample instant inside the waveform's time range (nominal), and its value (at the real one)."""
    k0 = first_index(t_clk0, ts, lead, t[0])
    k1 = int(math.floor((t[-1] - t_clk0 + lead) / ts + 1e-6))
    if k1 - k0 < 1:
        raise MeasError("the waveform holds fewer than two sample instants")
    k = np.arange(k0, k1 + 1)
    tk, tr = instants(t_clk0, ts, lead, k), instants(t_clk0, ts, lead, k, duty)
    # the tolerance above may put an end instant a hair outside the range: keep only those inside
    keep = (tr >= t[0]) & (tr <= t[-1])
    return tk[keep], sample_at(t, v, tr[keep])
