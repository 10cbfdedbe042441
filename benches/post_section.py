"""Post of the section bench: the gain of one section's sampled differential output at fc (Hann-windowed
single-bin DFT over the settled window) and the window's drift (its second half against its first, dB);
the residue of the previous sample a phase (meas/residue.py): residue_pct, the fitted a1 (in %) of
v(n) = a1 v(n-1) + a2 v(n-2) + b u(n-1) on the free ring-down after the release from reset (ideal 0),
residue_drift_pct, its fit's second half minus its first, pole_mhz and pole_r2, the fitted poles' frequency
and r^2 (ideal fs/4 and C/(C+CD) = 9/13).
Reads $SIGNOFF_DIR/wave.dat and plan.txt (bench data formats, as for response; t_rel, the release)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.residue import residue  # noqa: E402
from meas.sampled import all_samples, window  # noqa: E402
from meas.tone import amplitude, drift_db, gain_db  # noqa: E402


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    t_clk0, ts, lead, duty = clock(plan)
    f = key(plan, "f_c")
    tk, xk = window(wave["time"], differential(wave), t_clk0, ts, lead, key(plan, "win_c_t0"),
                    key(plan, "win_c_t1"), duty)
    t_all, x_all = all_samples(wave["time"], differential(wave), t_clk0, ts, lead, duty)
    res = residue(t_all, x_all, ts, f, key(plan, "t_rel"), key(plan, "win_c_t0"), key(plan, "win_c_t1"))
    return [("gain_db", gain_db(amplitude(tk, xk, f, "hann"), key(plan, "vin_pp"))),
            ("drift_db", drift_db(tk, xk, f, "hann")),
            ("residue_pct", 100.0 * res["a1"]), ("residue_drift_pct", 100.0 * res["drift"]),
            ("pole_mhz", res["pole_hz"] / 1e6), ("pole_r2", res["r2"])]


if __name__ == "__main__":
    main("post_section", figures)
