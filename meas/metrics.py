import numpy as np


def _slack(t):
    return 1e-9 * (t[-1] - t[0])


def check_window(t, start, end):
    """Return (start, end) clipped to the record; raise ValueError unless the
    record covers [start, end] (to within rounding)."""
    if not end > start:
        raise ValueError(f"empty window [{start:.9g}, {end:.9g}] s")
    if start < t[0] - _slack(t) or end > t[-1] + _slack(t):
        raise ValueError(f"window [{start:.9g}, {end:.9g}] s not covered by the "
                         f"record [{t[0]:.9g}, {t[-1]:.9g}] s")
    return max(start, t[0]), min(end, t[-1])


def _check_period(period, periods=1):
    if not period > 0:
        raise ValueError(f"period must be > 0, got {period}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number >= 1, got {periods}")


def _integral(t, y, x):
    """Integral of the polyline (t, y) from t[0] to each x (array)."""
    x = np.asarray(x, float)
    cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    return cum[i] + (x - t[i]) * (y[i] + np.interp(x, t, y)) / 2


def period_average(t, y, period, t_end, periods=1):
    """Time average of y over [t_end - periods*period, t_end]."""
    _check_period(period, periods)
    a, b = check_window(t, t_end - periods * period, t_end)
    ia, ib = _integral(t, y, [a, b])
    return float((ib - ia) / (b - a))


def ripple_pp(t, y, period, t_end, periods=1):
    """Largest (max - min) of y within each of the last `periods` whole periods
    ending at t_end (window edges included by interpolation)."""
    _check_period(period, periods)
    check_window(t, t_end - periods * period, t_end)
    worst = 0.0
    for k in range(int(periods)):
        a, b = check_window(t, t_end - (k + 1) * period, t_end - k * period)
        vals = np.concatenate((np.interp([a, b], t, y), y[(t > a) & (t < b)]))
        worst = max(worst, float(vals.max() - vals.min()))
    return worst


def sliding_average(t, y, period, at=None):
    """One-period moving average ys(t) = (1/T) * integral of y over [t-T, t].

    Evaluated on the record's own times t >= t[0] + T, or on the times `at`
    (each within [t[0] + T, t[-1]]). Returns (times, ys).
    """
    _check_period(period)
    first = t[0] + period
    if first > t[-1]:
        raise ValueError(f"record ({t[-1] - t[0]:.9g} s) shorter than one period")
    ts = t[t >= first] if at is None else np.asarray(at, float)
    if ts.size and (ts.min() < first - _slack(t) or ts.max() > t[-1] + _slack(t)):
        raise ValueError("sliding average requested outside [t0 + T, t_end]")
    return ts, (_integral(t, y, ts) - _integral(t, y, ts - period)) / period


def settle_time(t, y, period, t_start, tol=0.01, final_periods=2):
    """Settling time of the one-period sliding average of y, from t_start.

    final = average over the last `final_periods` whole periods of the record.
    Returns (last time ys leaves the band |ys - final| <= tol*|final|) - t_start,
    looking only at ys(t) for t >= t_start + T (window wholly after t_start);
    if ys never leaves the band there, returns that first time - t_start.
    Raises ValueError if ys is still outside the band in the final period.
    """
    final = period_average(t, y, period, t[-1], final_periods)
    band = tol * abs(final)
    if not band > 0:
        raise ValueError("settle band is zero (final value 0 or tol <= 0)")
    first = max(t[0], t_start) + period
    if first > t[-1]:
        raise ValueError("record ends less than one period after t_start")
    # ys is piecewise quadratic with knots at t and t + T: test it on all knots.
    grid = np.unique(np.r_[first, t, t + period])
    grid = grid[(grid >= first) & (grid <= t[-1])]
    out = np.abs(sliding_average(t, y, period, grid)[1] - final) > band
    if not out.any():
        return float(first - t_start)
    k = np.flatnonzero(out)[-1]
    if grid[k] >= t[-1] - period:          # also covers k = last point
        raise ValueError(f"not settled: sliding average outside the {tol:g} band "
                         f"at t = {grid[k]:.9g} s, within the final period")
    lo, hi = grid[k], grid[k + 1]           # bisect the exact band crossing
    for _ in range(60):
        mid = (lo + hi) / 2
        if abs(sliding_average(t, y, period, [mid])[1][0] - final) > band:
            lo = mid
        else:
            hi = mid
    return float(hi - t_start)


def edge_time(t, y, level, after=-np.inf, rising=True):
    """First time after `after` at which y crosses `level` (rising or falling),
    linearly interpolated; None if there is none."""
    keep = t > after
    if not keep.any():
        return None
    tt, yy = t[keep], y[keep]
    if after > t[0]:
        tt, yy = np.r_[after, tt], np.r_[np.interp(after, t, y), yy]
    if rising:
        hit = (yy[:-1] < level) & (yy[1:] >= level)
    else:
        hit = (yy[:-1] > level) & (yy[1:] <= level)
    idx = np.flatnonzero(hit)
    if idx.size == 0:
        return None
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))
