import math

import numpy as np

from .metrics import check_window


class WaveError(ValueError):
    """Unreadable or unusable waveform file."""


def read_wave(path, columns=None, window=None):
    """Read a wrdata file; return (t, {name: y}) as float arrays.

    columns: names that must be present (only those are returned; default all).
    window:  (start, end) in s that the record must cover.
    """
    try:
        with open(path) as f:
            text = f.read()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise WaveError(f"{path}: cannot read: {e}") from None
    lines = [(n, s.split()) for n, s in enumerate(text.splitlines(), 1) if s.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")
    (hline, names), rows = lines[0], lines[1:]
    if names[0] != "time":
        raise WaveError(f"{path}: line {hline}: header must start with 'time' "
                        "(write with set wr_vecnames and set wr_singlescale)")
    data = np.empty((len(rows), len(names)))
    for r, (n, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {n}: {len(fields)} fields, header has "
                            f"{len(names)} (truncated or garbled line)")
        for c, s in enumerate(fields):
            try:
                v = float(s)
            except ValueError:
                v = math.nan
            if not math.isfinite(v):
                raise WaveError(f"{path}: line {n}: non-numeric value {s!r}")
            data[r, c] = v
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data point(s), need at least 2")
    t = data[:, 0]
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        n = rows[bad[0] + 1][0]
        raise WaveError(f"{path}: line {n}: time {t[bad[0] + 1]:.12g} s does not "
                        f"increase (previous {t[bad[0]]:.12g} s)")
    cols = {}
    for c, name in enumerate(names[1:], 1):
        if name == "time":
            if not np.array_equal(data[:, c], t):
                raise WaveError(f"{path}: time columns differ (multi-scale data)")
        elif name in cols:
            raise WaveError(f"{path}: duplicate column {name!r}")
        else:
            cols[name] = data[:, c]
    if columns is not None:
        missing = [c for c in columns if c not in cols]
        if missing:
            raise WaveError(f"{path}: missing column(s) {', '.join(missing)} "
                            f"(has: {', '.join(cols) or 'none'})")
        cols = {c: cols[c] for c in columns}
    if window is not None:
        try:
            check_window(t, *window)
        except ValueError as e:
            raise WaveError(f"{path}: {e}") from None
    return t, cols
