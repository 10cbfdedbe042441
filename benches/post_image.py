"""Post of the image bench: the image at f_img against the signal at f_sig in the sampled differential
output (both fitted together over a Hann window, meas/tone.py tones), as measured and with the worst case
that a clock at the pin's allowed 50 +- duty_tol duty adds: ratio + pi * f_sig * duty_tol * t_clk (bench
data formats, image); and the window's drift (the signal's second half against its first, dB). Reads
$SIGNOFF_DIR/wave.dat and plan.txt."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.sampled import window  # noqa: E402
from meas.tone import drift_db, gain_db, tones  # noqa: E402


def duty_image(ratio, f_sig, duty_tol, t_clk):
    """The measured image ratio plus the image of a clock at 50 +- duty_tol duty, same sign."""
    return ratio + math.pi * f_sig * duty_tol * t_clk


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    t_clk0, ts, lead, duty = clock(plan)
    tk, xk = window(wave["time"], differential(wave), t_clk0, ts, lead, key(plan, "win_t0"), key(plan, "win_t1"), duty)
    f_sig = key(plan, "f_sig")
    a_sig, a_img = tones(tk, xk, [f_sig, key(plan, "f_img")], "hann")
    ratio = a_img / a_sig
    return [("image_meas_dbc", gain_db(a_img, a_sig)),
            ("image_dbc", 20.0 * math.log10(duty_image(ratio, f_sig, key(plan, "duty_tol"), key(plan, "t_clk")))),
            ("drift_db", drift_db(tk, xk, f_sig, "hann"))]


if __name__ == "__main__":
    main("post_image", figures)
