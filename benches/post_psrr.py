"""Post of the psrr bench: the output at the 10.7 MHz supply tone at its two phases against clk and at
the 1 MHz supply tone, each referred to vsup_pp and to the passband gain at fc measured last.

psrr_fc_db is the rejection at the worst phase of the supply tone (design review W3): at fc = fs/4 a
rising/falling asymmetry folds the tone's mirror onto it, Y = A S + B S*, and the two phases 90 degrees
apart give A S = (Ya + j Yb)/2 and B S* = (Ya - j Yb)/2 (meas/tone.py, conjugate_split); the worst phase
reads abs(A S) + abs(B S*). psrr_fc_a_db and psrr_fc_b_db are the two phases as read, and
psrr_fc_mirror_db is abs(B/A) in dB.

The windows at fc (fs/4) must hold a whole number of 24 samples and read rectangular, so that each half
holds whole periods of fc and of every product of the three rotating paths (fs/3, fc +- fs/3: multiples
of fs/12), which then add nothing to the reading; each fits a straight line beside the tone (LINE), so that
a slow ramp under it (a reference or the common mode still settling) adds nothing either (design review
W4). The 1 MHz window reads through a Hann window with the input tone at fc and the paths' products
(fs/12, fs/3, 5 fs/12) fitted beside it: it runs while the input tone is on. Each window prints its drift
(second half against first half, dB) and drift_db is the largest of their sizes. Reads $SIGNOFF_DIR/wave.dat and
plan.txt."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasError  # noqa: E402
from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.sampled import window  # noqa: E402
from meas.tone import conjugate_split, drift_db, gain_db, phasor, worst_phase_pp  # noqa: E402

WHOLE = 24      # samples: two halves of 12, a whole period of fs/12
LINE = True     # a straight line fitted beside the tone in the windows at fc


def wave_of(ph, f, t):
    """The samples at t of the tone whose peak-to-peak phasor is ph (x = Re{ph e^(j 2 pi f t)} / 2)."""
    return 0.5 * np.real(ph * np.exp(2j * np.pi * f * t))


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    t_clk0, ts, lead, duty = clock(plan)
    vd = differential(wave)
    fs = 1.0 / ts
    f_c, f_1, f_2 = key(plan, "f_c"), key(plan, "f_s1"), key(plan, "f_s2")
    products = (fs / 12.0, fs / 3.0, 5.0 * fs / 12.0)
    win = {}
    for seg, n_whole in (("g", WHOLE), ("s1", None), ("s2a", WHOLE), ("s2b", WHOLE)):
        tk, xk = window(wave["time"], vd, t_clk0, ts, lead, key(plan, f"win_{seg}_t0"), key(plan, f"win_{seg}_t1"), duty)
        if n_whole and len(tk) % n_whole:
            raise MeasError(f"window {seg} holds {len(tk)} samples, not a whole number of {n_whole}")
        win[seg] = (tk, xk)
    # the supply tone at fc is at phase a up to the end of window s2a and at phase b from there to the end
    # of window s2b (the deck's segments end with their windows)
    t_ab, t_b_end = key(plan, "win_s2a_t1"), key(plan, "win_s2b_t1")

    def at_fc(seg, known):
        """(phasor, drift) of the tone at fc in window seg, rectangular, with the line and the paths'
        products beside it, after the known component (samples at tk) is taken away."""
        tk, xk = win[seg]
        x = xk - known(tk)
        beside, line = (products, True) if LINE else ((), False)
        return phasor(tk, x, f_2 if seg != "g" else f_c, "rect", beside, line), \
            drift_db(tk, x, f_2 if seg != "g" else f_c, "rect", beside, line)

    def at_1m(y_a, y_b):
        """(phasor, drift) of the 1 MHz tone in window s1 (Hann), with the paths' products and the tone at
        fc beside it, after the supply's output at fc, y_a before t_ab and y_b from t_ab to t_b_end, is
        taken away: the phase step at t_ab inside the window is then no leak into the 1 MHz reading."""
        tk, xk = win["s1"]
        known = np.where(tk < t_ab, wave_of(y_a, f_2, tk), np.where(tk < t_b_end, wave_of(y_b, f_2, tk), 0.0))
        x = xk - known
        beside = (f_c,) + products
        return phasor(tk, x, f_1, "hann", beside), drift_db(tk, x, f_1, "hann", beside)

    nothing = lambda t: 0.0 * t  # noqa: E731
    # first pass: the readings at fc with the 1 MHz output left in; then the 1 MHz tone with those taken
    # away; then the readings at fc again with the 1 MHz tone taken away (its output is stationary)
    y_a, _ = at_fc("s2a", nothing)
    y_b, _ = at_fc("s2b", nothing)
    p_1m, drift_1m = at_1m(y_a, y_b)
    known_1m = lambda t: wave_of(p_1m, f_1, t)  # noqa: E731
    (y_a, drift_a), (y_b, drift_b), (y_g, drift_g) = (at_fc(seg, known_1m) for seg in ("s2a", "s2b", "g"))
    p_1m, drift_1m = at_1m(y_a, y_b)
    drift = {"g": drift_g, "s1": drift_1m, "s2a": drift_a, "s2b": drift_b}

    gain_fc = gain_db(abs(y_g), key(plan, "vin_pp"))
    vsup_pp = key(plan, "vsup_pp")
    psrr = {seg: gain_fc - gain_db(abs(y), vsup_pp) for seg, y in (("s1", p_1m), ("s2a", y_a), ("s2b", y_b))}
    worst = gain_fc - gain_db(worst_phase_pp(y_a, y_b), vsup_pp)
    a_s, b_s = (abs(p) for p in conjugate_split(y_a, y_b))
    mirror = gain_db(b_s, a_s) if b_s > 0.0 else -200.0
    return ([("gain_fc_db", gain_fc), ("psrr_1m_db", psrr["s1"]), ("psrr_fc_a_db", psrr["s2a"]),
             ("psrr_fc_b_db", psrr["s2b"]), ("psrr_fc_db", worst), ("psrr_fc_mirror_db", max(mirror, -200.0))]
            + [(f"drift_{seg}_db", drift[seg]) for seg in ("g", "s1", "s2a", "s2b")]
            + [("drift_db", max(abs(v) for v in drift.values()))])


if __name__ == "__main__":
    main("post_psrr", figures)
