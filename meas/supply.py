"""The supply tone at fc = fs/4 on the sampled output, as the psrr benches read it (benches/post_psrr.py,
benches/post_psrr_fc_short.py).

A window at fc holds a whole number of 24 samples and reads rectangular, so that each half holds whole
periods of fc and of every product of the three rotating paths (fs/3, fc +- fs/3: multiples of fs/12); a
straight line is fitted beside the tone, so that a slow ramp under it adds nothing (design review W4), and
with it the paths' products, which the line would otherwise let in. Each window's drift is the tone over
its second half against its first (dB).

At fc a rising/falling asymmetry folds the tone's mirror onto it, Y = A S + B S*: the two phases of the
supply 90 degrees apart give A S and B S* (meas/tone.py, conjugate_split), and the worst phase of the supply
reads abs(A S) + abs(B S*) (design review W3)."""
from meas import MeasError
from meas.io import key
from meas.sampled import window
from meas.tone import conjugate_split, drift_db, gain_db, phasor, worst_phase_pp

WHOLE = 24      # samples: two halves of 12, a whole period of fs/12


def products(ts):
    """The three rotating paths' fixed tone (fs/3) and the supply tone's products with it (fs/12, 5 fs/12)."""
    fs = 1.0 / ts
    return (fs / 12.0, fs / 3.0, 5.0 * fs / 12.0)


def fc_window(t, vd, plan, clock, seg, f_key="f_s2", halves=False):
    """(phasor, drift in dB) of the tone at the plan's f_key (fc) in window seg (plan keys win_<seg>_t0,
    win_<seg>_t1); with halves, also the tone's peak-to-peak amplitude in each half (first, second)."""
    t_clk0, ts, lead, duty = clock
    tk, xk = window(t, vd, t_clk0, ts, lead, key(plan, f"win_{seg}_t0"), key(plan, f"win_{seg}_t1"), duty)
    if len(tk) % WHOLE:
        raise MeasError(f"window {seg} holds {len(tk)} samples, not a whole number of {WHOLE}")
    f, beside = key(plan, f_key), products(ts)
    y, drift = phasor(tk, xk, f, "rect", beside, True), drift_db(tk, xk, f, "rect", beside, True)
    if not halves:
        return y, drift
    h = len(tk) // 2
    return y, drift, tuple(abs(phasor(tk[s], xk[s], f, "rect", beside, True)) for s in (slice(0, h), slice(h, 2 * h)))


def rejection(y_a, y_b, gain_fc_db, vsup_pp):
    """From the output phasors of the two supply phases: (psrr of phase a, of phase b, at the worst phase,
    the mirror abs(B/A) in dB (-200 where there is none), the worst phase's output amplitude), in dB
    referred to the passband gain gain_fc_db and the supply tone's vsup_pp."""
    psrr_a = gain_fc_db - gain_db(abs(y_a), vsup_pp)
    psrr_b = gain_fc_db - gain_db(abs(y_b), vsup_pp)
    worst_pp = worst_phase_pp(y_a, y_b)
    a_s, b_s = (abs(p) for p in conjugate_split(y_a, y_b))
    mirror = max(gain_db(b_s, a_s), -200.0) if b_s > 0.0 else -200.0
    return psrr_a, psrr_b, gain_fc_db - gain_db(worst_pp, vsup_pp), mirror, worst_pp
