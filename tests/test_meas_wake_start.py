"""Known-answer tests of the wake envelope and of the bias start time: traces that settle, settle late,
settle to a wrong value, overshoot, and never start or never settle (99); worst-of in both orders."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import FAIL_US, MeasError  # noqa: E402
from meas.start import start  # noqa: E402
from meas.wake import envelope, wake, worst  # noqa: E402

TS = 23.364e-9
FC = 1.0 / (4.0 * TS)        # 10.7 MHz: four samples a period
VIN = 0.2


def tone_with_gain(tk, gain_db_of_t):
    """Samples of a tone at fc (phase pi/4) whose gain against VIN follows gain_db_of_t."""
    app = VIN * 10.0 ** (gain_db_of_t(tk) / 20.0)
    return 0.5 * app * np.cos(2 * np.pi * FC * tk + np.pi / 4)


RISE, END, T_RAMP = 1.0e-6, 5.0e-6, 2.0e-6


def ramp_db(final_db=0.0):
    """-20 dB before RISE, then linear in dB to final_db over T_RAMP, then flat."""
    def g(t):
        x = np.clip((t - RISE) / T_RAMP, 0.0, 1.0)
        return -20.0 + (final_db + 20.0) * x
    return g


def run(gain_fn, expect=0.0, tol=1.0):
    tk = 0.2e-6 + TS * np.arange(int(5.2e-6 / TS))
    stamps, gains = envelope(tk, tone_with_gain(tk, gain_fn), FC, VIN)
    return wake(stamps, gains, RISE, END, TS, expect, tol)


def test_envelope_reads_a_steady_tone():
    tk = TS * np.arange(40)
    stamps, gains = envelope(tk, tone_with_gain(tk, lambda t: np.full_like(t, -3.0)), FC, VIN)
    assert stamps[0] == tk[7] and stamps[-1] == tk[-1]   # stamped with the last sample
    assert np.allclose(gains, -3.0, atol=1e-9)


def step_run(m, low_db=-20.0, rise_index=None):
    """A tone at fc whose samples from index m on are at 0 dB and before it at low_db; sample 0 is at a
    peak of the tone, so every even index is a peak (a sample at a zero crossing reads the same at any
    amplitude). en rises 30 samples before the step unless rise_index is given."""
    tk = 0.2e-6 + TS * np.arange(int(5.2e-6 / TS))
    app = VIN * np.where(np.arange(tk.size) < m, 10.0 ** (low_db / 20.0), 1.0)
    xk = 0.5 * app * np.cos(2 * np.pi * FC * (tk - tk[0]))
    rise = tk[m - 30 if rise_index is None else rise_index] + 0.1 * TS
    stamps, gains = envelope(tk, xk, FC, VIN)
    return wake(stamps, gains, rise, END, TS), tk, rise


@pytest.mark.parametrize("m", [61, 62, 121, 122])
def test_wake_step_known_time(m):
    (w, final), tk, rise = step_run(m)
    last_low = m - 1 if (m - 1) % 2 == 0 else m - 2     # the last low sample that is a peak
    # the last window outside is the one that starts at that sample, stamped 7 samples later
    assert final == pytest.approx(0.0, abs=1e-9)
    assert w == pytest.approx((tk[last_low + 7] - rise) * 1e6, abs=1e-9)


def test_wake_step_late_is_later():
    (w1, _), _, _ = step_run(71, rise_index=40)
    (w2, _), _, _ = step_run(111, rise_index=40)          # the same rise, the step 40 samples later
    assert w1 == pytest.approx((70 + 7 - 40 - 0.1) * TS * 1e6, abs=1e-9)
    assert w2 == pytest.approx(w1 + 40 * TS * 1e6, abs=1e-9)


def test_wake_ramp_reads_the_crossing():
    w, final = run(ramp_db())
    # the window reads the gain near its centre, 3.5 samples before its stamp, with a ripple of about
    # +-0.13 dB (+-0.6 sample on this 0.23 dB a sample ramp); the gain reaches -1 dB at RISE + 0.95 T_RAMP
    expect_us = (0.95 * T_RAMP + 3.5 * TS) * 1e6
    assert final == pytest.approx(0.0, abs=1e-6)
    assert -1.6 * TS * 1e6 <= w - expect_us <= 0.6 * TS * 1e6
    # a ramp 1.5 times as slow reads 1.5 times the time to the crossing
    w_slow, _ = run(lambda t: ramp_db()(RISE + (t - RISE) / 1.5))
    assert -1.6 * TS * 1e6 <= w_slow - (0.95 * 1.5 * T_RAMP + 3.5 * TS) * 1e6 <= 0.6 * TS * 1e6


def test_wake_never_settles_is_99():
    # the gain keeps swinging 3 dB at 1 MHz to the end of the window
    w, _ = run(lambda t: np.where(t < RISE, -20.0, -3.0 + 3.0 * np.sin(2 * np.pi * 1e6 * t)))
    assert w == FAIL_US


def test_wake_still_rising_at_end_is_99():
    def g(t):
        return -20.0 + 20.0 * np.clip((t - RISE) / (END - RISE + 1e-6), 0, 1)
    w, _ = run(g)
    assert w == FAIL_US


def test_wake_wrong_final_gain_is_99():
    w, final = run(ramp_db(final_db=-3.0))
    assert final == pytest.approx(-3.0, abs=1e-6)
    assert w == FAIL_US
    w, final = run(ramp_db(final_db=+1.5))            # too high fails as well
    assert w == FAIL_US
    w, final = run(ramp_db(final_db=-0.8))            # inside the tolerance: a time
    assert w < FAIL_US


def test_wake_final_still_moving_is_99():
    # a slow tail near 0 dB: -0.9 dB just after the rise, drifting up at 0.32 dB/us to +0.3 dB at END;
    # the final's 16 windows spread 0.11 dB, so the final is still moving (design review V4)
    def g(t):
        tail = -0.9 + 1.2 * (t - RISE - 0.2e-6) / (END - RISE - 0.2e-6)
        return np.where(t < RISE + 0.2e-6, -20.0, tail)
    w, final = run(g)
    assert w == FAIL_US
    assert final == pytest.approx(0.25, abs=0.05)
    # the same tail at a third of the slope settles, and reads a time
    w, _ = run(lambda t: np.where(t < RISE + 0.2e-6, -20.0, -0.3 + 0.4 * (t - RISE - 0.2e-6) / (END - RISE - 0.2e-6)))
    assert 0.1 < w < 0.5


def test_wake_final_overlapping_the_last_window_outside_is_99():
    # an envelope at 0 dB after the rise with one window at -3 dB: the final (the last 16 windows) must
    # start after it; the final's first window starts 7 samples before its stamp
    stamps = 0.2e-6 + TS * np.arange(7, int(5.2e-6 / TS))
    j0 = np.nonzero(stamps <= END)[0][-16]                   # the final's first window
    for j_out, expect_fail in ((j0 - 1, True), (j0 - 7, True), (j0 - 8, False)):
        gains = np.where(stamps < RISE, -20.0, 0.0)
        gains[j_out] = -3.0
        w, final = wake(stamps, gains, RISE, END, TS)
        assert final == pytest.approx(0.0, abs=1e-12)
        if expect_fail:
            assert w == FAIL_US, j_out
        else:
            assert w == pytest.approx((stamps[j_out] - RISE) * 1e6, abs=1e-9)


def test_wake_dead_output_is_99():
    w, _ = run(lambda t: np.full_like(t, -60.0))
    assert w == FAIL_US


def test_wake_never_disturbed_is_zero():
    w, final = run(lambda t: np.zeros_like(t))
    assert w == 0.0 and final == pytest.approx(0.0, abs=1e-9)


def test_wake_window_too_short_raises():
    tk = 0.2e-6 + TS * np.arange(200)
    stamps, gains = envelope(tk, tone_with_gain(tk, ramp_db()), FC, VIN)
    with pytest.raises(MeasError):
        wake(stamps, gains, RISE, RISE + 10 * TS, TS)


@pytest.mark.parametrize("vals, top", [([0.3, 0.5, 0.1], 0.5), ([0.5, 0.3, 0.1], 0.5),
                                       ([0.1, 0.3, 0.5], 0.5), ([99.0, 0.2], 99.0), ([0.2, 99.0], 99.0)])
def test_worst_both_orders(vals, top):
    assert worst(vals) == top


def test_worst_of_nothing_raises():
    with pytest.raises(MeasError):
        worst([])


# ---- bias start ----

I_D, TOL, T_EV, T_END = 20e-6, 0.05, 1.0e-6, 4.0e-6


def pwl(points):
    """A current trace on a non-uniform grid from (time after T_EV, fraction of I_D) corners."""
    t = np.unique(np.r_[np.linspace(0, 5e-6, 777), [T_EV + a for a, _ in points]])
    i = np.interp(t, [T_EV + a for a, _ in points], [I_D * b for _, b in points], left=0.0)
    return t, i


def test_start_known_time():
    t, i = pwl([(0.0, 0.0), (0.1e-6, 0.0), (0.3e-6, 1.0), (3.0e-6, 1.0)])
    assert start(t, i, T_EV, T_END, I_D, TOL) == pytest.approx(0.1 + 0.95 * 0.2, abs=1e-6)


def test_start_late():
    t, i = pwl([(0.0, 0.0), (0.6e-6, 0.0), (0.8e-6, 1.0), (3.0e-6, 1.0)])
    assert start(t, i, T_EV, T_END, I_D, TOL) == pytest.approx(0.6 + 0.95 * 0.2, abs=1e-6)


def test_start_overshoot_and_back():
    t, i = pwl([(0.0, 0.0), (0.2e-6, 1.3), (0.6e-6, 1.0), (3.0e-6, 1.0)])
    # passes 0.95 on the way up, then is out above 1.05 until 0.2 + 0.4 * 0.25/0.3 us
    assert start(t, i, T_EV, T_END, I_D, TOL) == pytest.approx(0.2 + 0.4 * 0.25 / 0.3, abs=1e-6)


def test_start_never_is_99():
    t = np.linspace(0, 5e-6, 500)
    assert start(t, np.zeros_like(t), T_EV, T_END, I_D, TOL) == FAIL_US


def test_start_to_wrong_value_is_99():
    t, i = pwl([(0.0, 0.0), (0.1e-6, 0.9), (3.0e-6, 0.9)])   # steady, but 10% low
    assert start(t, i, T_EV, T_END, I_D, TOL) == FAIL_US


def test_start_drops_out_before_end_is_99():
    t, i = pwl([(0.0, 0.0), (0.1e-6, 1.0), (2.9e-6, 1.0), (3.0e-6, 0.5), (4.0e-6, 0.5)])
    assert start(t, i, T_EV, T_END, I_D, TOL) == FAIL_US


def test_start_inside_from_event_is_zero():
    t = np.linspace(0, 5e-6, 500)
    assert start(t, np.full_like(t, I_D), T_EV, T_END, I_D, TOL) == 0.0


def test_start_event_before_the_trace_is_timed_from_the_event():
    # the clock starts at the event, not at the first point: the same trace moved later reads later
    t, i = pwl([(0.0, 0.0), (0.1e-6, 0.0), (0.3e-6, 1.0), (3.0e-6, 1.0)])
    assert start(t, i, T_EV - 0.5e-6, T_END, I_D, TOL) == pytest.approx(0.5 + 0.29, abs=1e-6)


def test_start_bad_input_raises():
    t, i = pwl([(0.0, 0.0), (0.3e-6, 1.0), (3.0e-6, 1.0)])
    for args in [(T_EV, T_END, 0.0, TOL), (T_EV, T_END, I_D, 0.0), (T_END, T_EV, I_D, TOL),
                 (T_EV, 6e-6, I_D, TOL), (-1e-6, T_END, I_D, TOL)]:
        with pytest.raises(MeasError):
            start(t, i, *args)
