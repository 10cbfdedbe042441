"""merge_fingers.py: the extracted section with each drawn device's parallel fingers merged into one
MOSFET instance, for simulation.

    python3 scripts/merge_fingers.py IN.spice OUT.spice

Magic extracts every finger of a folded device as a MOSFET of its own (1133 in the section as drawn,
where the schematic has 274 devices; 164 once merged), and ngspice evaluates each: the whole-macro
benches ran three times slower on that netlist. Fingers in parallel (one model, one length, one gate and
bulk, the same two nets on source and drain, either way round) become one instance with nf = their
count, w = their summed width, and their junction areas and perimeters summed per net (a finger turned
round gives its source's to the merged drain). Every other line (MIM units, the wiring capacitors, the
subcircuit's pins) is copied as it is. A MOSFET line that does not read as one fails, as does a file
with no subcircuit.

The kit's models are binned, and under ngbehavior=hsa (the kit's spinit) ngspice picks the bin of a
merged instance by w/nf: that is each finger's width only if the fingers are of one width. Fingers of
unequal width in one device would merge into a device of another bin and other junctions without a
word, so they are refused (exit 1, with the device's fingers named), never merged."""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class MergeError(Exception):
    pass


def parse_params(tokens, line):
    p = {}
    for t in tokens:
        if "=" not in t:
            raise MergeError(f"not a parameter: {t!r} in {line!r}")
        k, v = t.split("=", 1)
        try:
            p[k.lower()] = float(v)
        except ValueError:
            raise MergeError(f"not a number: {t!r} in {line!r}") from None
    return p


def fmt(x):
    return f"{x:.6g}"


def merge(lines):
    out, groups, order = [], {}, []
    seen_subckt = False
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            seen_subckt = True
        if len(tok) >= 6 and tok[0][0] in "Xx" and MOS.match(tok[5]):
            d, g, s, b, model = tok[1:6]
            p = parse_params(tok[6:], line.strip())
            for k in ("w", "l", "ad", "as", "pd", "ps"):
                if k not in p:
                    raise MergeError(f"MOSFET without {k}: {line.strip()!r}")
            if p.get("nf", 1) != 1 or p.get("m", 1) != 1:
                raise MergeError(f"MOSFET already with nf or m: {line.strip()!r}")
            key = (model, p["l"], g, b, frozenset((d, s)))
            if key not in groups:
                groups[key] = {"name": tok[0], "d": d, "s": s, "g": g, "b": b, "model": model, "l": p["l"],
                               "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "nf": 0,
                               "wf": p["w"], "first": tok[0]}
                order.append(key)
                out.append(key)
            m = groups[key]
            # one finger width a device: the bin is chosen by w/nf (ngbehavior=hsa)
            if abs(p["w"] - m["wf"]) > 1e-9 * max(abs(m["wf"]), 1.0):
                raise MergeError(f"fingers of unequal width in one device: {m['first']} w={fmt(m['wf'])} and "
                                 f"{tok[0]} w={fmt(p['w'])} ({model}, gate {g}, {d}/{s}); the bin of a merged "
                                 f"instance is chosen by w/nf, so these are not merged")
            same = d == m["d"]
            m["w"] += p["w"]
            m["nf"] += 1
            m["ad"] += p["ad"] if same else p["as"]
            m["as"] += p["as"] if same else p["ad"]
            m["pd"] += p["pd"] if same else p["ps"]
            m["ps"] += p["ps"] if same else p["pd"]
        else:
            out.append(line.rstrip("\n"))
    if not seen_subckt:
        raise MergeError("no .subckt in the input")
    text = []
    for item in out:
        if isinstance(item, tuple):
            m = groups[item]
            text.append(f"{m['name']} {m['d']} {m['g']} {m['s']} {m['b']} {m['model']} w={fmt(m['w'])} l={fmt(m['l'])} "
                        f"nf={m['nf']} ad={fmt(m['ad'])} as={fmt(m['as'])} pd={fmt(m['pd'])} ps={fmt(m['ps'])}")
        else:
            text.append(item)
    return text, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: merge_fingers.py IN.spice OUT.spice\n")
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.readlines()
        text, n = merge(lines)
    except (OSError, MergeError) as e:
        sys.stderr.write(f"merge_fingers: {e}\n")
        return 1
    with open(argv[2], "w") as f:
        f.write("* merged by scripts/merge_fingers.py from %s (generated; do not edit)\n" % argv[1])
        f.write("\n".join(text) + "\n")
    sys.stdout.write(f"{argv[2]}: {n} MOSFETs\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
