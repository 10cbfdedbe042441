"""capmap.py: types out the capacitor map (MAP) of layout/section.py.

    python3 layout/capmap.py 1        # seed 1 gives the MAP in layout/section.py

capacitor map for layout/section.py (see its comment): point symmetric, odd C units at the
centre, every capacitor of one kind the same sum of levels; local search (swaps within a level)
for: no two units of one capacitor side by side or in one column half next to each other, the
same channel exposure (track length beside another net) for the copies of each kind: the six
of C and of I, the three of D on each side (the D on side p lie 1 and 4 rows from their band,
on side n 2 and 3: the level capacities leave no one pattern for all six)."""
import itertools
import math
import random
import sys


def exposure(grid):
    """per capacitor: channel-track length (in rows) beside another net's track (top and bottom
    plate tracks alike: same nesting), and the same beside its own net"""
    E = {}; S = {}
    for c in range(13):
        for half in (0, 1):
            # t = 0..3 from the band; upper half: band on top, row r = t; lower half r = 7 - t
            rows = [t for t in range(4)] if half == 0 else [7 - t for t in range(4)]
            nets = [grid[r][c] for r in rows]
            for t in range(3):
                a, b = nets[t], nets[t + 1]
                L = t + 1
                for x, y in ((a, b), (b, a)):
                    if x == "xx": continue
                    if x == y: S[x] = S.get(x, 0) + L
                    else: E[x] = E.get(x, 0) + L
    return E, S

seed = int(sys.argv[1]); random.seed(seed)
caps = [a + k + s for k in "CDI" for a in "abc" for s in "pn"]
def build(assign):
    grid = [[None] * 13 for _ in range(8)]
    grid[3][4] = grid[4][8] = "xx"
    grid[3][5], grid[4][7] = "cCn", "cCp"
    grid[3][6], grid[4][6] = "aCn", "aCp"
    grid[3][7], grid[4][5] = "bCn", "bCp"
    for (t, c), n in assign.items():
        grid[t][c] = n; grid[7 - t][12 - c] = n
    return grid
def score(grid):
    sc = 0
    for n in caps:
        cells = [(r, c) for r in range(8) for c in range(13) if grid[r][c] == n]
        colsn = [c for r, c in cells]
        sc += 3 * (len(colsn) - len(set(colsn)))
        for (r1, c1), (r2, c2) in itertools.combinations(cells, 2):
            if abs(r1 - r2) + abs(c1 - c2) == 1: sc += 2
            elif abs(r1 - r2) == 1 and abs(c1 - c2) == 1: sc += 1
    for c in range(13):
        arrs = [grid[r][c][0] for r in range(8) if grid[r][c] != "xx"]
        sc += max(arrs.count(a) for a in "abc") - 2
    E, S = exposure(grid)
    for k in "CDI":
        for s_ in "pn":
            v = [E.get(a + k + s_, 0) for a in "abc"]
            sc += 5 * (max(v) - min(v))
        v = [E.get(a + k + s_, 0) for a in "abc" for s_ in "pn"]
        sc += (max(v) - min(v)) if k != "D" else 0
    sc += 5 * sum(S.values())
    return sc
best = None
for restart in range(6):
    pat = {a + "C" + s: [1, 2, 3, 4] for a in "abc" for s in "pn"}
    D = [a + "D" + s for a in "abc" for s in "pn"]; random.shuffle(D)
    I = [a + "I" + s for a in "abc" for s in "pn"]; random.shuffle(I)
    for n in D: pat[n] = [1, 4] if n[2] == "p" else [2, 3]     # D: the same within a side
    for n, p in zip(I, [[1, 3]] * 4 + [[2, 2]] * 2): pat[n] = p
    slots = {1: list(range(13)), 2: list(range(13)), 3: list(range(13)), 4: [0, 1, 2, 3, 8, 9, 10, 11, 12]}
    assign = {}
    for L in (1, 2, 3, 4):
        need = [n for n in caps for q in pat[n] if q == L]; random.shuffle(need)
        for n, c in zip(need, slots[L]): assign[(L - 1, c)] = n
    cur = score(build(assign)); T = 5.0
    for it in range(30000):
        L = random.choice([1, 2, 3, 4]); c1, c2 = random.sample(slots[L], 2)
        k1, k2 = (L - 1, c1), (L - 1, c2)
        if assign[k1] == assign[k2]: continue
        assign[k1], assign[k2] = assign[k2], assign[k1]
        new = score(build(assign))
        if new <= cur or random.random() < math.exp((cur - new) / T):
            cur = new
        else:
            assign[k1], assign[k2] = assign[k2], assign[k1]
        T = max(0.05, T * 0.9997)
    if best is None or cur < best[0]:
        best = (cur, dict(assign))
sc, assign = best
grid = build(assign)
print("score", sc)
for row in grid: print(" ".join("%-3s" % x for x in row))
E, S = exposure(grid)
for n in caps:
    cells = [(r, c) for r in range(8) for c in range(13) if grid[r][c] == n]
    lev = sorted(min(r, 7 - r) + 1 for r, c in cells)
    print(n, len(cells), sum(lev), "exposure", E.get(n, 0), "self", S.get(n, 0))
