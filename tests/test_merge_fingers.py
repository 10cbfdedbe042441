"""Tests of scripts/merge_fingers.py: parallel fingers (either way round) become one instance with summed
width and junctions per net; devices that differ in a net, length or model stay apart; other lines pass
through; fingers of unequal width on one device, garbled or missing input fail."""
import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"
HEAD = ".subckt sw a b g vdd vss\n"
TAIL = ".ends sw\n"


def run(tmp_path, body):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(body)
    r = subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)
    return r, (dst.read_text().splitlines() if dst.exists() else None)


def devices(lines):
    return [ln.split() for ln in lines if ln.startswith("X") and "fet" in ln]


def params(tok):
    return {k: float(v) for k, v in (t.split("=") for t in tok[6:])}


def test_fingers_merge_per_net(tmp_path):
    # three fingers of one nfet: the second turned round (b on its drain), with unequal junctions so
    # that a swap of drain and source sums would show
    body = (HEAD
            + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15\n"
            + "X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=4 as=0.8 ps=8 w=1 l=0.15\n"
            + "C0 a vss 1e-15\n"
            + "X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15\n"
            + "X3 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" + TAIL)
    r, out = run(tmp_path, body)
    assert r.returncode == 0, r.stderr
    d = devices(out)
    assert len(d) == 1
    assert d[0][1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    p = params(d[0])
    assert p["w"] == 3 and p["l"] == 0.15 and p["nf"] == 3
    # drain a: 0.1 + 0.8 (X1's source is a) + 0.1; source b: 0.2 + 0.4 + 0.2
    assert abs(p["ad"] - 1.0) < 1e-9 and abs(p["as"] - 0.8) < 1e-9
    assert abs(p["pd"] - 10) < 1e-9 and abs(p["ps"] - 8) < 1e-9
    assert "C0 a vss 1e-15" in out and "X3 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in out
    assert out[1] == HEAD.strip() and out[-1] == TAIL.strip()


def test_unlike_devices_stay_apart(tmp_path):
    f = " ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
    body = (HEAD
            + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt" + f
            + "X1 a g vdd vss sky130_fd_pr__nfet_01v8_lvt" + f               # another source net
            + "X2 a g b vss sky130_fd_pr__nfet_01v8" + f                     # another model
            + "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt" + f.replace("l=0.15", "l=0.5")   # another length
            + "X4 a vdd b vss sky130_fd_pr__nfet_01v8_lvt" + f               # another gate
            + "X5 a g b vdd sky130_fd_pr__pfet_01v8_lvt" + f + TAIL)
    r, out = run(tmp_path, body)
    assert r.returncode == 0, r.stderr
    assert len(devices(out)) == 6
    assert all(params(t)["nf"] == 1 for t in devices(out))


def test_garbled_parameter_fails(tmp_path):
    r, _ = run(tmp_path, HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=one l=0.15\n" + TAIL)
    assert r.returncode == 1 and "not a number" in r.stderr


def test_missing_junction_fails(tmp_path):
    r, _ = run(tmp_path, HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n" + TAIL)
    assert r.returncode == 1 and "without" in r.stderr


def test_no_subcircuit_fails(tmp_path):
    r, _ = run(tmp_path, "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n")
    assert r.returncode == 1 and "no .subckt" in r.stderr


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "o.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 1


CASES = pathlib.Path(__file__).resolve().parent / "cases" / "merge_fingers"


def test_unequal_fingers_refused(tmp_path):
    # the pfet's fingers are 2 and 1.5 um wide: merged, w/nf = 1.75 would pick a bin no finger has
    dst = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "unequal_fingers.spice"), str(dst)],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "unequal width" in r.stderr and "X2 w=2" in r.stderr and "X3 w=1.5" in r.stderr
    assert not dst.exists()


def test_unequal_fingers_refused_either_order(tmp_path):
    # the narrower finger first: refused as well (the check does not hang on which finger leads)
    f = " ad=0.1 pd=1 as=0.1 ps=1 l=0.15\n"
    r, out = run(tmp_path, HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt w=1" + f
                 + "X1 b g a vss sky130_fd_pr__nfet_01v8_lvt w=1.01" + f + TAIL)
    assert r.returncode == 1 and "unequal width" in r.stderr and out is None


def test_unequal_widths_on_separate_devices_pass(tmp_path):
    # different widths on devices that do not merge (another source net) are no fault
    f = " ad=0.1 pd=1 as=0.1 ps=1 l=0.15\n"
    r, out = run(tmp_path, HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt w=1" + f
                 + "X1 a g vdd vss sky130_fd_pr__nfet_01v8_lvt w=2" + f + TAIL)
    assert r.returncode == 0, r.stderr
    assert sorted(params(t)["w"] for t in devices(out)) == [1.0, 2.0]
