"""Post of the psrr_fc_short bench (the psrr_fc row's draws outside CI): the output at the 10.7 MHz supply
tone at its two phases against clk, referred to vsup_pp and to the plan's gain_ref_db (the macro's gain at
fc at tt without mismatch; the deck has no input tone).

Each window at fc is read as benches/post_psrr.py reads it (meas/supply.py): a whole number of 24 samples,
rectangular, a straight line and the paths' products fitted beside the tone. psrr_fc_db is the rejection at
the worst phase of the supply tone, abs(A S) + abs(B S*) (design review W3); psrr_fc_a_db and psrr_fc_b_db
are the two phases as read, psrr_fc_mirror_db is abs(B/A) in dB, out_fc_uvpp the output's tone at the
worst phase (uV peak to peak). drift_s2a_db and drift_s2b_db are each window's drift (second half against
first half), drift_fc_db the larger size of the two. drift_fc_uvpp is the larger change of the tone's
amplitude between a window's halves in uV peak to peak: a reading far above the row (a tone of a few uV)
can move by several dB between halves while moving by a few uV, and this is the drift that the row's
margin sees (benches/psrr_draw.toml). Reads $SIGNOFF_DIR/wave.dat and plan.txt."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.supply import fc_window, rejection  # noqa: E402


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    clk = clock(plan)
    vd = differential(wave)
    (y_a, drift_a, h_a), (y_b, drift_b, h_b) = (fc_window(wave["time"], vd, plan, clk, seg, halves=True)
                                                for seg in ("s2a", "s2b"))
    psrr_a, psrr_b, worst, mirror, out_pp = rejection(y_a, y_b, key(plan, "gain_ref_db"), key(plan, "vsup_pp"))
    return [("psrr_fc_a_db", psrr_a), ("psrr_fc_b_db", psrr_b), ("psrr_fc_db", worst),
            ("psrr_fc_mirror_db", mirror), ("out_fc_uvpp", out_pp * 1e6), ("drift_s2a_db", drift_a),
            ("drift_s2b_db", drift_b), ("drift_fc_db", max(abs(drift_a), abs(drift_b))),
            ("drift_fc_uvpp", max(abs(h[1] - h[0]) for h in (h_a, h_b)) * 1e6)]


if __name__ == "__main__":
    main("post_psrr_fc_short", figures)
