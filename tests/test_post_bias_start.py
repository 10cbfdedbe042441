"""End-to-end tests of post_bias_start.py's loop figures (the reference buffers' phase margins): a run folder
with known loops, the worse load picked whichever file holds it, and missing or garbled loop files, which
must fail with no figure."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from test_meas_posts import bias_folder, bias_loops, figures, run_post  # noqa: E402


def pm_two_pole(a0, p1, p2):
    """The margin of a0 / ((1 + jf/p1)(1 + jf/p2)) by bisection on its gain: apart from the code under test."""
    lo, hi = 1.0, 1e11
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        g = a0 / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
        lo, hi = (mid, hi) if g > 1 else (lo, mid)
    return 180.0 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2)), lo


@pytest.mark.parametrize("worse", [("a", "vcm"), ("b", "vcm"), ("a", "vrefin"), ("b", "vrefin")])
def test_loop_margin_worst_load_in_either_file(tmp_path, worse):
    bias_folder(tmp_path, (0.1e-6, 0.1e-6, 0.1e-6))
    bias_loops(tmp_path, {worse: 2e6})
    fig = figures(run_post("post_bias_start.py", tmp_path))
    pm_low, ugf_low = pm_two_pole(3000.0, 1e3, 2e6)
    pm_nom, ugf_nom = pm_two_pole(3000.0, 1e3, 5e6)
    assert pm_nom - pm_low > 10.0
    other = "vrefin" if worse[1] == "vcm" else "vcm"
    assert fig[f"{worse[1]}_loop_pm_deg"] == pytest.approx(pm_low, abs=0.3)
    assert fig[f"{worse[1]}_loop_ugf_mhz"] == pytest.approx(ugf_low * 1e-6, rel=0.01)
    assert fig[f"{other}_loop_pm_deg"] == pytest.approx(pm_nom, abs=0.3)
    assert fig[f"{other}_loop_ugf_mhz"] == pytest.approx(ugf_nom * 1e-6, rel=0.01)


def no_loop_b(d):
    os.remove(d / "loop_b.dat")


def loop_column_renamed(d):
    text = (d / "loop_a.dat").read_text()
    (d / "loop_a.dat").write_text(text.replace("tph_vrefin", "tph_vref", 1))


def loop_nan(d):
    lines = (d / "loop_b.dat").read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "nan"
    lines[40] = " ".join(fields)
    (d / "loop_b.dat").write_text("\n".join(lines) + "\n")


def loop_cut(d):
    text = (d / "loop_a.dat").read_text()
    (d / "loop_a.dat").write_text(text[: len(text) // 2 - 5])


def loop_ends_above_unity(d):
    lines = (d / "loop_b.dat").read_text().splitlines()
    (d / "loop_b.dat").write_text("\n".join(lines[:200]) + "\n")   # ends at 1 MHz, gain still above 0 dB


@pytest.mark.parametrize("spoil", [no_loop_b, loop_column_renamed, loop_nan, loop_cut, loop_ends_above_unity])
def test_loop_files_garbled_fail(tmp_path, spoil):
    bias_folder(tmp_path, (0.1e-6, 0.1e-6, 0.1e-6))
    assert run_post("post_bias_start.py", tmp_path).returncode == 0
    spoil(tmp_path)
    res = run_post("post_bias_start.py", tmp_path)
    assert res.returncode != 0 and res.stdout == "" and res.stderr.strip()


def test_loop_without_gain_prints_a_failing_margin(tmp_path):
    bias_folder(tmp_path, (0.1e-6, 0.1e-6, 0.1e-6))
    f = np.logspace(1, 10, 361)
    lines = [" frequency         tdb_vcm           tph_vcm           tdb_vrefin        tph_vrefin"]
    lines += [f" {x: .10e}  {-6.0: .10e}  {0.0: .10e}  {-6.0: .10e}  {0.0: .10e}" for x in f]
    (tmp_path / "loop_a.dat").write_text("\n".join(lines) + "\n")
    fig = figures(run_post("post_bias_start.py", tmp_path))
    assert fig["vcm_loop_pm_deg"] == 0.0 and fig["vrefin_loop_pm_deg"] == 0.0
