"""Readers of a run folder: wave.dat (ngspice wrdata with wr_singlescale and wr_vecnames) and plan.txt
(one `name value` line a key, written by the deck's control block)."""
import math
import os
import re

import numpy as np

from meas import MeasError

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_SPICE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}


def spice_number(text):
    """A number in E or SPICE notation (1.5E+06, 2e-6, 3.0, 2u, 1meg; suffixes f p n u m k meg g t in any
    case, 'm' is milli as in SPICE). Anything else, and NaN or infinity, raises MeasError."""
    m = _SPICE.fullmatch(text.strip())
    if m is None:
        raise MeasError(f"not a number: {text!r}")
    value = float(m.group(1)) * (_SCALE[m.group(2).lower()] if m.group(2) else 1.0)
    if not math.isfinite(value):
        raise MeasError(f"not a finite number: {text!r}")
    return value


def _lines(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing")
    with open(path, "r", encoding="ascii", errors="strict") as f:
        try:
            lines = [ln.strip() for ln in f.read().splitlines()]
        except UnicodeDecodeError as e:
            raise MeasError(f"{path}: not text ({e})") from None
    lines = [ln for ln in lines if ln]
    if not lines:
        raise MeasError(f"{path}: empty")
    return lines


def read_table(path, axis, columns):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames and return
    {name: array} for the axis column and each name in columns (matched exactly as ngspice writes them).
    Fails on a missing or empty file, a repeated or missing column, a row of the wrong length, a field that
    is not a number, NaN or infinity, or fewer than two rows."""
    lines = _lines(path)
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column names in header {names}")
    for name in [axis] + list(columns):
        if name not in names:
            raise MeasError(f"{path}: no column {name!r} (header: {' '.join(names)})")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise MeasError(f"{path}: line {n} has {len(fields)} fields, header has {len(names)}")
        for fld in fields:
            if not _NUMBER.fullmatch(fld):
                raise MeasError(f"{path}: line {n}: not a number: {fld!r}")
        rows.append([float(fld) for fld in fields])
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two rows of data")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    return {name: data[:, names.index(name)] for name in [axis] + list(columns)}


def read_wave(path, columns):
    """Read wave.dat and return {name: array} for 'time' and each name in columns (read_table's checks),
    failing as well on time that does not increase."""
    out = read_table(path, "time", columns)
    if np.any(np.diff(out["time"]) <= 0.0):
        n = int(np.argmax(np.diff(out["time"]) <= 0.0)) + 3
        raise MeasError(f"{path}: time does not increase at line {n}")
    return out


def read_plan(path):
    """Read plan.txt into {name: text}: one `name value` a line, blank lines ignored. A line of any other
    shape or a key given twice raises MeasError."""
    plan = {}
    for n, ln in enumerate(_lines(path), start=1):
        fields = ln.split()
        if len(fields) != 2:
            raise MeasError(f"{path}: line {n} is not 'name value': {ln!r}")
        if fields[0] in plan:
            raise MeasError(f"{path}: key {fields[0]!r} given twice")
        plan[fields[0]] = fields[1]
    return plan


def key(plan, name):
    """The value of a numeric key of the plan; a missing key or a value that is not a number raises."""
    if name not in plan:
        raise MeasError(f"plan.txt: missing key {name!r}")
    try:
        return spice_number(plan[name])
    except MeasError as e:
        raise MeasError(f"plan.txt: key {name!r}: {e}") from None


def text_key(plan, name):
    """The value of a key that is a name (case_k_name)."""
    if name not in plan:
        raise MeasError(f"plan.txt: missing key {name!r}")
    return plan[name]
