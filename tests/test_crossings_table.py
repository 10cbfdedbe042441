"""Tests of scripts/crossings_table.py: a known table, a value missing at one corner, bad input fails."""
import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "crossings_table.py"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def write(p, body):
    p.write_text("row,where,value,unit,netlist\n" + body)
    return p


def test_known_table_in_corner_order(tmp_path):
    a = write(tmp_path / "a.csv", "gain,ff_cold,2.5,dB,schematic\ngain,ss_hot,-1,dB,schematic\n")
    b = write(tmp_path / "b.csv", "ron,ss_hot,940,Ohm,schematic\n")
    r = run(a, b)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == [
        "| row | unit | ff_cold | ss_hot |",
        "|---|---|---|---|",
        "| gain | dB | 2.5 | -1 |",
        "| ron | Ohm | - | 940 |",
    ]


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.csv").returncode != 0


def test_garbled_fails(tmp_path):
    assert run(write(tmp_path / "g.csv", "gain,ss_hot,abc,dB,schematic\n")).returncode != 0
    bad = tmp_path / "h.csv"
    bad.write_text("name,value\ngain,1\n")
    assert run(bad).returncode != 0
    assert run().returncode != 0
