"""End-to-end tests of the post scripts: a synthetic run folder (wave.dat as ngspice's wrdata writes it,
plan.txt as the deck's echo writes it) with a known answer, the script run as signoff runs it, its
printed figures checked; and garbled or incomplete folders, which must exit non-zero with no figure."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TS, LEAD, T_CLK0, VIN, VCM = 23.364e-9, 0.3e-9, 0.2e-6, 0.2, 0.9


# ---- writing a run folder ----

def write_wave(d, columns):
    """wave.dat as wrdata writes it: a header of names with blanks around, then %.8e columns."""
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    lines += [" " + "  ".join(f"{v: .8e}" for v in row) + " " for row in data]
    (d / "wave.dat").write_text("\n".join(lines) + "\n")


def write_plan(d, keys):
    (d / "plan.txt").write_text("".join(f"{k} {v}\n" for k, v in keys.items()))


def held_output(value_at, t_end):
    """The differential output as a clocked filter drives it: value_at(t_k) is held up to the edge
    t_clk0 + k*ts and changes over 0.1 ns after it, so the sample at t_k = edge - lead reads it. Returns
    the columns of v(outp) and v(outn) on the simulator's own, non-uniform time points."""
    n = int((t_end - T_CLK0) / TS)
    t, v = [0.0], [0.0]
    for k in range(n):
        edge = T_CLK0 + k * TS
        val = value_at(edge - LEAD)
        t += [edge - TS + 0.1e-9, edge - 0.6 * TS, edge - 0.05e-9] if k else [edge - 0.6 * TS, edge - 0.05e-9]
        v += [val] * (3 if k else 2)
    t, v = np.array(t), np.array(v)
    return {"time": t, "v(outp)": VCM + 0.5 * v, "v(outn)": VCM - 0.5 * v}


def run_post(script, d, cwd=ROOT):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(res):
    assert res.returncode == 0, res.stderr
    out = {}
    for ln in res.stdout.splitlines():
        name, eq, value = ln.split()
        assert eq == "="
        out[name] = float(value)
    return out


def clock_keys():
    return {"ts": "23.364e-9", "t_clk0": f"{T_CLK0:.6e}", "lead": "0.3n", "vin_pp": "0.2", "vdd": "1.8",
            "duty": "0.5"}


# ---- response ----

F3 = 1.0 / (3 * TS)   # fs/3, where the three rotating paths' mismatch puts a fixed tone

FREQ = {"lo5": 5.7e6, "lo1": 9.7e6, "c": 10.7e6, "hi1": 11.7e6, "hi5": 15.7e6}


def two_section_db(f, centre, peak_db):
    d = (f - centre) / 1e6
    return peak_db - 20.0 * math.log10(1.0 + d * d / 1.63)


# the response bench's segments: fc alone, then two tones at a time (their windows the same)
SEGMENTS = (("c",), ("lo1", "hi5"), ("hi1", "lo5"))


def response_folder(d, centre, peak_db=0.3, tails=None, spur=0.0, short=None):
    """tails: {tone: k}, that tone's amplitude growing as 1 + k (t - window start)/window length, a tone
    still settling (k < 0: still falling). spur: a fixed tone at fs/3 of that amplitude (V peak)
    throughout. short: a tone whose segment's window is 0.6 us long. Tones of one segment sound together."""
    seg = 2.8e-6
    start = {x: 0.5e-6 + i * seg for i, xs in enumerate(SEGMENTS) for x in xs}
    phase = {x: 0.7 * i for i, x in enumerate(FREQ)}
    gains = {x: two_section_db(FREQ[x], centre, peak_db) for x in FREQ}
    tails = tails or {}

    def value(t):
        v = spur * math.cos(2 * math.pi * F3 * t + 2.1)
        for x in FREQ:
            if start[x] <= t < start[x] + seg:
                app = VIN * 10 ** (gains[x] / 20)
                app *= 1.0 + tails.get(x, 0.0) * (t - start[x] - 0.5e-6) / (seg - 0.6e-6)
                v += 0.5 * app * math.cos(2 * math.pi * FREQ[x] * t + phase[x])
        return v

    write_wave(d, held_output(value, 0.5e-6 + len(SEGMENTS) * seg + 0.2e-6))
    keys = clock_keys()
    keys.update({"f_lo5": "5.7meg", "f_lo1": "9.7E+06", "f_c": "1.07e7", "f_hi1": "11.7meg", "f_hi5": "15.7e6"})
    for xs in SEGMENTS:
        is_short = short in xs
        for x in xs:
            keys[f"win_{x}_t0"] = f"{start[x] + (seg - 0.7e-6 if is_short else 0.5e-6):.6e}"
            keys[f"win_{x}_t1"] = f"{start[x] + seg - 0.1e-6:.6e}"
    write_plan(d, keys)
    return gains


@pytest.mark.parametrize("centre", [10.95e6, 10.45e6])   # upper side higher; lower side higher
def test_response_known_answer(tmp_path, centre):
    g = response_folder(tmp_path, centre)
    fig = figures(run_post("post_response.py", tmp_path))
    assert abs(fig["fc_mhz"] - centre / 1e6) < 0.005
    assert fig["gain_db"] == pytest.approx(g["c"], abs=0.01)
    assert fig["atten_lo_db"] == pytest.approx(g["c"] - g["lo5"], abs=0.01)
    assert fig["atten_hi_db"] == pytest.approx(g["c"] - g["hi5"], abs=0.01)
    for x in FREQ:
        assert fig[f"gain_{x}_db"] == pytest.approx(g[x], abs=0.01)
    assert fig["atten_lo_db"] != pytest.approx(fig["atten_hi_db"], abs=0.5)   # the sides differ


@pytest.mark.parametrize("tails", [{"lo1": 0.02, "hi5": -0.01}, {"lo1": -0.01, "hi5": 0.02}])
def test_response_drift_largest_in_any_place(tmp_path, tails):
    # a tone that grows by 2% across its window drifts by about 20 log(1.01) = 0.086 dB between halves
    response_folder(tmp_path, 10.7e6, tails=tails)
    fig = figures(run_post("post_response.py", tmp_path))
    big = max(tails, key=lambda x: abs(tails[x]))
    assert fig["drift_db"] == pytest.approx(abs(fig[f"drift_{big}_db"]), abs=1e-4)
    assert fig["drift_db"] == pytest.approx(20 * math.log10(1.01), abs=0.01)
    assert fig[f"drift_{big}_db"] > 0                 # growing reads positive
    small = next(x for x in tails if x != big)
    assert fig[f"drift_{small}_db"] < 0               # falling reads negative
    assert abs(fig["drift_c_db"]) < 0.005             # a settled tone reads none


def test_response_ignores_the_paths_fixed_tone(tmp_path):
    # a fixed tone at fs/3 of 0.5 mV, 1.4 MHz from fc+5 MHz, whose output there is about 7 mV: fitted
    # beside each tone, it moves no gain and no drift (a lone Hann fit read 0.1 to 0.3 dB here)
    g = response_folder(tmp_path, 10.7e6, spur=0.5e-3)
    fig = figures(run_post("post_response.py", tmp_path))
    for x in FREQ:
        assert fig[f"gain_{x}_db"] == pytest.approx(g[x], abs=0.01)
    assert fig["drift_db"] < 0.005


def test_response_pair_each_reads_its_own_gain(tmp_path):
    # fc-1 (about -3.6 dB) and fc+5 (about -23 dB) sound together: fc+5 reads its own gain only if fc-1 is
    # fitted beside it (a lone Hann fit of the small tone beside the large one reads it off by more than
    # 0.01 dB here); a centre moved off fc makes the two sides' readings unequal
    g = response_folder(tmp_path, 10.95e6)
    fig = figures(run_post("post_response.py", tmp_path))
    for x in ("lo1", "hi5", "hi1", "lo5"):
        assert fig[f"gain_{x}_db"] == pytest.approx(g[x], abs=0.005)
    assert fig["gain_hi5_db"] - fig["gain_lo5_db"] == pytest.approx(g["hi5"] - g["lo5"], abs=0.01)


def test_response_window_too_short_for_the_fit_fails(tmp_path):
    # fc+5 MHz in a 0.6 us window: its halves hold less than a bin between it and fs/3
    response_folder(tmp_path, 10.7e6, short="hi5")
    res = run_post("post_response.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    assert "less than one bin apart" in res.stderr


def test_response_settled_reads_no_drift(tmp_path):
    response_folder(tmp_path, 10.7e6)
    fig = figures(run_post("post_response.py", tmp_path))
    assert fig["drift_db"] < 0.005


def test_response_runs_from_another_folder(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    response_folder(run_dir, 10.7e6)
    fig = figures(run_post("post_response.py", run_dir, cwd=str(tmp_path)))
    assert abs(fig["fc_mhz"] - 10.7) < 0.005


# ---- section (one section alone) ----

K_REL = 32                       # the section bench's release: sample 32 is the first after it


def section_folder(d, gain_db, tail=0.0, a1=0.01, with_rel=True):
    """one section's output by its difference equation v(k) = a1 v(k-1) + a2 v(k-2) + b u(k-1)
    (a2 = -9/13, b set for a gain of gain_db at fc), reset up to sample K_REL and released into a 200 mVpp
    tone at fc; its amplitude grows by the fraction tail across the window"""
    a2 = -9.0 / 13.0
    t_rel = T_CLK0 + (K_REL - 0.5) * TS
    t0, t1 = t_rel + 1.1e-6, t_rel + 1.7e-6
    b = 10 ** (gain_db / 20) * abs(complex(1 + a2, a1))      # |V/U| at fc = b / |1 + a2 + j a1|
    n = int((t1 + 0.2e-6 - T_CLK0) / TS)
    tk = T_CLK0 + np.arange(n) * TS - LEAD
    u = 0.5 * VIN * np.cos(2 * math.pi * 10.7e6 * tk + 0.4)
    v = np.zeros(n)
    for k in range(K_REL + 1, n):
        v[k] = a1 * v[k - 1] + a2 * v[k - 2] + b * u[k - 1]
    grow = np.where(tk >= t0, 1.0 + tail * (tk - t0) / (t1 - t0), 1.0)
    v = v * grow

    def value(t):
        return v[int(round((t - T_CLK0 + LEAD) / TS))]

    write_wave(d, held_output(value, t1 + 0.1e-6))
    keys = clock_keys()
    keys.update({"f_c": "1.07e7", "win_c_t0": f"{t0:.6e}", "win_c_t1": f"{t1:.6e}"})
    if with_rel:
        keys["t_rel"] = f"{t_rel:.6e}"
    write_plan(d, keys)


@pytest.mark.parametrize("gain", [-0.3, 0.2])
def test_section_known_answer(tmp_path, gain):
    section_folder(tmp_path, gain)
    fig = figures(run_post("post_section.py", tmp_path))
    assert fig["gain_db"] == pytest.approx(gain, abs=0.01)     # a factor of 2 would read 6 dB off
    assert abs(fig["drift_db"]) < 0.005
    assert fig["residue_pct"] == pytest.approx(1.0, abs=0.01)
    assert abs(fig["residue_drift_pct"]) < 0.01


@pytest.mark.parametrize("a1", [0.013, 0.0065, -0.01])
def test_section_residue_known_answer(tmp_path, a1):
    section_folder(tmp_path, 0.0, a1=a1)
    fig = figures(run_post("post_section.py", tmp_path))
    assert fig["residue_pct"] == pytest.approx(100 * a1, abs=0.01)     # a factor of 2 and the sign
    assert fig["pole_r2"] == pytest.approx(9 / 13, abs=1e-4)
    fs = 1 / 23.364e-9
    f = math.atan2(math.sqrt(9 / 13 - a1 * a1 / 4), a1 / 2) / (2 * math.pi) * fs / 1e6
    assert fig["pole_mhz"] == pytest.approx(f, abs=2e-4)
    assert (fig["pole_mhz"] < fs / 4e6) == (a1 > 0)


@pytest.mark.parametrize("tail", [0.02, -0.02])
def test_section_drift_signed(tmp_path, tail):
    section_folder(tmp_path, 0.0, tail=tail)
    fig = figures(run_post("post_section.py", tmp_path))
    assert abs(fig["drift_db"]) == pytest.approx(20 * math.log10(1.01), abs=0.01)
    assert (fig["drift_db"] > 0) == (tail > 0)


def test_section_missing_release_fails(tmp_path):
    section_folder(tmp_path, 0.0, with_rel=False)
    res = run_post("post_section.py", tmp_path)
    assert res.returncode == 1 and res.stdout == ""


def test_section_missing_window_fails(tmp_path):
    section_folder(tmp_path, 0.0)
    (tmp_path / "plan.txt").write_text((tmp_path / "plan.txt").read_text().replace("win_c_t1", "win_x_t1"))
    res = run_post("post_section.py", tmp_path)
    assert res.returncode == 1 and res.stdout == ""


def test_section_missing_wave_fails(tmp_path):
    section_folder(tmp_path, 0.0)
    (tmp_path / "wave.dat").unlink()
    res = run_post("post_section.py", tmp_path)
    assert res.returncode == 1 and res.stdout == ""


# ---- wake ----

FC = 10.7e6
EVENTS = [(1.0e-6, 3.0e-6), (3.03e-6, 5.0e-6), (6.0e-6, 8.0e-6)]   # (rise_k, end_k)


def wake_folder(d, delays, finals=(0.0, 0.0, 0.0)):
    """The tone is at -20 dB from 0.1 us before each rise_k (and from the start) to rise_k + delay_k, then
    at final_k dB until the next one."""
    def gain(t):
        for (rise, end), dl, fin in zip(EVENTS, delays, finals):
            if rise - 0.1e-6 <= t < rise + dl:
                return -20.0
            if rise + dl <= t < end + 0.1e-6:
                return fin
        return -20.0

    def value(t):
        return 0.5 * VIN * 10 ** (gain(t) / 20) * math.cos(2 * math.pi * FC * t)

    write_wave(d, held_output(value, 8.2e-6))
    keys = clock_keys()
    keys.update({"f_c": "10.7meg", "gain_expect_db": "0", "tol_db": "1", "n_rise": "3"})
    for k, (rise, end) in enumerate(EVENTS, start=1):
        keys[f"rise_{k}"] = f"{rise:.6e}"
        keys[f"end_{k}"] = f"{end:.6e}"
    write_plan(d, keys)


@pytest.mark.parametrize("delays", [(1.2e-6, 0.3e-6, 0.8e-6), (0.3e-6, 0.8e-6, 1.2e-6),
                                    (0.8e-6, 1.2e-6, 0.3e-6)])
def test_wake_known_answer_worst_in_any_order(tmp_path, delays):
    wake_folder(tmp_path, delays)
    fig = figures(run_post("post_wake.py", tmp_path))
    for name, dl in zip(("cold", "short", "long"), delays):
        # the last window outside starts at the last low sample at a peak of the tone (one of the two
        # before the step) and is stamped 7 samples later
        assert abs(fig[f"wake_{name}_us"] - (dl + 6.0 * TS) * 1e6) <= 1.01 * TS * 1e6
    assert fig["wake_us"] == max(fig["wake_cold_us"], fig["wake_short_us"], fig["wake_long_us"])
    assert abs(fig["wake_us"] - (1.2e-6 + 6.0 * TS) * 1e6) <= 1.01 * TS * 1e6
    for k in (1, 2, 3):
        assert fig[f"final_{k}_db"] == pytest.approx(0.0, abs=0.01)


def test_wake_wrong_final_gain_fails(tmp_path):
    wake_folder(tmp_path, (0.3e-6, 0.3e-6, 0.3e-6), finals=(0.0, -3.0, 0.0))
    fig = figures(run_post("post_wake.py", tmp_path))
    assert fig["wake_short_us"] == 99.0 and fig["wake_us"] == 99.0
    assert fig["final_2_db"] == pytest.approx(-3.0, abs=0.01)
    assert fig["wake_cold_us"] < 1.0 and fig["wake_long_us"] < 1.0


# ---- psrr ----

TCLK = 2 * TS
PSRR_T2A, PSRR_T2B, PSRR_T3 = T_CLK0 + 9 * TCLK, T_CLK0 + 52.75 * TCLK, T_CLK0 + 83.5 * TCLK
PSRR_END = PSRR_T3 + 2.9e-6
PSRR_SEGS = {"s2a": (PSRR_T2A, PSRR_T2B), "s2b": (PSRR_T2B, PSRR_T3), "s1": (PSRR_T3, 1.0), "g": (PSRR_T3, 1.0)}
PSRR_WIN = {"s1": (PSRR_T3 + 0.9e-6, PSRR_END), "s2a": (PSRR_T2B - 24 * TS, PSRR_T2B),
            "s2b": (PSRR_T3 - 24 * TS, PSRR_T3), "g": (PSRR_T3 + 0.88e-6, PSRR_T3 + 0.88e-6 + 24 * TS)}
TAU = 127e-9   # the cascade's envelope time constant
VSUP = 0.05
S_A = VSUP * -1j * np.exp(-2j * math.pi * FC * T_CLK0)   # phase a: 25 mV sin(2 pi fc (t - t_clk0))


def psrr_folder(d, gain_db, out_1m_db, a, b=0.0, burst=0.0, spur=0.0, ramp=0.0, win=None):
    """Segments as benches/psrr.sp: the output of a supply tone at 10.7 MHz in two phases, then of an input
    tone at fc (gain_db) and a supply tone at 1 MHz beside it (out_1m_db against vsup_pp). The output at
    fc is Y = A S + B S* (design review W3) for the supply S of each phase (S_b = -j S_a), a and b complex
    (output over supply). burst: a decaying tone at fc, that fraction of 200 mVpp, from the start of the
    1 MHz window. spur: a fixed tone at fs/3 of that amplitude (V peak) throughout, with products at
    fc - fs/3 and fc + fs/3 of half of it. ramp: a slow settling tail, ramp V at exp(-t / 1 us) from the
    supply tone's start. win: windows other than the deck's."""
    y = {"s2a": a * S_A + b * np.conj(S_A), "s2b": a * (-1j * S_A) + b * np.conj(-1j * S_A)}

    def value(t):
        v = spur * (math.cos(2 * math.pi * F3 * t + 0.7) + 0.5 * math.cos(2 * math.pi * (F3 - FC) * t - 0.4)
                    + 0.5 * math.cos(2 * math.pi * (F3 + FC) * t + 1.9))
        for seg in ("s2a", "s2b"):
            if PSRR_SEGS[seg][0] <= t < PSRR_SEGS[seg][1]:
                v += 0.5 * float(np.real(y[seg] * np.exp(2j * math.pi * FC * t)))
        if PSRR_SEGS["s1"][0] <= t < PSRR_SEGS["s1"][1]:
            v += 0.5 * VSUP * 10 ** (out_1m_db / 20) * math.cos(2 * math.pi * 1e6 * t - 1.1)
        if PSRR_SEGS["g"][0] <= t:
            v += 0.5 * VIN * 10 ** (gain_db / 20) * math.cos(2 * math.pi * FC * t + 0.3)
        if t >= PSRR_T2A:
            v += ramp * math.exp(-(t - PSRR_T2A) / 1e-6)
        t_b = PSRR_WIN["s1"][0]
        if t >= t_b:
            v += burst * 0.5 * VIN * math.exp(-(t - t_b) / TAU) * math.cos(2 * math.pi * FC * (t - t_b))
        return v

    write_wave(d, held_output(value, PSRR_END + TS))
    keys = clock_keys()
    keys.update({"f_c": "10.7meg", "vsup_pp": "50m", "f_s1": "1e6", "f_s2": "10.7e6"})
    for seg, (t0, t1) in (win or PSRR_WIN).items():
        keys[f"win_{seg}_t0"] = f"{t0:.6e}"
        keys[f"win_{seg}_t1"] = f"{t1:.6e}"
    write_plan(d, keys)


def db(x):
    return 20 * math.log10(x)


@pytest.mark.parametrize("a_db, b_db", [(-52.0, -48.0), (-48.0, -52.0)])   # the worse phase in either place
def test_psrr_known_answer(tmp_path, a_db, b_db):
    # no mirror: two phases of one response, each read alone (the phases differ only in what a and b are)
    a = 10 ** (a_db / 20) * np.exp(0.8j)
    psrr_folder(tmp_path, -0.4, -45.0, a)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert fig["gain_fc_db"] == pytest.approx(-0.4, abs=0.01)
    assert fig["psrr_1m_db"] == pytest.approx(44.6, abs=0.02)
    assert fig["psrr_fc_a_db"] == pytest.approx(-0.4 - a_db, abs=0.02)
    assert fig["psrr_fc_b_db"] == pytest.approx(-0.4 - a_db, abs=0.02)
    assert fig["psrr_fc_db"] == pytest.approx(-0.4 - a_db, abs=0.02)
    assert fig["psrr_fc_mirror_db"] < -60.0
    for seg in ("g", "s1", "s2a", "s2b"):
        assert abs(fig[f"drift_{seg}_db"]) < 0.01
    assert fig["drift_fc_db"] < 0.01


@pytest.mark.parametrize("beta", [0.5 * math.pi, -0.5 * math.pi, 0.0, math.pi])
def test_psrr_fc_reads_the_worst_phase_with_a_mirror(tmp_path, beta):
    # Y = A S + B S*, abs(B/A) = 0.33: the worst phase reads abs(A) + abs(B), 2.5 dB over abs(A). For
    # beta = +-pi/2 (B in quadrature at both phases read) the worse of the two phases reads 2.0 dB under
    # it; for 0 and pi one of the two phases is the worst, once in phase a and once in phase b
    a = 10 ** (-47.0 / 20) * np.exp(0.8j)
    b = 0.33 * a * np.exp(1j * beta) * S_A / np.conj(S_A)    # B S* = 0.33 A S e^(j beta)
    psrr_folder(tmp_path, -0.4, -45.0, a, b)
    fig = figures(run_post("post_psrr.py", tmp_path))
    truth = -0.4 - db(abs(a) * 1.33)
    assert fig["psrr_fc_db"] == pytest.approx(truth, abs=0.02)
    assert fig["psrr_fc_mirror_db"] == pytest.approx(db(0.33), abs=0.05)
    worse_of_two = min(fig["psrr_fc_a_db"], fig["psrr_fc_b_db"])
    if abs(math.cos(beta)) < 0.5:
        assert worse_of_two - truth > 1.0                  # the worse of two phases misreads
    else:
        assert worse_of_two == pytest.approx(truth, abs=0.02)
        which = "psrr_fc_a_db" if math.cos(beta) > 0 else "psrr_fc_b_db"
        assert fig[which] == pytest.approx(truth, abs=0.02)


def test_psrr_segments_not_swapped(tmp_path):
    a = 10 ** (-45.0 / 20)
    psrr_folder(tmp_path, -0.4, -52.0, a)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert fig["psrr_1m_db"] == pytest.approx(51.6, abs=0.02)
    assert fig["psrr_fc_db"] == pytest.approx(44.6, abs=0.02)


def test_psrr_1m_ignores_a_ring_down_at_its_window_start(tmp_path):
    # 4.5% of the 0 dB tone still ringing as the 1 MHz window opens: 60 times the output at 1 MHz. The
    # input tone now runs on through the window and is fitted beside it; this decaying part of it reads
    # 0.08 dB off (0.02 in the deck that had the input tone stopped before the window)
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20), burst=0.045)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert fig["psrr_1m_db"] == pytest.approx(50.0, abs=0.1)


def test_psrr_1m_ignores_the_input_tones_settling_at_its_window_start(tmp_path):
    # the input tone's envelope still 1% from its final value as the 1 MHz window opens (the cascade's
    # (1 + t/tau) exp(-t/tau) is 0.7% at 0.9 us): 2 mVpp at fc, decaying, 13 times the output at 1 MHz
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20), burst=0.01)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert fig["psrr_1m_db"] == pytest.approx(50.0, abs=0.02)


def test_psrr_fc_ignores_the_paths_fixed_tone(tmp_path):
    # a fixed tone at fs/3 of 1 mV with its products at fc -+ fs/3, ten times the 10.7 MHz output of
    # -50 dB (0.08 mV): the rectangular windows of 24 samples read through it, each half as well
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20), spur=1e-3)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert fig["psrr_fc_a_db"] == pytest.approx(50.0, abs=0.05)
    assert fig["psrr_fc_b_db"] == pytest.approx(50.0, abs=0.05)
    assert fig["psrr_1m_db"] == pytest.approx(50.0, abs=0.05)
    assert abs(fig["drift_s2a_db"]) < 0.05 and abs(fig["drift_s2b_db"]) < 0.05


def test_psrr_fc_reads_through_a_settling_tail(tmp_path):
    # a 5 mV tail settling over 1 us from the supply tone's start, 1.5 mV in window s2a (19 times the
    # -50 dB output) and 0.36 mV in s2b: the line fitted in each window and half takes all but 0.15 dB of
    # it (without the line a window reads up to 11 dB off, by the tone's phase against the tail)
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20), ramp=5e-3)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert fig["psrr_fc_a_db"] == pytest.approx(50.0, abs=0.15)
    assert fig["psrr_fc_b_db"] == pytest.approx(50.0, abs=0.15)
    assert abs(fig["drift_s2a_db"]) < 0.15 and abs(fig["drift_s2b_db"]) < 0.15
    assert fig["drift_fc_db"] < 0.15


@pytest.mark.parametrize("n", [21, 23, 25, 36])
def test_psrr_fc_window_not_whole_fails(tmp_path, n):
    # a window at fc that is not a whole number of 24 samples fails the post (0.5 us held 21 or 22)
    win = dict(PSRR_WIN, s2b=(PSRR_T3 - n * TS, PSRR_T3))
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20), win=win)
    res = run_post("post_psrr.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    assert "not a whole number of 24" in res.stderr


def test_psrr_window_drift_is_seen(tmp_path):
    # a ring-down that is 20 times the 1 MHz output at the window start moves the window's halves apart
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20), burst=0.3)
    fig = figures(run_post("post_psrr.py", tmp_path))
    assert abs(fig["drift_s1_db"]) > 0.05
    assert fig["drift_fc_db"] == pytest.approx(max(abs(fig[f"drift_{w}_db"]) for w in ("g", "s2a", "s2b")), abs=1e-4)


def test_psrr_garbled_or_missing_input_fails(tmp_path):
    psrr_folder(tmp_path, 0.0, -50.0, 10 ** (-50.0 / 20))
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(plan.replace("win_s2b_t0", "win_s2x_t0"))
    res = run_post("post_psrr.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    (tmp_path / "plan.txt").write_text(plan)
    wave = (tmp_path / "wave.dat").read_text().splitlines()
    (tmp_path / "wave.dat").write_text("\n".join(wave[: len(wave) // 2]) + "\n")   # the record cut short
    res = run_post("post_psrr.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""


# ---- psrr_fc_short (the psrr_fc row's draws outside CI) ----

SHORT_T2B = T_CLK0 + 46.75 * TCLK
SHORT_END = SHORT_T2B + 1.05e-6 + 24 * TS
SHORT_WIN = {"s2a": (SHORT_T2B - 24 * TS, SHORT_T2B), "s2b": (SHORT_END - 24 * TS, SHORT_END)}


def short_folder(d, gain_ref_db, a, b=0.0, spur=0.0, step=0.0, win=None, grow=0.0):
    """As benches/psrr_fc_short.sp: the supply tone at fc from t_clk0 in phase a, from SHORT_T2B in phase
    b, no input tone; Y = A S + B S* as in psrr_folder. spur: the paths' fixed tone at fs/3 and its
    products (as psrr_folder). step: the phase step's ring-down, that fraction of the phase-b output's
    change, decaying with the cascade's envelope from SHORT_T2B. win: windows other than the deck's. grow:
    the output's tone that fraction larger over the second half of the deck's window s2b."""
    y = {"s2a": a * S_A + b * np.conj(S_A), "s2b": a * (-1j * S_A) + b * np.conj(-1j * S_A)}

    def value(t):
        v = spur * (math.cos(2 * math.pi * F3 * t + 0.7) + 0.5 * math.cos(2 * math.pi * (F3 - FC) * t - 0.4)
                    + 0.5 * math.cos(2 * math.pi * (F3 + FC) * t + 1.9))
        seg = "s2a" if t < SHORT_T2B else "s2b"
        scale = 1.0 + grow if t >= SHORT_END - 12 * TS - 1e-12 else 1.0
        v += 0.5 * scale * float(np.real(y[seg] * np.exp(2j * math.pi * FC * t)))
        if t >= SHORT_T2B:
            x = (t - SHORT_T2B) / TAU
            v -= step * 0.5 * float(np.real((y["s2b"] - y["s2a"]) * np.exp(2j * math.pi * FC * t))) * (1 + x) * math.exp(-x)
        return v

    write_wave(d, held_output(value, SHORT_END + TS))
    keys = clock_keys()
    keys.update({"vsup_pp": "50m", "f_s2": "10.7e6", "gain_ref_db": f"{gain_ref_db}"})
    for seg, (t0, t1) in (win or SHORT_WIN).items():
        keys[f"win_{seg}_t0"] = f"{t0:.6e}"
        keys[f"win_{seg}_t1"] = f"{t1:.6e}"
    write_plan(d, keys)


@pytest.mark.parametrize("gain_ref_db", [-0.125, -0.5])
def test_psrr_fc_short_known_answer(tmp_path, gain_ref_db):
    # no mirror, the output 47 dB under the supply tone: the rejection is the reference gain less that
    a = 10 ** (-47.0 / 20) * np.exp(0.8j)
    short_folder(tmp_path, gain_ref_db, a)
    fig = figures(run_post("post_psrr_fc_short.py", tmp_path))
    for name in ("psrr_fc_a_db", "psrr_fc_b_db", "psrr_fc_db"):
        assert fig[name] == pytest.approx(gain_ref_db + 47.0, abs=0.02)
    assert fig["out_fc_uvpp"] == pytest.approx(VSUP * abs(a) * 1e6, rel=0.005)
    assert fig["psrr_fc_mirror_db"] < -60.0
    assert max(abs(fig["drift_s2a_db"]), abs(fig["drift_s2b_db"]), fig["drift_fc_db"]) < 0.01
    assert fig["drift_fc_uvpp"] < 0.05


@pytest.mark.parametrize("first", ["a", "b"])
def test_psrr_fc_short_worst_phase_in_either_order(tmp_path, first):
    # abs(B/A) = 0.5 with B S* along A S in one phase and against it in the other: that phase reads the
    # worst, 3.5 dB under abs(A) alone; the other reads 6 dB over abs(A). Either phase may be the worse one
    a = 10 ** (-45.0 / 20) * np.exp(0.3j)
    sign = 1.0 if first == "a" else -1.0
    b = sign * 0.5 * a * S_A / np.conj(S_A)              # B S_a* = +-0.5 A S_a
    short_folder(tmp_path, 0.0, a, b)
    fig = figures(run_post("post_psrr_fc_short.py", tmp_path))
    truth = -db(abs(a) * 1.5)
    assert fig["psrr_fc_db"] == pytest.approx(truth, abs=0.02)
    assert fig[f"psrr_fc_{first}_db"] == pytest.approx(truth, abs=0.02)
    other = "b" if first == "a" else "a"
    assert fig[f"psrr_fc_{other}_db"] == pytest.approx(-db(abs(a) * 0.5), abs=0.02)
    assert fig["psrr_fc_mirror_db"] == pytest.approx(db(0.5), abs=0.05)


def test_psrr_fc_short_reads_through_the_paths_fixed_tone(tmp_path):
    # the fixed tone at fs/3 of 1 mV and its products, ten times the -47 dB output
    short_folder(tmp_path, 0.0, 10 ** (-50.0 / 20), spur=1e-3)
    fig = figures(run_post("post_psrr_fc_short.py", tmp_path))
    assert fig["psrr_fc_db"] == pytest.approx(50.0, abs=0.05)
    assert fig["drift_fc_db"] < 0.05


def test_psrr_fc_short_sees_an_unsettled_phase_step(tmp_path):
    # the deck's window b opens 1.05 us after the step, where its ring-down reads under 0.05 dB; a window
    # opened 0.2 us after the step holds 40% of it, and its halves drift apart
    short_folder(tmp_path, 0.0, 10 ** (-50.0 / 20), step=1.0)
    fig = figures(run_post("post_psrr_fc_short.py", tmp_path))
    assert abs(fig["drift_s2b_db"]) < 0.05
    assert fig["psrr_fc_db"] == pytest.approx(50.0, abs=0.05)
    early = dict(SHORT_WIN, s2b=(SHORT_T2B + 0.2e-6, SHORT_T2B + 0.2e-6 + 24 * TS))
    short_folder(tmp_path, 0.0, 10 ** (-50.0 / 20), step=1.0, win=early)
    fig = figures(run_post("post_psrr_fc_short.py", tmp_path))
    assert abs(fig["drift_s2b_db"]) > 1.0
    assert fig["drift_fc_db"] == pytest.approx(abs(fig["drift_s2b_db"]), abs=1e-4)


@pytest.mark.parametrize("grow", [0.25, -0.2])
def test_psrr_fc_short_drift_in_uvpp(tmp_path, grow):
    # the tone 25% larger (20% smaller) over the second half of window b: 1.94 dB (-1.94 dB) of drift,
    # and an amplitude change of that fraction of the 224 uVpp tone; window a is settled
    a = 10 ** (-47.0 / 20) * np.exp(0.8j)
    short_folder(tmp_path, 0.0, a, grow=grow)
    fig = figures(run_post("post_psrr_fc_short.py", tmp_path))
    assert fig["drift_s2b_db"] == pytest.approx(db(1 + grow), abs=0.01)
    assert abs(fig["drift_s2a_db"]) < 0.01
    assert fig["drift_fc_uvpp"] == pytest.approx(abs(grow) * VSUP * abs(a) * 1e6, rel=0.01)


def test_psrr_fc_short_garbled_or_missing_input_fails(tmp_path):
    short_folder(tmp_path, -0.125, 10 ** (-47.0 / 20))
    plan = (tmp_path / "plan.txt").read_text()
    for bad in (plan.replace("gain_ref_db", "gain_rf_db"), plan.replace("win_s2a_t1", "win_s2a_t9"),
                plan.replace("vsup_pp 50m", "vsup_pp fifty")):
        (tmp_path / "plan.txt").write_text(bad)
        res = run_post("post_psrr_fc_short.py", tmp_path)
        assert res.returncode != 0 and res.stdout == ""
    (tmp_path / "plan.txt").write_text(plan)
    wave = (tmp_path / "wave.dat").read_text().splitlines()
    (tmp_path / "wave.dat").write_text("\n".join(wave[: len(wave) // 2]) + "\n")   # the record cut short
    res = run_post("post_psrr_fc_short.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    (tmp_path / "wave.dat").unlink()
    res = run_post("post_psrr_fc_short.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""


# ---- image ----

def image_folder(d, ratio):
    f_sig, f_img = 11.2e6, 10.2e6
    t0 = 1.0e-6

    def value(t):
        return 0.5 * VIN * (math.cos(2 * math.pi * f_sig * t + 0.2) + ratio * math.cos(2 * math.pi * f_img * t - 1.3))

    write_wave(d, held_output(value, t0 + 1.6e-6))
    keys = clock_keys()
    keys.update({"f_sig": "11.2e6", "f_img": "10.2meg", "win_t0": f"{t0:.6e}", "win_t1": f"{t0 + 1.5e-6:.6e}",
                 "duty_tol": "0.002", "t_clk": "46.729n"})
    write_plan(d, keys)


@pytest.mark.parametrize("ratio", [0.005, 0.001, 0.0002])
def test_image_known_answer(tmp_path, ratio):
    image_folder(tmp_path, ratio)
    fig = figures(run_post("post_image.py", tmp_path))
    duty = math.pi * 11.2e6 * 0.002 * 46.729e-9
    assert duty == pytest.approx(0.0033, abs=0.00005)
    # 64 samples, coherent with neither tone: the joint fit reads the ratio to 1% of itself
    assert 10 ** (fig["image_meas_dbc"] / 20) == pytest.approx(ratio, rel=0.01)
    assert 10 ** (fig["image_dbc"] / 20) == pytest.approx(ratio + duty, rel=0.01)
    assert abs(fig["drift_db"]) < 0.005


def test_image_correction_adds():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    try:
        from post_image import duty_image
    finally:
        sys.path.remove(os.path.join(ROOT, "benches"))
    assert duty_image(0.004, 11.2e6, 0.002, 46.729e-9) == pytest.approx(0.004 + 0.0032886, abs=1e-6)
    assert duty_image(0.0, 11.2e6, 0.0, 46.729e-9) == 0.0


# ---- bias_start ----

I_D = 20e-6
CASES = [("en", 1.0e-6, 3.0e-6), ("ramp", 4.0e-6, 6.0e-6), ("reen", 7.0e-6, 9.0e-6)]


def bias_folder(d, starts):
    """The current is zero from 0.5 us before each event, rises linearly over 0.1 us from its start
    (start_k - 0.095 us after the event) and reaches 0.95 I_D at event + start_k; None never starts."""
    corners_t, corners_i = [0.0], [0.0]
    for (_, ev, end), s in zip(CASES, starts):
        corners_t += [ev - 0.5e-6]
        corners_i += [0.0]
        if s is not None:
            t_on = ev + s - 0.095e-6
            corners_t += [t_on, t_on + 0.1e-6, end + 0.4e-6]
            corners_i += [0.0, I_D, I_D]
    t = np.unique(np.r_[np.linspace(0, 9.5e-6, 3001), corners_t])
    write_wave(d, {"time": t, "i(vmeas)": np.interp(t, corners_t, corners_i)})
    keys = {"i_design": "20u", "tol": "0.05", "n_case": "3", "vdd": "1.8"}
    for k, (name, ev, end) in enumerate(CASES, start=1):
        keys.update({f"case_{k}_t": f"{ev:.6e}", f"case_{k}_end": f"{end:.6e}", f"case_{k}_name": name})
    write_plan(d, keys)
    bias_loops(d)


def bias_loops(d, p2=None):
    """loop_a.dat and loop_b.dat of the reference buffers as the deck's wrdata writes them: per buffer
    and load, T = 3000 / ((1 + jf/1 kHz)(1 + jf/p2)), gain in dB and continuous phase in degrees.
    p2: {(load, ref): second pole in Hz}, 5 MHz where not given."""
    p2 = p2 or {}
    f = np.logspace(1, 10, 361)
    for load in ("a", "b"):
        cols = {"frequency": f}
        for ref in ("vcm", "vrefin"):
            t = 3000.0 / ((1 + 1j * f / 1e3) * (1 + 1j * f / p2.get((load, ref), 5e6)))
            cols[f"tdb_{ref}"] = 20 * np.log10(np.abs(t))
            cols[f"tph_{ref}"] = np.degrees(np.unwrap(np.angle(t)))
        names = list(cols)
        data = np.column_stack([cols[n] for n in names])
        lines = [" " + "".join(f"{n:<18}" for n in names)]
        lines += [" " + "  ".join(f"{v: .10e}" for v in row) + " " for row in data]
        (d / f"loop_{load}.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("starts", [(0.3e-6, 0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6, 0.3e-6),
                                    (0.2e-6, 0.3e-6, 0.1e-6)])
def test_bias_start_known_answer_worst_in_any_order(tmp_path, starts):
    bias_folder(tmp_path, starts)
    fig = figures(run_post("post_bias_start.py", tmp_path))
    for (name, _, _), s in zip(CASES, starts):
        assert fig[f"start_{name}_us"] == pytest.approx(s * 1e6, abs=1e-4)
    assert fig["start_us"] == pytest.approx(0.3, abs=1e-4)


def test_bias_never_starts_prints_99(tmp_path):
    bias_folder(tmp_path, (0.1e-6, None, 0.2e-6))
    fig = figures(run_post("post_bias_start.py", tmp_path))
    assert fig["start_ramp_us"] == 99.0 and fig["start_us"] == 99.0


# ---- powerup: one event, the supply reaching its value ----

def powerup_folder(d, delay, final=0.0):
    """The tone is at -20 dB until t_supply + delay, then at final dB."""
    t_supply = 2.0e-6

    def value(t):
        g = -20.0 if t < t_supply + delay else final
        return 0.5 * VIN * 10 ** (g / 20) * math.cos(2 * math.pi * FC * t)

    write_wave(d, held_output(value, 4.6e-6))
    keys = clock_keys()
    keys.update({"f_c": "10.7meg", "gain_expect_db": "0", "tol_db": "1", "t_supply": "2u", "t_end": "4.5u"})
    write_plan(d, keys)


@pytest.mark.parametrize("delay", [0.4e-6, 1.1e-6])
def test_powerup_known_answer(tmp_path, delay):
    powerup_folder(tmp_path, delay)
    fig = figures(run_post("post_powerup.py", tmp_path))
    assert abs(fig["powerup_wake_us"] - (delay + 6.0 * TS) * 1e6) <= 1.01 * TS * 1e6
    assert fig["powerup_final_db"] == pytest.approx(0.0, abs=0.01)


def test_powerup_wrong_final_gain_fails(tmp_path):
    powerup_folder(tmp_path, 0.4e-6, final=-1.5)
    fig = figures(run_post("post_powerup.py", tmp_path))
    assert fig["powerup_wake_us"] == 99.0


# ---- failures: never a figure ----

BUILDERS = {
    "post_response.py": lambda d: response_folder(d, 10.7e6),
    "post_wake.py": lambda d: wake_folder(d, (0.3e-6, 0.3e-6, 0.3e-6)),
    "post_psrr.py": lambda d: psrr_folder(d, 0.0, -45.0, -45.0, -45.0),
    "post_image.py": lambda d: image_folder(d, 0.005),
    "post_bias_start.py": lambda d: bias_folder(d, (0.1e-6, 0.1e-6, 0.1e-6)),
    "post_powerup.py": lambda d: powerup_folder(d, 0.4e-6),
}


def garble_nan(d):
    lines = (d / "wave.dat").read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = "nan"
    lines[len(lines) // 2] = " ".join(fields)
    (d / "wave.dat").write_text("\n".join(lines) + "\n")


def garble_truncate(d):
    text = (d / "wave.dat").read_text()
    (d / "wave.dat").write_text(text[: len(text) // 2 - 7])   # cut mid-row


def drop_key(d):
    lines = (d / "plan.txt").read_text().splitlines()
    (d / "plan.txt").write_text("\n".join(lines[:-1]) + "\n")


def bad_value(d):
    lines = (d / "plan.txt").read_text().splitlines()
    name = lines[-1].split()[0]
    lines[-1] = f"{name} 1.2.3" if not name.endswith("_name") else f"{name} x y"
    (d / "plan.txt").write_text("\n".join(lines) + "\n")


def empty_wave(d):
    (d / "wave.dat").write_text("")


def empty_plan(d):
    (d / "plan.txt").write_text("")


def no_wave(d):
    os.remove(d / "wave.dat")


def no_plan(d):
    os.remove(d / "plan.txt")


def short_wave(d):
    lines = (d / "wave.dat").read_text().splitlines()
    (d / "wave.dat").write_text("\n".join(lines[: len(lines) // 3]) + "\n")   # ends before the windows


@pytest.mark.parametrize("script", sorted(BUILDERS))
@pytest.mark.parametrize("spoil", [garble_nan, garble_truncate, drop_key, bad_value, empty_wave, empty_plan,
                                   no_wave, no_plan, short_wave])
def test_post_fails_on_bad_folder(tmp_path, script, spoil):
    BUILDERS[script](tmp_path)
    assert run_post(script, tmp_path).returncode == 0       # the folder is good before it is spoilt
    spoil(tmp_path)
    res = run_post(script, tmp_path)
    assert res.returncode != 0
    assert res.stdout == ""
    assert res.stderr.strip()


@pytest.mark.parametrize("script", sorted(BUILDERS))
def test_post_fails_without_signoff_dir(tmp_path, script):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode != 0 and res.stdout == "" and res.stderr.strip()
