"""Known-answer, worst-in-any-order and garbled-input tests of meas/loop.py: the phase margin and unity-gain
frequency of a loop from its AC sweep (bias_start's reference buffers)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasError  # noqa: E402
from meas.loop import margin, read_ac, worst_margin  # noqa: E402


def loop(a0, poles_hz):
    """T(f) = a0 / prod(1 + j f/p) of a loop with real poles."""
    def t(f):
        f = np.asarray(f, dtype=float)
        out = np.full(f.shape, a0, dtype=complex)
        for p in poles_hz:
            out = out / (1 + 1j * f / p)
        return out
    return t


def exact(t, lo=1.0, hi=1e11):
    """The unity-gain frequency by bisection on |T| (in log f) and the margin 180 + angle there, with the
    angle followed continuously from DC: an answer computed apart from the code under test."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(t(np.array([mid]))[0]) > 1.0:
            lo = mid
        else:
            hi = mid
    f = np.logspace(-1, math.log10(lo), 20001)
    ph = np.degrees(np.unwrap(np.angle(t(f))))
    return 180.0 + ph[-1], lo


def sweep(t, f0=10.0, f1=1e10, per_dec=40):
    f = np.logspace(math.log10(f0), math.log10(f1), int(round(math.log10(f1 / f0) * per_dec)) + 1)
    v = t(f)
    return f, 20 * np.log10(np.abs(v)), np.degrees(np.unwrap(np.angle(v)))


@pytest.mark.parametrize("p2", [2e6, 5e6, 20e6])
def test_two_pole_known_answer(p2):
    t = loop(3000.0, [1e3, p2])
    pm, ugf = margin(*sweep(t))
    pm_x, ugf_x = exact(t)
    assert pm == pytest.approx(pm_x, abs=0.3)
    assert ugf == pytest.approx(ugf_x, rel=0.01)
    assert 20.0 < pm < 90.0   # a real two-pole loop: neither 0 nor the single pole's 90


def test_margin_tells_loops_apart():
    # a second pole twice as far out must read a clearly larger margin (catches a factor of 2 in f)
    pm_a, _ = margin(*sweep(loop(3000.0, [1e3, 3e6])))
    pm_b, _ = margin(*sweep(loop(3000.0, [1e3, 6e6])))
    assert pm_b - pm_a > 10.0


def test_past_minus_180_reads_negative():
    t = loop(3000.0, [1e3, 0.5e6, 0.6e6])
    f, g, p = sweep(t)
    pm, _ = margin(f, g, p)
    pm_x, _ = exact(t)
    assert pm_x < 0.0
    assert pm == pytest.approx(pm_x, abs=0.5)
    # the same phase given a whole turn away reads the same (never 360 degrees more)
    assert margin(f, g, p + 360.0)[0] == pytest.approx(pm, abs=1e-9)
    assert margin(f, g, p - 720.0)[0] == pytest.approx(pm, abs=1e-9)


def test_common_mode_error_at_low_frequency_is_ignored():
    # a follower's closed-loop response with a common-mode error eps, read back as T = H/(1 - H): far
    # below the unity gain it turns negative (phase 180), but the margin is read at the unity gain
    t = loop(3000.0, [10.0, 5e6])
    f = np.logspace(1, 10, 361)
    h = t(f) / (1 + t(f)) * (1 + 1.6e-3)
    tm = h / (1 - h)
    g, p = 20 * np.log10(np.abs(tm)), np.degrees(np.unwrap(np.angle(tm)))
    assert abs(p[0]) > 150.0
    pm, ugf = margin(f, g, p)
    pm_x, ugf_x = exact(t)
    assert pm == pytest.approx(pm_x, abs=0.5)
    assert ugf == pytest.approx(ugf_x, rel=0.02)


def test_no_gain_has_no_margin():
    f = np.logspace(1, 10, 361)
    assert margin(f, np.full(f.shape, -3.0), np.zeros(f.shape)) == (0.0, 0.0)


def test_gain_above_unity_at_sweep_end_fails():
    f = np.logspace(1, 6, 201)
    with pytest.raises(MeasError):
        margin(*sweep(loop(3000.0, [1e3, 1e8]), 10.0, 1e6))


@pytest.mark.parametrize("bad", ["nan", "short", "decreasing", "unequal"])
def test_margin_garbled_input_fails(bad):
    f, g, p = sweep(loop(3000.0, [1e3, 5e6]))
    if bad == "nan":
        g[100] = float("nan")
    elif bad == "short":
        f, g, p = f[:1], g[:1], p[:1]
    elif bad == "decreasing":
        f = f[::-1].copy()
    else:
        p = p[:-1]
    with pytest.raises(MeasError):
        margin(f, g, p)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_margin_in_either_order(order):
    pair = [(75.0, 4e6), (62.0, 5e6)]
    assert worst_margin(pair if order == 0 else pair[::-1]) == (62.0, 5e6)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasError):
        worst_margin([])


# ---- the AC table as ngspice's wrdata writes it ----

def write_table(path, f, cols):
    names = ["frequency"] + list(cols)
    lines = [" " + "".join(f"{n:<18}" for n in names)]
    for k in range(len(f)):
        lines.append(" " + "  ".join(f"{v: .10e}" for v in [f[k]] + [cols[n][k] for n in cols]))
    path.write_text("\n".join(lines) + "\n")


def test_read_ac_known_table(tmp_path):
    f, g, p = sweep(loop(3000.0, [1e3, 5e6]))
    write_table(tmp_path / "loop.dat", f, {"tdb_x": g, "tph_x": p})
    t = read_ac(str(tmp_path / "loop.dat"), ["tdb_x", "tph_x"])
    assert np.allclose(t["frequency"], f, rtol=1e-9) and np.allclose(t["tdb_x"], g, atol=1e-8)


@pytest.mark.parametrize("spoil", ["missing", "empty", "column", "number", "row", "order", "nan"])
def test_read_ac_garbled_fails(tmp_path, spoil):
    f, g, p = sweep(loop(3000.0, [1e3, 5e6]))
    path = tmp_path / "loop.dat"
    write_table(path, f, {"tdb_x": g, "tph_x": p})
    lines = path.read_text().splitlines()
    if spoil == "missing":
        os.remove(path)
    elif spoil == "empty":
        path.write_text("")
    elif spoil == "column":
        path.write_text("\n".join([lines[0].replace("tph_x", "tph_y")] + lines[1:]) + "\n")
    elif spoil == "number":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif spoil == "row":
        lines[5] = " ".join(lines[5].split()[:2])
        path.write_text("\n".join(lines) + "\n")
    elif spoil == "order":
        path.write_text("\n".join([lines[0], lines[6], lines[5]] + lines[7:]) + "\n")
    else:
        fields = lines[5].split()
        fields[1] = "nan"
        lines[5] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        read_ac(str(path), ["tdb_x", "tph_x"])
