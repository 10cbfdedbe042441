"""The bench environment's cnt pins (benches/macro_env.sp): each pin at the rail or at vss by the bit
of cnt, read by ngspice from the env's own Bc lines, for counts whose bits differ in every place.

ngspice runs with ngbehavior=hsa, as the sign-off's runs do (their .spiceinit); under it a brace in a
B-source is taken as bare text, which once made cnt = 8 drive 01111 at up to 6.4 V (doc/failures.md, 30).
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
ENV = ROOT / "benches" / "macro_env.sp"
RAIL = 1.8


def cnt_lines():
    lines = [l for l in ENV.read_text().splitlines() if re.match(r"Bc\d\s", l)]
    assert len(lines) == 5, "macro_env.sp must drive cnt0..cnt4 with Bc0..Bc4"
    return lines


def pins(tmp_path, cnt, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = ["cnt pins", f".param cnt = {cnt}", f"Vl vlogic 0 {RAIL}", *lines,
            *[f"R{k} cnt{k} 0 1meg" for k in range(5)], ".op", ".control", "run",
            "print " + " ".join(f"v(cnt{k})" for k in range(5)), ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(re.findall(r"v\(cnt(\d)\)\s*=\s*([-0-9.eE+]+)", r.stdout))
    assert len(got) == 5, r.stdout
    return [float(got[str(k)]) for k in range(5)]


@pytest.mark.parametrize("cnt", [0, 1, 8, 16, 21, 26, 31])
def test_cnt_pins_follow_the_bits(tmp_path, cnt):
    v = pins(tmp_path, cnt, cnt_lines())
    want = [RAIL * ((cnt >> k) & 1) for k in range(5)]
    assert v == pytest.approx(want, abs=1e-6)


def test_bare_braces_are_caught(tmp_path):
    """the env's lines without their parentheses (as they once were) read 8 as 15: this test sees it"""
    bare = [re.sub(r"\(\{([^}]*)\}\)", r"{\1}", l) for l in cnt_lines()]
    v = pins(tmp_path, 8, bare)
    assert v != pytest.approx([0, 0, 0, RAIL, 0], abs=1e-6)


def test_garbled_env_fails(tmp_path, monkeypatch):
    broken = tmp_path / "env.sp"
    broken.write_text("\n".join(l for l in ENV.read_text().splitlines() if not l.startswith("Bc4")))
    monkeypatch.setattr(__import__(__name__), "ENV", broken)
    with pytest.raises(AssertionError):
        cnt_lines()
