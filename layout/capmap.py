"""capmap.py: types out the capacitor map (MAP) of layout/section.py.

    python3 layout/capmap.py          # prints the MAP that layout/section.py holds, and its checks

The map is built, not searched. Each unit's plates run to the band of its half in its column's
channel (top plate in met4, bottom plate in met2 under the column's plates), so the tracks of one
column half lie side by side, and most of the wiring coupling between two capacitors is that of
their tracks in one column half: in Magic's extraction of the first map, the coupling between two
capacitors of different arrays or sides followed 0.11 fF a um of top-plate tracks beside each other
and 0.07 fF a um of bottom-plate tracks, plus 0.54 fF for every plate a bottom-plate track passes
under, within 0.2 to 0.3 fF rms. That map mixed the arrays in every column half, so array A's
summing plates met B's over other lengths than B's met C's (4.9, 10.9 and 17.7 fF between C of one
side and C of the other side of the array before it): a path mismatch that made a fixed tone at fs/3.

Here every column half holds the four units of one array, and every array's column halves are the
same four patterns (H1 to H4, the third array's the second's with a -> b -> c), so that each array
meets its own tracks only, and all three the same: the coupling is the same for every rotation of
the arrays, and the tracks beside each other also run over the band to slots of one array (whose
depths are alike for every array). H2 and H4 are H1 and H3 with the sides swapped, so sides p and n
carry the same tracks too. Columns 0 to 5 and 7 to 12 hold the column halves; the lower half of
column j is the upper half of column 12 - j turned about the centre (point symmetry: every pair of
units about the centre is one capacitor, so C's 8 paired units, D's 4 and I's 4 have their centroid
at the centre). The centre column holds each C's ninth unit, side p above and side n below the
centre (B's next to the centre, then A's, then C's; 0.06, 0.17 and 0.28 of a row pitch off it for
a C of 9 units), and a spare unit (xx, tied to vss) next to each band; there the three arrays' odd
units do lie side by side, which the checks below print.
"""
import itertools

NR, NC = 8, 13
# patterns of a column half, from the band inwards (t = 0 next to the band, t = 3 next to the centre
# row); each holds C of both sides, one D and one I, no capacitor twice
H1 = ["Dp", "Cp", "Ip", "Cn"]
H3 = ["Cn", "In", "Cp", "Dn"]
def swap(h):
    return [k + {"p": "n", "n": "p"}[s] for k, s in h]
H2, H4 = swap(H1), swap(H3)
# the upper halves: (array, pattern) of columns 0..5 and 7..12. Arrays alternate along the row, and
# column 12 - j holds another array than column j (so the two halves of a column are two arrays).
# Column 7 (array A) has no C at t = 2 (beside A's odd unit) and column 5 (array C) none at t = 1 (beside
# C's odd unit); column 5's lower half is column 7's turned, and so on.
UPPER = {0: ("a", H2), 1: ("b", H1), 2: ("c", H2), 3: ("a", H3), 4: ("b", H4), 5: ("c", H4),
         7: ("a", H1), 8: ("c", H1), 9: ("b", H3), 10: ("a", H4), 11: ("c", H3), 12: ("b", H2)}
# the centre column's upper half from the band: spare, C's, A's, B's odd unit of C on side p
CENTRE = ["xx", "cCp", "aCp", "bCp"]


def build():
    grid = [[None] * NC for _ in range(NR)]
    for j, (a, h) in UPPER.items():
        for t, k in enumerate(h):
            grid[t][j] = a + k
            grid[NR - 1 - t][NC - 1 - j] = a + k
    for t, n in enumerate(CENTRE):
        grid[t][6] = n
        grid[NR - 1 - t][6] = n if n == "xx" else n[:2] + "n"
    return grid


def check(grid):
    """the rules above, asserted; returns printed facts"""
    caps = [a + k + s for a in "abc" for k in "CDI" for s in "pn"]
    cells = {n: [(r, c) for r in range(NR) for c in range(NC) if grid[r][c] == n] for n in caps + ["xx"]}
    for n in caps:
        assert len(cells[n]) == (9 if n[1] == "C" else 4), n
    assert len(cells["xx"]) == 2
    out = []
    for n in caps:
        r = sum(x for x, _ in cells[n]) / len(cells[n]) - (NR - 1) / 2
        c = sum(y for _, y in cells[n]) / len(cells[n]) - (NC - 1) / 2
        out.append("%s centroid off the centre by %+.3f rows %+.3f columns" % (n, r, c))
        for (r1, c1), (r2, c2) in itertools.combinations(cells[n], 2):
            assert abs(r1 - r2) + abs(c1 - c2) > 1, ("side by side", n, (r1, c1), (r2, c2))
    # every column half one array (the centre column aside), and the three arrays' halves alike
    halves = {}
    for c in range(NC):
        for up in (True, False):
            rows = range(4) if up else range(NR - 1, 3, -1)
            h = [grid[r][c] for r in rows]
            if c == 6:
                continue
            assert len({x[0] for x in h}) == 1, ("mixed half", c, up, h)
            halves.setdefault(h[0][0], []).append(tuple(x[1:] for x in h))
    assert sorted(halves["a"]) == sorted(halves["b"]) == sorted(halves["c"])
    # tracks side by side in the centre column: the only ones of two arrays
    for up in (True, False):
        rows = list(range(4)) if up else list(range(NR - 1, 3, -1))
        h = [grid[r][6] for r in rows]
        for t in range(3):
            if "xx" not in (h[t], h[t + 1]):
                out.append("centre column, %s half: %s beside %s over %d rows" %
                           ("upper" if up else "lower", h[t], h[t + 1], t + 1))
    return out


if __name__ == "__main__":
    grid = build()
    facts = check(grid)
    for row in grid:
        print(" ".join("%-3s" % x for x in row))
    for f in facts:
        print("# " + f)
