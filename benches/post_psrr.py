"""Post of the psrr bench: the output at the 10.7 MHz supply tone at its two phases against clk and at
the 1 MHz supply tone, each referred to vsup_pp and to the passband gain at fc measured last.

psrr_fc_db is the rejection at the worst phase of the supply tone (design review W3): at fc = fs/4 a
rising/falling asymmetry folds the tone's mirror onto it, Y = A S + B S*, and the two phases 90 degrees
apart give A S = (Ya + j Yb)/2 and B S* = (Ya - j Yb)/2 (meas/tone.py, conjugate_split); the worst phase
reads abs(A S) + abs(B S*). psrr_fc_a_db and psrr_fc_b_db are the two phases as read, and
psrr_fc_mirror_db is abs(B/A) in dB.

The windows at fc (fs/4) must hold a whole number of 24 samples and read rectangular, so that each half
holds whole periods of fc and of every product of the three rotating paths (fs/3, fc +- fs/3: multiples
of fs/12); each fits a straight line beside the tone, so that a slow ramp under it adds nothing
(design review W4), and with it the paths' products, which the line would otherwise let in. The 1 MHz
window reads through a Hann window with the 10.7 MHz tone's ring-down and the paths' products (fs/12,
fs/3, 5 fs/12) fitted beside it. Each window prints its drift (second half against first half, dB);
drift_fc_db is the largest size of the drifts of the windows that make psrr_fc_db (s2a, s2b, g). The
1 MHz window's drift is printed and gates nothing: its output is 30 dB and more under the 40 dB row's
level (tens of uV), where the references' slow wander moves the reading by a few dB (doc/psrr.md). Reads
$SIGNOFF_DIR/wave.dat and plan.txt."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.sampled import window  # noqa: E402
from meas.supply import fc_window, products, rejection  # noqa: E402
from meas.tone import drift_db, gain_db, phasor  # noqa: E402


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    clk = clock(plan)
    t_clk0, ts, lead, duty = clk
    vd = differential(wave)
    ph, drift = {}, {}
    # the input tone's window (the gain) and the supply tone's two phases, all at fc
    for seg, f_key in (("g", "f_c"), ("s2a", "f_s2"), ("s2b", "f_s2")):
        ph[seg], drift[seg] = fc_window(wave["time"], vd, plan, clk, seg, f_key)
    # the 1 MHz window: Hann, with the ring-down of the 10.7 MHz supply tone and the paths' products beside it
    tk, xk = window(wave["time"], vd, t_clk0, ts, lead, key(plan, "win_s1_t0"), key(plan, "win_s1_t1"), duty)
    beside = (key(plan, "f_c"),) + products(ts)
    ph["s1"] = phasor(tk, xk, key(plan, "f_s1"), "hann", beside, False)
    drift["s1"] = drift_db(tk, xk, key(plan, "f_s1"), "hann", beside, False)
    gain_fc = gain_db(abs(ph["g"]), key(plan, "vin_pp"))
    vsup_pp = key(plan, "vsup_pp")
    psrr_1m = gain_fc - gain_db(abs(ph["s1"]), vsup_pp)
    psrr_a, psrr_b, worst, mirror, _ = rejection(ph["s2a"], ph["s2b"], gain_fc, vsup_pp)
    return ([("gain_fc_db", gain_fc), ("psrr_1m_db", psrr_1m), ("psrr_fc_a_db", psrr_a),
             ("psrr_fc_b_db", psrr_b), ("psrr_fc_db", worst), ("psrr_fc_mirror_db", mirror)]
            + [(f"drift_{seg}_db", drift[seg]) for seg in ("g", "s1", "s2a", "s2b")]
            + [("drift_fc_db", max(abs(drift[seg]) for seg in ("g", "s2a", "s2b")))])


if __name__ == "__main__":
    main("post_psrr", figures)
