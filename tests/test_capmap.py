"""layout/capmap.py types out the capacitor map that layout/section.py holds: the map in the layout is
the generator's output, and the generator's checks refuse a map that breaks its rules."""
import copy
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import capmap  # noqa: E402


def test_section_holds_the_generated_map():
    out = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "capmap.py")], capture_output=True,
                         text=True, check=True).stdout
    rows = [r.split() for r in out.splitlines() if not r.startswith("#")]
    src = open(os.path.join(ROOT, "layout", "section.py")).read()
    held = [r.split() for r in src.split('MAP = """')[1].split('"""')[0].strip().splitlines()]
    assert rows == held


def test_every_array_meets_the_same_wiring():
    grid = capmap.build()
    capmap.check(grid)
    # each column half but the centre's is one array; rotating a -> b -> c maps the halves onto
    # each other
    halves = {}
    for c in range(capmap.NC):
        if c == 6:
            continue
        for rows in (range(4), range(7, 3, -1)):
            h = [grid[r][c] for r in rows]
            halves.setdefault(h[0][0], []).append(tuple(x[1:] for x in h))
    assert sorted(halves["a"]) == sorted(halves["b"]) == sorted(halves["c"])
    assert len(halves["a"]) == 8


@pytest.mark.parametrize("cells", [((0, 0), (0, 1)),      # two arrays mixed in a column half
                                   ((0, 0), (1, 0))])     # within one half: its array's patterns no longer the others'
def test_check_refuses_a_broken_map(cells):
    grid = copy.deepcopy(capmap.build())
    (r1, c1), (r2, c2) = cells
    grid[r1][c1], grid[r2][c2] = grid[r2][c2], grid[r1][c1]
    with pytest.raises(AssertionError):
        capmap.check(grid)
