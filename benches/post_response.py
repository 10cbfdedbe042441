"""Post of the response bench: the gain of the sampled differential output at fc-5, fc-1, fc, fc+1 and
fc+5 MHz (over each tone's settled window, Hann-weighted). Tones whose windows are the same ran together
in one segment: each is fitted together with the others of its window and with the fixed tone at fs/3
that the three rotating paths' mismatch leaves at the output, so that neither adds to its reading (this
tone is 1.4 MHz from fc+5 MHz): each window's halves must hold a bin between any two of them, which the
deck's window lengths give. The centre frequency is the
vertex of the parabola through 1/|gain| (linear) at fc-1, fc, fc+1, and the attenuations at fc+-5 MHz.
Each window prints its drift (its second half against its first, dB) and drift_db is the largest in
size: a tone still settling (a slow tail after the wake, from the references or the CMFB) reads as gain.
Reads $SIGNOFF_DIR/wave.dat and plan.txt (bench data formats, response)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.sampled import window  # noqa: E402
from meas.tone import amplitude, drift_db, gain_db  # noqa: E402
from meas.vertex import inverse_gain, vertex  # noqa: E402

TONES = ("lo5", "lo1", "c", "hi1", "hi5")


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    t_clk0, ts, lead, duty = clock(plan)
    vin_pp = key(plan, "vin_pp")
    vd = differential(wave)
    f, g, dr = {}, {}, {}
    f3 = 1.0 / (3.0 * ts)          # the paths' fixed tone at fs/3
    win = {}
    for x in TONES:
        f[x] = key(plan, f"f_{x}")
        win[x] = (key(plan, f"win_{x}_t0"), key(plan, f"win_{x}_t1"))
    for x in TONES:
        # the other tones of the same segment (the same window), and the paths' tone at fs/3
        beside = [f[y] for y in TONES if y != x and win[y] == win[x]] + [f3]
        tk, xk = window(wave["time"], vd, t_clk0, ts, lead, win[x][0], win[x][1], duty)
        g[x] = gain_db(amplitude(tk, xk, f[x], "hann", beside), vin_pp)
        dr[x] = drift_db(tk, xk, f[x], "hann", beside)
    fc = vertex([f["lo1"], f["c"], f["hi1"]], [inverse_gain(g[x]) for x in ("lo1", "c", "hi1")])
    return ([("fc_mhz", fc / 1e6), ("gain_db", g["c"]), ("atten_lo_db", g["c"] - g["lo5"]),
             ("atten_hi_db", g["c"] - g["hi5"])] + [(f"gain_{x}_db", g[x]) for x in TONES]
            + [(f"drift_{x}_db", dr[x]) for x in TONES] + [("drift_db", max(abs(v) for v in dr.values()))])


if __name__ == "__main__":
    main("post_response", figures)
