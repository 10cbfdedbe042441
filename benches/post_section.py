"""Post of the section bench: the gain of one section's sampled differential output at fc (Hann-windowed
single-bin DFT over the settled window) and the window's drift (its second half against its first, dB).
Reads $SIGNOFF_DIR/wave.dat and plan.txt (bench data formats, as for response)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.sampled import window  # noqa: E402
from meas.tone import amplitude, drift_db, gain_db  # noqa: E402


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    t_clk0, ts, lead, duty = clock(plan)
    f = key(plan, "f_c")
    tk, xk = window(wave["time"], differential(wave), t_clk0, ts, lead, key(plan, "win_c_t0"),
                    key(plan, "win_c_t1"), duty)
    return [("gain_db", gain_db(amplitude(tk, xk, f, "hann"), key(plan, "vin_pp"))),
            ("drift_db", drift_db(tk, xk, f, "hann"))]


if __name__ == "__main__":
    main("post_section", figures)
