"""Post of the psrr bench: the output at the 1 MHz supply tone and at the 10.7 MHz supply tone at its two
phases against clk, each referred to vsup_pp and to the passband gain at fc measured last; psrr_fc_db is
the worse phase. Each window also prints its drift (second half against first half, dB). The 1 MHz window
reads through a Hann window; the windows at fc (fs/4) must hold a whole number of 24 samples and read
rectangular, so that each half holds whole periods of fc and of every product of the three rotating
paths (fs/3, fc +- fs/3: multiples of fs/12), which then add nothing to the reading. Reads
$SIGNOFF_DIR/wave.dat and plan.txt."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasError  # noqa: E402
from meas.io import key  # noqa: E402
from meas.post import clock, differential, load, main  # noqa: E402
from meas.sampled import window  # noqa: E402
from meas.tone import amplitude, drift_db, gain_db  # noqa: E402

# window: the tone's frequency key, the weighting
WINDOWS = (("g", "f_c", "rect"), ("s1", "f_s1", "hann"), ("s2a", "f_s2", "rect"), ("s2b", "f_s2", "rect"))
WHOLE = 24      # samples: two halves of 12, a whole period of fs/12


def figures():
    wave, plan = load(["v(outp)", "v(outn)"])
    t_clk0, ts, lead, duty = clock(plan)
    vd = differential(wave)
    amp, drift = {}, {}
    for seg, f_key, weight in WINDOWS:
        tk, xk = window(wave["time"], vd, t_clk0, ts, lead, key(plan, f"win_{seg}_t0"), key(plan, f"win_{seg}_t1"), duty)
        if weight == "rect" and len(tk) % WHOLE:
            raise MeasError(f"window {seg} holds {len(tk)} samples, not a whole number of {WHOLE}")
        amp[seg] = amplitude(tk, xk, key(plan, f_key), weight)
        drift[seg] = drift_db(tk, xk, key(plan, f_key), weight)
    gain_fc = gain_db(amp["g"], key(plan, "vin_pp"))
    vsup_pp = key(plan, "vsup_pp")
    psrr = {seg: gain_fc - gain_db(amp[seg], vsup_pp) for seg in ("s1", "s2a", "s2b")}
    return ([("gain_fc_db", gain_fc), ("psrr_1m_db", psrr["s1"]), ("psrr_fc_a_db", psrr["s2a"]),
             ("psrr_fc_b_db", psrr["s2b"]), ("psrr_fc_db", min(psrr["s2a"], psrr["s2b"]))]
            + [(f"drift_{seg}_db", drift[seg]) for seg, _, _ in WINDOWS])


if __name__ == "__main__":
    main("post_psrr", figures)
