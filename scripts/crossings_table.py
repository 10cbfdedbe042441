"""crossings_table.py: types out the tables of doc/crossings.md from signoff's values.csv of the
crossing runs (`make crossings` leaves them under build/crossings/*/spec/values.csv).

    python3 scripts/crossings_table.py build/crossings/blocks/spec/values.csv ... > table.md

One table row per row of the configuration, one column per corner (in the order first met), each
cell the value as printed by signoff; a row with a value missing at some corner shows '-' there.
Fails on a missing file, a file without the expected header, or a line that does not parse.
"""
import csv
import sys

HEADER = ["row", "where", "value", "unit", "netlist"]


def read(paths):
    rows, corners, units = {}, [], {}
    for p in paths:
        with open(p, newline="") as f:
            r = csv.reader(f)
            head = next(r, None)
            if head != HEADER:
                raise SystemExit(f"{p}: header {head} is not {HEADER}")
            for line in r:
                if len(line) != len(HEADER):
                    raise SystemExit(f"{p}: cannot read line {line}")
                name, where, value, unit, _ = line
                float(value)                      # a value that is not a number stops here
                corner = where.split()[0]
                if corner not in corners:
                    corners.append(corner)
                rows.setdefault(name, {})[corner] = value
                units[name] = unit
    return rows, corners, units


def main(argv):
    if not argv:
        raise SystemExit("usage: crossings_table.py VALUES.csv ...")
    rows, corners, units = read(argv)
    print("| row | unit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for name, vals in rows.items():
        print(f"| {name} | {units[name]} | " + " | ".join(vals.get(c, "-") for c in corners) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
