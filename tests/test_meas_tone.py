"""Known-answer tests of the sampled output and of the tone DFT: amplitude to 0.1%, phase to a degree,
tight enough that half the amplitude or half a sample of shift fails."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasError  # noqa: E402
from meas.sampled import all_samples, first_index, instants, sample_at, window  # noqa: E402
from meas.tone import (amplitude, conjugate_split, drift_db, gain_db, phasor, tone, tones,  # noqa: E402
                       worst_phase_pp)

TS = 23.364e-9          # 42.8 MS/s
LEAD = 0.3e-9
APP = 0.2               # V peak-to-peak


def wrap_deg(a):
    return (math.degrees(a) + 180.0) % 360.0 - 180.0


def sampled_tone(f, n, phase, t0=1.234e-6, app=APP):
    t = t0 + TS * np.arange(n)
    return t, 0.5 * app * np.cos(2 * np.pi * f * t + phase)


@pytest.mark.parametrize("f", [5.7e6, 9.7e6, 10.7e6, 11.7e6, 15.7e6])
@pytest.mark.parametrize("phase", np.linspace(-3.0, 3.0, 7))
def test_hann_incoherent_36_samples(f, phase):
    t, x = sampled_tone(f, 36, phase)
    app, ph = tone(t, x, f, "hann")
    assert abs(app / APP - 1.0) < 1e-3
    assert abs(wrap_deg(ph - phase)) < 1.0


@pytest.mark.parametrize("phase", np.linspace(-3.0, 3.0, 13))
def test_hann_three_bins_from_edges_30_samples(phase):
    n = 30
    for bins in (3.0, 3.25, 3.5, n / 2 - 3.25, n / 2 - 3.0):
        f = bins / (n * TS)
        t, x = sampled_tone(f, n, phase)
        app, ph = tone(t, x, f, "hann")
        assert abs(app / APP - 1.0) < 1e-3, (bins, app)
        assert abs(wrap_deg(ph - phase)) < 1.0


def test_half_amplitude_and_half_sample_fail_the_checks():
    f, phase = 10.7e6, 0.4
    t, x = sampled_tone(f, 36, phase)
    app, _ = tone(t, 0.5 * x, f, "hann")
    assert abs(app / APP - 1.0) > 1e-3             # half the amplitude is caught
    _, x_late = sampled_tone(f, 36, phase, t0=t[0] - 0.5 * TS)  # the tone half a sample late
    _, ph = tone(t, x_late, f, "hann")
    assert abs(wrap_deg(ph - phase)) > 1.0          # half a sample is caught (45 deg at fc)
    _, ph = tone(t, -x, f, "hann")
    assert abs(wrap_deg(ph - phase)) > 1.0          # a swapped sign is caught


def test_rect_coherent_reads_plain_bin_and_rejects_other_tone():
    # 214 samples: 51 periods of 10.2 MHz, 56 of 11.2 MHz (the image window)
    n = 214
    t = 3.0e-6 + TS * np.arange(n)
    f_sig, f_img = 56 / (n * TS), 51 / (n * TS)
    x = 0.1 * np.cos(2 * np.pi * f_sig * t + 1.0) + 0.0005 * np.cos(2 * np.pi * f_img * t - 2.0)
    assert amplitude(t, x, f_sig, "rect") == pytest.approx(0.2, rel=1e-9)
    assert amplitude(t, x, f_img, "rect") == pytest.approx(0.001, rel=1e-9)
    # the plain single-bin DFT, normalised to peak-to-peak, agrees on a coherent window
    plain = 4.0 * abs(np.sum(x * np.exp(-2j * np.pi * f_img * t))) / n
    assert amplitude(t, x, f_img, "rect") == pytest.approx(plain, rel=1e-9)


def test_tone_rejects_bad_input():
    t, x = sampled_tone(10.7e6, 36, 0.0)
    with pytest.raises(MeasError):
        tone(t, x, 10.7e6, "blackman")
    with pytest.raises(MeasError):
        tone(t[:7], x[:7], 10.7e6)
    with pytest.raises(MeasError):
        tone(t, x, 0.1e6)                           # under a bin from 0
    with pytest.raises(MeasError):
        tone(t, x, 21.0e6)                          # under a bin from fs/2
    t2 = t.copy()
    t2[5] += 0.2 * TS
    with pytest.raises(MeasError):
        tone(t2, x, 10.7e6)                         # not uniform
    x2 = x.copy()
    x2[3] = np.nan
    with pytest.raises(MeasError):
        tone(t, x2, 10.7e6)
    with pytest.raises(MeasError):
        gain_db(0.0, 0.2)


def test_gain_db():
    assert gain_db(0.1, 0.2) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(0.4, 0.2) == pytest.approx(6.0206, abs=1e-4)


# ---- sampling at t_clk0 + k*ts - lead ----

def test_instants_and_first_index():
    t_clk0 = 1.0e-6
    assert instants(t_clk0, TS, LEAD, [0, 1, 2]) == pytest.approx(
        [t_clk0 - LEAD, t_clk0 + TS - LEAD, t_clk0 + 2 * TS - LEAD], abs=1e-18)
    assert first_index(t_clk0, TS, LEAD, t_clk0 - LEAD) == 0         # an instant exactly at t0 counts
    assert first_index(t_clk0, TS, LEAD, t_clk0 - LEAD + 1e-12) == 1
    assert first_index(t_clk0, TS, LEAD, t_clk0 + 5 * TS) == 6       # 5*ts - lead is before, 6*ts - lead after


def test_interpolation_has_no_shift():
    # v = t on a non-uniform grid: each sample must read its own instant
    t = np.cumsum(np.r_[0.0, np.tile([0.1e-9, 0.7e-9, 1.3e-9], 400)])
    tk = instants(20e-9, TS, LEAD, np.arange(10))
    assert sample_at(t, t, tk) == pytest.approx(tk, abs=1e-18)


def staircase(t_clk0, values, edge=0.1e-9):
    """A held output that changes at each clk edge t_clk0 + k*ts over `edge`: value k holds up to edge k."""
    t, v = [], []
    for k, val in enumerate(values):
        te = t_clk0 + k * TS
        t += [te - TS + edge, te - TS + 0.4 * TS, te]
        v += [val, val, val]
    return np.array(t), np.array(v)


def test_samples_read_the_value_held_before_the_edge():
    t_clk0 = 0.5e-6
    vals = np.arange(40, dtype=float)
    t, v = staircase(t_clk0, vals)
    tk, xk = window(t, v, t_clk0, TS, LEAD, t_clk0 + 5 * TS - LEAD, t_clk0 + 15 * TS - LEAD)
    assert len(tk) == 10
    assert list(xk) == list(vals[5:15])
    tk, xk = all_samples(t, v, t_clk0, TS, LEAD)
    assert list(xk) == list(vals)       # every instant from k = 0 to the last edge is in the trace
    t_late, v_late = t[3:], v[3:]       # a trace that starts after instant 0
    tk, xk = all_samples(t_late, v_late, t_clk0, TS, LEAD)
    assert list(xk) == list(vals[1:])


def test_window_count_5us_is_214():
    t = np.linspace(0, 12e-6, 2001)
    for t0 in (2e-6, 2e-6 + 0.3 * TS, 2e-6 + 0.999 * TS):
        tk, _ = window(t, t, 1.0e-6, TS, LEAD, t0, t0 + 5e-6)
        assert len(tk) == 214
        assert t0 <= tk[0] < t0 + TS


def test_window_takes_only_the_instants_inside():
    # a window of 10.6 samples holds 10 or 11 instants by where it starts, never one past its end
    t_clk0 = 0.5e-6
    t, v = staircase(t_clk0, np.arange(40, dtype=float))
    for frac, n in ((0.1, 10), (0.5, 11), (0.9, 11)):
        t0 = t_clk0 + (5 + frac) * TS - LEAD
        t1 = t0 + 10.6 * TS
        tk, xk = window(t, v, t_clk0, TS, LEAD, t0, t1)
        assert len(tk) == n
        assert tk[0] >= t0 and tk[-1] < t1
        assert list(xk) == list(np.arange(6, 6 + n, dtype=float))
    # a window that ends where the record ends reads (its instants all lie before the end)
    t_end = t[-1]
    tk, _ = window(t, v, t_clk0, TS, LEAD, t_end - 10 * TS, t_end)
    assert len(tk) == 10 and tk[-1] < t_end


def test_drift_known_answer_and_sign():
    fs = 1.0 / TS
    tk = np.arange(200) / fs
    settled = 0.1 * np.cos(2 * np.pi * 10.7e6 * tk + 0.4)
    assert abs(drift_db(tk, settled, 10.7e6)) < 1e-3
    # the second half 10% larger: +0.83 dB; the first half larger: the sign turns
    step = np.where(np.arange(200) < 100, 1.0, 1.1)
    assert drift_db(tk, settled * step, 10.7e6) == pytest.approx(20 * np.log10(1.1), abs=0.01)
    assert drift_db(tk, settled / step, 10.7e6) == pytest.approx(-20 * np.log10(1.1), abs=0.01)
    with pytest.raises(MeasError):
        drift_db(tk[:10], settled[:10], 10.7e6)   # halves of 5 samples: too few


def test_sampling_outside_the_trace_raises():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasError):
        window(t, t, 0.0, TS, LEAD, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasError):
        sample_at(t, t, [-1e-9])
    with pytest.raises(MeasError):
        window(t, t, 0.0, TS, LEAD, 0.5e-6, 0.4e-6)


def test_offset_does_not_leak_into_a_tone_near_dc():
    # 1 MHz (the low supply tone) two bins from 0 in a non-coherent 2 us window, on a 5 mV offset: the
    # offset is fitted out, so the 0.5 mVpp tone reads within 0.5%; without it the offset dominates
    import numpy as np
    from meas.tone import amplitude
    ts = 1.0 / 42.8e6
    t = np.arange(86) * ts + 3e-6
    x = 0.005 + 0.25e-3 * np.cos(2 * np.pi * 1e6 * t + 0.7)
    for window in ("hann", "rect"):
        assert abs(amplitude(t, x, 1e6, window) / 0.5e-3 - 1.0) < 0.005


def test_falling_edge_samples_follow_the_duty():
    # an output that holds the value k from edge k-1 to edge k, with the falling edges (odd k) of a 45%
    # clock 2.34 ns early: sampled with duty 0.45 every sample reads its own k; with the nominal 0.5 the
    # falling-edge samples land after their edge and read the next value
    import numpy as np
    from meas.sampled import all_samples, instants
    t_clk0, duty = 1.0e-6, 0.45
    k = np.arange(0, 60)
    edges = instants(t_clk0, TS, 0.0, k, duty)
    t = np.sort(np.concatenate([edges - 0.05e-9, edges + 0.05e-9]))
    v = np.searchsorted(edges, t).astype(float)          # value k until edge k, then k + 1
    tk, xk = all_samples(t, v, t_clk0, TS, LEAD, duty)
    kk = np.rint((tk - t_clk0 + LEAD) / TS)
    assert np.allclose(xk, kk)                           # each sample reads the value of its own phase
    assert np.allclose(np.diff(tk), TS)                  # returned as the next stage sees them: uniform
    _, x_nominal = all_samples(t, v, t_clk0, TS, LEAD, 0.5)
    odd = (kk % 2) == 1
    assert np.allclose(x_nominal[odd], kk[odd] + 1)      # the nominal instants miss every falling edge


# ---- several tones at once (the image bench) ----

@pytest.mark.parametrize("ratio", [1e-2, 1e-3, 1e-4])
@pytest.mark.parametrize("phase", [0.0, 1.3, -2.2])
def test_tones_reads_a_weak_tone_beside_a_strong_one(ratio, phase):
    # 64 samples (1.5 us): coherent with neither 11.2 MHz (16.8 periods) nor 10.2 MHz (15.3)
    t = 2.3e-6 + TS * np.arange(64)
    x = (0.5 * APP * np.cos(2 * np.pi * 11.2e6 * t + phase)
         + 0.5 * APP * ratio * np.cos(2 * np.pi * 10.2e6 * t - 0.7) + 0.013)
    a_sig, a_img = tones(t, x, [11.2e6, 10.2e6])
    assert a_sig == pytest.approx(APP, rel=1e-4)
    assert a_img == pytest.approx(APP * ratio, rel=0.01)
    # the same frequencies in the other order give the same amplitudes in that order
    a_img2, a_sig2 = tones(t, x, [10.2e6, 11.2e6])
    assert (a_img2, a_sig2) == pytest.approx((a_img, a_sig), rel=1e-9)
    # one tone at a time leaks the strong tone into the weak one's bin here
    if ratio <= 1e-3:
        assert abs(amplitude(t, x, 10.2e6) / (APP * ratio) - 1.0) > 0.1


def test_tones_refuses_what_it_cannot_tell_apart():
    t = TS * np.arange(64)
    x = np.cos(2 * np.pi * 11.2e6 * t)
    with pytest.raises(MeasError):
        tones(t, x, [11.2e6, 11.2e6 + 0.5 / (64 * TS)])     # half a bin apart
    with pytest.raises(MeasError):
        tones(t, x, [])
    with pytest.raises(MeasError):
        tones(t, x, [0.3 / (64 * TS), 11.2e6])               # under a bin from 0
    with pytest.raises(MeasError):
        tones(t[:6], x[:6], [11.2e6])
    bad = x.copy()
    bad[10] = np.nan
    with pytest.raises(MeasError):
        tones(t, bad, [11.2e6, 10.2e6])


@pytest.mark.parametrize("ratio", [0.1, 0.03])
def test_beside_takes_a_near_tone_out_of_amplitude_and_drift(ratio):
    # 15.7 MHz and a fixed tone at fs/3 (14.27 MHz) that ratio of it, in 64 samples (halves 1.07 bins
    # apart): fitted beside, the reading and its drift hold; alone, the near tone moves both
    ts = 23.364e-9
    f, f3 = 15.7e6, 1.0 / (3 * ts)
    t = np.arange(64) * ts
    x = 0.01 * np.cos(2 * np.pi * f * t + 0.4) + ratio * 0.01 * np.cos(2 * np.pi * f3 * t - 1.1)
    assert amplitude(t, x, f, "hann", [f3]) == pytest.approx(0.02, rel=1e-6)
    assert abs(drift_db(t, x, f, "hann", [f3])) < 1e-6
    assert abs(drift_db(t, x, f, "hann")) > 0.1 * ratio / 0.1
    with pytest.raises(MeasError):
        drift_db(t[:40], x[:40], f, "hann", [f3])     # halves of 20: 0.67 bin apart


# ---- a straight line beside the tone (design review W4) ----

FC4 = 1.0 / (4 * TS)    # fs/4: the psrr windows at fc


def ramp_under_tone(n=24, slope=2e-3 / 1e-6, app=0.4e-3, phase=0.9, t0=4.49e-6):
    """A tone of app (V peak-to-peak) at fs/4 on a ramp of slope (V/s) with an offset, sampled at ts: the
    psrr window at fc, whose output is 0.4 mV while a reference still settles by 2 mV a microsecond."""
    t = t0 + TS * np.arange(n)
    return t, 0.9e-3 + slope * (t - t0) + 0.5 * app * np.cos(2 * np.pi * FC4 * t + phase)


def test_line_reads_the_tone_alone_under_a_ramp():
    t, x = ramp_under_tone()
    app, ph = tone(t, x, FC4, "rect", line=True)
    assert app == pytest.approx(0.4e-3, rel=1e-6)
    assert abs(wrap_deg(ph - 0.9)) < 0.01
    # without the line the ramp's projection on the tone's sine reads as tone (here about 25% high)
    assert abs(tone(t, x, FC4, "rect")[0] / 0.4e-3 - 1.0) > 0.05
    assert abs(drift_db(t, x, FC4, "rect", line=True)) < 1e-6


def test_line_fit_takes_most_of_a_slow_settling_tail():
    # a reference settling as 5 mV exp(-t / 0.5 us) under the 0.4 mV tone: a line a half takes most of it
    t = 4.49e-6 + TS * np.arange(24)
    x = 5e-3 * np.exp(-(t - t[0]) / 0.5e-6) + 0.5 * 0.4e-3 * np.cos(2 * np.pi * FC4 * t + 0.9)
    assert abs(drift_db(t, x, FC4, "rect")) > 2.0          # the halves read the tail unlike
    assert abs(gain_db(tone(t, x, FC4, "rect")[0], 0.4e-3)) > 1.0
    assert abs(drift_db(t, x, FC4, "rect", line=True)) < 0.1
    assert abs(gain_db(tone(t, x, FC4, "rect", line=True)[0], 0.4e-3)) < 0.15


def test_line_fit_catches_half_the_tone_and_a_swapped_sign():
    t, x = ramp_under_tone()
    t2, x_half = ramp_under_tone(app=0.2e-3)
    assert tone(t2, x_half, FC4, "rect", line=True)[0] == pytest.approx(0.2e-3, rel=1e-6)
    _, ph = tone(t, 2 * x.mean() - x, FC4, "rect", line=True)     # the tone (and ramp) upside down
    assert abs(wrap_deg(ph - 0.9)) > 170.0
    # a ramp only: no tone at all
    t3, x3 = ramp_under_tone(app=0.0)
    assert tone(t3, x3, FC4, "rect", line=True)[0] < 1e-12


def test_line_fit_with_tones_beside():
    # the 1 MHz window: a weak tone beside a strong one at fs/4 on a ramp
    n = 90
    t = 4.1e-6 + TS * np.arange(n)
    x = (1e-3 * (t - t[0]) / 1e-6 + 0.5 * 0.2 * np.cos(2 * np.pi * FC4 * t + 0.3)
         + 0.5 * 0.3e-3 * np.cos(2 * np.pi * 1e6 * t - 1.1))
    got = amplitude(t, x, 1e6, "rect", beside=[FC4], line=True)
    assert got == pytest.approx(0.3e-3, rel=1e-6)


def test_line_fit_refuses_garbled_input():
    t, x = ramp_under_tone()
    with pytest.raises(MeasError):
        tone(t[:7], x[:7], FC4, "rect", line=True)
    x2 = x.copy()
    x2[4] = np.inf
    with pytest.raises(MeasError):
        tone(t, x2, FC4, "rect", line=True)
    with pytest.raises(MeasError):
        tones(t, x, [FC4, FC4 + 0.5 / (24 * TS)], "rect", line=True)   # half a bin apart


# ---- phasors and the worst phase of a supply tone at fs/4 (design review W3) ----

def test_phasor_refers_to_absolute_time():
    # x = Re{X e^(j w t)} / 2 with t absolute: two windows of one tone read one phasor
    X = 0.3e-3 * np.exp(1j * 0.7)
    for t0 in (1.8e-6, 3.25e-6 + 0.4 * TS):
        t = t0 + TS * np.arange(24)
        x = 0.5 * np.real(X * np.exp(2j * np.pi * FC4 * t))
        got = phasor(t, x, FC4, "rect", line=True)
        assert abs(got - X) < 1e-6 * abs(X)


def supply_pair(a, b, s_a):
    """Outputs Ya, Yb for Y = A S + B S*, the supply S_a and S_b = -j S_a (a quarter period later)."""
    s_b = -1j * s_a
    return a * s_a + b * np.conj(s_a), a * s_b + b * np.conj(s_b)


@pytest.mark.parametrize("beta", np.linspace(-3.0, 3.0, 13))
def test_conjugate_split_known_answer(beta):
    a, b, s_a = 0.006 * np.exp(0.4j), 0.002 * np.exp(1j * beta), 0.05 * np.exp(-1.3j)
    y_a, y_b = supply_pair(a, b, s_a)
    a_s, b_s = conjugate_split(y_a, y_b)
    assert abs(a_s - a * s_a) < 1e-12 and abs(b_s - b * np.conj(s_a)) < 1e-12
    worst = worst_phase_pp(y_a, y_b)
    assert worst == pytest.approx(0.05 * (0.006 + 0.002), rel=1e-12)
    # the worst over every phase of the supply, found by brute force, is the same
    phis = np.linspace(0, 2 * np.pi, 3601)
    brute = max(abs(a * s_a * np.exp(1j * p) + b * np.conj(s_a * np.exp(1j * p))) for p in phis)
    assert worst == pytest.approx(brute, rel=1e-5)
    # never under the larger of the two phases read, and the same in either order
    assert worst >= max(abs(y_a), abs(y_b)) * (1 - 1e-12)
    assert worst_phase_pp(y_b, y_a) == pytest.approx(worst, rel=1e-12)


def test_worst_phase_against_the_worse_of_two_misreads_by_over_1_db():
    # abs(B/A) = 0.33 (the largest seen, design review W3) in quadrature to A at both phases read
    a, s_a = 0.006, 0.05
    b = 0.33 * a * 1j
    y_a, y_b = supply_pair(a, b, s_a)
    worse_of_two = max(abs(y_a), abs(y_b))
    worst = worst_phase_pp(y_a, y_b)
    assert 20 * np.log10(worst / worse_of_two) > 1.0
    assert worst == pytest.approx(0.05 * 1.33 * a, rel=1e-12)
    # twice the mirror is caught
    assert abs(worst_phase_pp(*supply_pair(a, 2 * b, s_a)) / worst - 1.0) > 0.1


def test_conjugate_split_refuses_garbled_input():
    for bad in (float("nan"), complex(1.0, float("inf")), "0.1", None, True):
        with pytest.raises(MeasError):
            conjugate_split(bad, 1e-4)
        with pytest.raises(MeasError):
            worst_phase_pp(1e-4, bad)
