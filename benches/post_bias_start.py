"""Post of the bias_start bench: for each case, the time from its event (en rise; vdd reaching its corner
value; re-enable) to the reference current i(vmeas) staying within tol of the designed current up to the
end of the case's window; 99 us when it never gets there (bench data formats, bias_start). Then the
reference buffers' loops: from each of loop_a.dat (the reservoir and the sections' DC draw) and
loop_b.dat (their switched capacitance too), the phase margin and unity-gain frequency of vcm's and
vrefin's follower loop at its unity gain; each figure is that of the load with the lower margin. Reads $SIGNOFF_DIR/wave.dat, plan.txt, loop_a.dat and loop_b.dat."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasError  # noqa: E402
from meas.io import key, text_key  # noqa: E402
from meas.loop import margin, read_ac, worst_margin  # noqa: E402
from meas.post import load, main, run_dir  # noqa: E402
from meas.start import start  # noqa: E402
from meas.wake import worst  # noqa: E402


def figures():
    wave, plan = load(["i(vmeas)"])
    n = key(plan, "n_case")
    if n != int(n) or n < 1:
        raise MeasError(f"plan.txt: n_case {n!r} is not a positive whole number")
    i_design, tol = key(plan, "i_design"), key(plan, "tol")
    out = []
    for k in range(1, int(n) + 1):
        name = text_key(plan, f"case_{k}_name")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in (nm for nm, _ in out):
            raise MeasError(f"plan.txt: case_{k}_name {name!r} is not a new lower-case name")
        s = start(wave["time"], wave["i(vmeas)"], key(plan, f"case_{k}_t"), key(plan, f"case_{k}_end"),
                  i_design, tol)
        out.append((name, s))
    figs = [(f"start_{name}_us", s) for name, s in out] + [("start_us", worst(s for _, s in out))]
    return figs + loops()


LOADS = ("a", "b")
REFS = ("vcm", "vrefin")


def loops():
    tables = {ld: read_ac(os.path.join(run_dir(), f"loop_{ld}.dat"),
                          [f"{c}_{r}" for r in REFS for c in ("tdb", "tph")]) for ld in LOADS}
    figs = []
    for r in REFS:
        margins = [margin(tables[ld]["frequency"], tables[ld][f"tdb_{r}"], tables[ld][f"tph_{r}"])
                   for ld in LOADS]
        pm, ugf = worst_margin(margins)
        figs += [(f"{r}_loop_pm_deg", pm), (f"{r}_loop_ugf_mhz", ugf * 1e-6)]
    return figs


if __name__ == "__main__":
    main("post_bias_start", figures)
