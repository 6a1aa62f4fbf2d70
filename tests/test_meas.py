import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import (WaveError, edge_time, period_average, read_wave,  # noqa: E402
                  ripple_pp, settle_time, sliding_average)

CASES = ROOT / "tests" / "cases"
T = 5e-6                       # chopper period
US = 1e-6


# ---------------------------------------------------------------- helpers
def write_wrdata(path, t, cols):
    """Write like ngspice wrdata with wr_singlescale, wr_vecnames, numdgt=12."""
    names = ["time", *cols]
    lines = ["".join(f" {n:<19}" for n in names)]
    data = np.column_stack([t, *cols.values()])
    lines += ["".join(f"{v: .12e} " for v in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def grid(t0, t1, knots=(), seed=0):
    """Non-uniform grid on [t0, t1]: dense in the first quarter of each chopper
    period, sparse and jittered elsewhere, plus every knot of the waveform."""
    rng = np.random.default_rng(seed)
    pts, t = [t0], t0
    while t < t1:
        dense = ((t / T) % 1.0) < 0.25
        t += (T / 400 if dense else T / 50) * rng.uniform(0.3, 1.0)
        pts.append(t)
    g = np.unique(np.r_[pts, knots, t1])
    g = g[(g >= t0) & (g <= t1)]
    return g[np.r_[True, np.diff(g) > 1e-12]]        # no near-duplicate times


def tri(t, t_ref, amp):
    """Zero-mean triangle of pp `amp`, period T, 0 at t_ref + k*T:
    0 -> +amp/2 (T/4) -> -amp/2 (3T/4) -> 0 (T). Exact on grids holding knots."""
    ph = ((t - t_ref) / T) % 1.0
    return amp * np.interp(ph, [0, 0.25, 0.75, 1.0], [0, 0.5, -0.5, 0])


def tri_knots(t0, t1, t_ref):
    k = np.arange(math.floor((t0 - t_ref) / T) - 1, math.ceil((t1 - t_ref) / T) + 1)
    return (t_ref + np.add.outer(k, [0, 0.25, 0.75]) * T).ravel()


def run(*args):
    p = subprocess.run([sys.executable, "-m", "meas", *map(str, args)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p


def figures(p):
    """Parse `name = number` lines; every non-'#' stdout line must be one."""
    assert p.returncode == 0, p.stderr
    out = {}
    for line in p.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, eq, num = line.partition(" = ")
        assert eq and name.isidentifier(), line
        out[name] = float(num)
    return out


# ---------------------------------------------------------------- reader
def test_real_ngspice_format_sample():
    path = CASES / "meas_ngspice_wrdata.txt"
    t, w = read_wave(path)
    assert list(w) == ["vout", "vin", "ready", "en"]
    assert t[0] == 0 and t[-1] == pytest.approx(12e-6, rel=1e-12)
    assert w["vin"][-1] == pytest.approx(0.9) and w["en"][-1] == pytest.approx(1.2)
    assert np.all(np.diff(t) > 0) and np.ptp(np.diff(t)) > 0      # non-uniform
    # the test writer reproduces ngspice's header and number format exactly
    header = path.read_text().splitlines()[0]
    assert header == "".join(f" {n:<19}" for n in ["time", "vout", "vin", "ready", "en"])
    assert path.read_text().splitlines()[1] == "".join(
        f"{v: .12e} " for v in [t[0], w["vout"][0], w["vin"][0], 0.0, 0.0])


def test_live_ngspice_wrdata(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = (CASES / "meas_ngspice_wrdata.sp").read_text()
    (tmp_path / "d.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True,
                   timeout=120, check=True)
    t, w = read_wave(tmp_path / "meas_ngspice_wrdata.txt", ["vout", "en"])
    assert t[-1] == pytest.approx(12e-6) and w["en"].max() == pytest.approx(1.2)


def test_reader_accepts_multiscale_time_columns(tmp_path):
    p = tmp_path / "m.txt"
    t = np.array([0.0, 1e-6, 3e-6])
    p.write_text(" time v(a) time v(b)\n" + "".join(
        f"{x: .12e} {x * 2: .12e} {x: .12e} {x * 3: .12e}\n" for x in t))
    tt, w = read_wave(p, ["v(a)", "v(b)"])
    assert np.allclose(w["v(b)"], 3 * tt)


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" time vout\n", "0 data point"),
    (" time vout\n 0.0 1.0\n", "1 data point"),
    (" 0.0 1.0\n 1e-6 2.0\n", "header"),
    (" time vout\n 0.0 1.0\n 1e-6 abc\n 2e-6 1.0\n", "non-numeric"),
    (" time vout\n 0.0 1.0\n 1e-6 nan\n 2e-6 1.0\n", "non-numeric"),
    (" time vout\n 0.0 1.0\n 1e-6 2.0\n 2e-6\n", "truncated"),
    (" time vout\n 0.0 1.0\n 1e-6 2.0\n 2e-6 1.0 7.0\n", "fields"),
    (" time vout\n 0.0 1.0\n 2e-6 2.0\n 1e-6 1.0\n", "does not increase"),
    (" time vout\n 0.0 1.0\n 1e-6 2.0\n 1e-6 1.0\n", "does not increase"),
])
def test_reader_rejects(tmp_path, text, match):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(WaveError, match=match):
        read_wave(p)


def test_reader_missing_file_column_window(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wave(tmp_path / "nope.txt")
    p = write_wrdata(tmp_path / "w.txt", np.array([0, 1e-6, 2e-6]), {"vin": np.zeros(3)})
    with pytest.raises(WaveError, match="missing column.*vout"):
        read_wave(p, ["vout", "vin"])
    with pytest.raises(WaveError, match="not covered"):
        read_wave(p, window=(-1e-6, 1e-6))
    with pytest.raises(WaveError, match="not covered"):
        read_wave(p, window=(0.5e-6, 2.5e-6))
    t, w = read_wave(p, ["vin"], window=(0, 2e-6))
    assert list(w) == ["vin"]


# ---------------------------------------------------------------- metrics
def test_period_average_is_time_integral():
    # y = 1 on a densely sampled first half, 3 on a sparse second half
    t = np.r_[np.linspace(0, 0.5, 101), np.linspace(0.5001, 1, 3)]
    y = np.where(t <= 0.5, 1.0, 3.0)
    exact = (0.5 * 1 + 0.0001 * 2 + 0.4999 * 3) / 1.0
    assert period_average(t, y, 1.0, 1.0, 1) == pytest.approx(exact, rel=1e-12)
    assert abs(np.mean(y) - exact) > 0.5               # a plain mean is wrong
    # window edges between samples: y = t, average over [0.2, 0.7] = 0.45
    t = np.array([0.0, 0.13, 0.61, 0.9, 1.0])
    assert period_average(t, t, 0.25, 0.7, 2) == pytest.approx(0.45, rel=1e-12)
    with pytest.raises(ValueError, match="not covered"):
        period_average(t, t, 0.3, 1.0, 4)


def test_ripple_pp_uses_window_edges():
    t = np.array([0.0, 0.1, 1.9, 2.0])            # samples straddle the edges
    y = 5.0 * t                                   # ramp: pp in [0.5, 1.5] = 5.0
    assert ripple_pp(t, y, 1.0, 1.5, 1) == pytest.approx(5.0, rel=1e-12)
    y3 = np.array([0.0, 1.0, -3.0, 0.0])         # y(1.0) = -1 by interpolation
    assert ripple_pp(t, y3, 1.0, 1.0, 1) == pytest.approx(2.0, rel=1e-12)
    assert ripple_pp(t, y3, 1.0, 2.0, 1) == pytest.approx(3.0, rel=1e-12)
    assert ripple_pp(t, y3, 1.0, 2.0, 2) == pytest.approx(3.0, rel=1e-12)


def test_edge_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 1.0, 0.0])
    assert edge_time(t, y, 0.5) == pytest.approx(0.5)
    assert edge_time(t, y, 0.5, after=0.6) == pytest.approx(2.5)
    assert edge_time(t, y, 0.5, after=2.7) is None          # already high
    assert edge_time(t, y, 0.5, after=0.6, rising=False) == pytest.approx(1.5)
    assert edge_time(t, y, 0.25, after=3.5, rising=False) == pytest.approx(4.75)
    assert edge_time(t, y, 2.0) is None


def test_sliding_average_of_ramp():
    t = grid(0, 4 * T, seed=3)
    ts, ys = sliding_average(t, 2.0 * t, T)
    assert ts[0] >= T and ts[-1] == t[-1]
    assert np.allclose(ys, 2.0 * (ts - T / 2), rtol=0, atol=1e-15)  # lags T/2


def step_wave(vf, tau, t_s, t_end, amp=20e-3, seed=1):
    """First-order step to vf at t_s with tau, plus a 20 mVpp triangle ripple."""
    t = grid(0, t_end, np.r_[tri_knots(0, t_end, 0.37 * T), t_s], seed)
    x = np.clip(t - t_s, 0, None)
    return t, vf * (1 - np.exp(-x / tau)) + tri(t, 0.37 * T, amp)


def expected_settle(vf, tau, t_s, t_end, tol, final_periods=2):
    """Exact settled time of the one-period sliding average of the step above.
    ys(t) = vf*(1 - c*exp(-(t-t_s)/tau)), c = (tau/T)(e^{T/tau} - 1) (~e^{T/2tau}:
    the 'plus half a period'); final = vf*r over the last final_periods periods."""
    n = final_periods
    r = 1 - tau / (n * T) * (math.exp(-(t_end - n * T - t_s) / tau)
                             - math.exp(-(t_end - t_s) / tau))
    c = tau / T * (math.exp(T / tau) - 1)
    return tau * math.log(c / (tol * r + 1 - r))      # |ys - final| = tol*|final|


@pytest.mark.parametrize("vf", [0.5, -0.3])
def test_settle_time_known_answer(vf):
    tau, t_s, t_end = 8 * US, 12.3 * US, 102.3 * US
    t, y = step_wave(vf, tau, t_s, t_end)
    want = expected_settle(vf, tau, t_s, t_end, 0.01)
    # endless record: tau*ln(1/tol) + T/2, plus T^2/(24 tau) (ln c = T/2tau + (T/tau)^2/24 ...)
    assert expected_settle(vf, tau, t_s, math.inf, 0.01) == pytest.approx(tau * math.log(100) + T / 2 + T**2 / (24 * tau), abs=5e-9)
    assert settle_time(t, y, T, t_s, 0.01) == pytest.approx(want, abs=2e-9)
    assert settle_time(t, y, T, t_s, 0.05) == pytest.approx(
        expected_settle(vf, tau, t_s, t_end, 0.05), abs=2e-9)


def test_settle_time_already_settled_and_not_settled():
    t = grid(0, 30 * US, tri_knots(0, 30 * US, 0.1 * US), seed=4)
    y = 1.0 + tri(t, 0.1 * US, 20e-3)
    assert settle_time(t, y, T, 0.0) == pytest.approx(T, abs=1e-12)
    assert settle_time(t, y, T, 3.2 * US) == pytest.approx(T, abs=1e-12)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, y + np.where(t > 27 * US, 0.1, 0.0), T, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, y + t / (30 * US), T, 0.0)        # still ramping


# ---------------------------------------------------------------- chop
def chop_wave(t_end, dc, amps, ramp=50e-3, seed=2):
    """DC level dc in the last 4 periods (a steep ramp before), plus a
    triangle aligned to t_end with pp amps[k] in period k (k=0 last), 10 mVpp
    before that."""
    t_w = t_end - 4 * T
    t = grid(0, t_end, np.r_[tri_knots(0, t_end, t_end), t_w], seed)
    k = np.clip(np.floor((t_end - t) / T).astype(int), 0, None)
    amp = np.where(k < 4, np.take(amps, np.minimum(k, 3)), 10e-3)
    return t, dc + ramp * np.clip(t_w - t, 0, None) / T + tri(t, t_end, 1.0) * amp


def test_chop_known_answer(tmp_path):
    t_end = 10.3 * T
    t, v = chop_wave(t_end, -2.5e-3, [3e-3, 4e-3, 3.5e-3, 2e-3])
    f = write_wrdata(tmp_path / "c.txt", t, {"vout": v, "vin": 0 * t})
    assert abs(np.mean(v[t >= t_end - 4 * T]) - -2.5e-3) > 1e-5   # grid is biased
    got = figures(run("chop", f, "--period", "5e-6", "--periods", "4", "--gain", "100"))
    assert got == {"residual_uv": pytest.approx(-25.0, abs=1e-6),
                   "ripple_mvpp": pytest.approx(4.0, abs=1e-6)}
    # the same figures from the library, and a half-period shift is visibly off
    assert period_average(t, v, T, t_end, 4) == pytest.approx(-2.5e-3, abs=1e-12)
    assert abs(period_average(t, v, T, t_end - T / 2, 4) - -2.5e-3) > 1e-4
    assert ripple_pp(t, v, T, t_end - T / 2, 4) != pytest.approx(4e-3, abs=1e-5)


def test_chop_positive_and_short_record(tmp_path):
    t, v = chop_wave(7.7 * T, 1.7e-3, [1e-3, 1e-3, 6e-3, 1e-3], seed=5)
    f = write_wrdata(tmp_path / "c.txt", t, {"vout": v})
    got = figures(run("chop", f, "--period", "5e-6", "--periods", "4", "--gain", "50"))
    assert got["residual_uv"] == pytest.approx(34.0, abs=1e-6)
    assert got["ripple_mvpp"] == pytest.approx(6.0, abs=1e-6)
    p = run("chop", f, "--period", "5e-6", "--periods", "8")        # 7.7 periods
    assert p.returncode != 0 and "not covered" in p.stderr and p.stdout == ""


def test_chop_worst_of_two_duty_cycles(tmp_path):
    ta, va = chop_wave(10.3 * T, -0.4e-3, [2e-3, 2e-3, 2e-3, 2e-3], seed=3)
    tb, vb = chop_wave(10.3 * T, 0.3e-3, [5e-3, 1e-3, 1e-3, 1e-3], seed=4)
    fa = write_wrdata(tmp_path / "a.txt", ta, {"vout": va})
    fb = write_wrdata(tmp_path / "b.txt", tb, {"vout": vb})
    for files in ((fa, fb), (fb, fa)):
        got = figures(run("chop", *files, "--period", "5e-6", "--periods", "4", "--gain", "100"))
        assert got == {"residual_uv": pytest.approx(-4.0, abs=1e-6),
                       "ripple_mvpp": pytest.approx(5.0, abs=1e-6)}


def test_chop_two_windows_in_one_record(tmp_path):
    # duty cycle A up to 10.3 periods, then B for 6 more in the same record
    ta, va = chop_wave(10.3 * T, -0.4e-3, [2e-3, 2e-3, 2e-3, 2e-3], seed=3)
    tb, vb = chop_wave(6 * T, 0.3e-3, [1e-3, 5e-3, 1e-3, 1e-3], ramp=1e-3, seed=4)
    keep = tb > 0
    t = np.r_[ta, ta[-1] + tb[keep]]
    v = np.r_[va, vb[keep]]
    f = write_wrdata(tmp_path / "c.txt", t, {"vout": v})
    ends = [10.3 * T, 16.3 * T]
    for order in (ends, ends[::-1]):
        got = figures(run("chop", f, "--period", "5e-6", "--periods", "4", "--gain", "100",
                          "--ends", *order))
        assert got == {"residual_uv": pytest.approx(-4.0, abs=1e-6),
                       "ripple_mvpp": pytest.approx(5.0, abs=1e-6)}
    # the record's end alone sees only B
    got = figures(run("chop", f, "--period", "5e-6", "--periods", "4", "--gain", "100"))
    assert got == {"residual_uv": pytest.approx(3.0, abs=1e-6),
                   "ripple_mvpp": pytest.approx(5.0, abs=1e-6)}
    # a window past the record (which ends at 81.5 us) fails, even beside a valid one
    p = run("chop", f, "--period", "5e-6", "--ends", "51.5e-6", "90e-6")
    assert p.returncode != 0 and "not covered" in p.stderr and p.stdout == ""


# ---------------------------------------------------------------- gain
def gain_file(path, g, vin, t_end, seed):
    """vout = g*vin + 30 mV offset + 10 mVpp ripple in the last 4 periods;
    a large start-up ramp before them."""
    t_w = t_end - 4 * T
    t = grid(0, t_end, np.r_[tri_knots(0, t_end, 0.2 * T), t_w], seed)
    vout = g * vin + 30e-3 + tri(t, 0.2 * T, 10e-3) + 0.2 * np.clip(t_w - t, 0, None) / T
    return write_wrdata(path, t, {"vout": vout, "vin": vin + 0 * t})


def test_gain_pair(tmp_path):
    pos = gain_file(tmp_path / "p.txt", 100.3, 5e-3, 9.6 * T, 6)
    neg = gain_file(tmp_path / "n.txt", 100.3, -5e-3, 8.1 * T, 7)
    args = ("--period", "5e-6", "--periods", "4")
    assert figures(run("gain", pos, neg, *args)) == {"gain": pytest.approx(100.3, rel=1e-9)}
    assert figures(run("gain", neg, pos, *args)) == {"gain": pytest.approx(100.3, rel=1e-9)}
    # inverted output polarity (outp/outn swapped) gives a negative gain
    ipos = gain_file(tmp_path / "ip.txt", -100.3, 5e-3, 9.6 * T, 6)
    ineg = gain_file(tmp_path / "in.txt", -100.3, -5e-3, 8.1 * T, 7)
    assert figures(run("gain", ipos, ineg, *args)) == {"gain": pytest.approx(-100.3, rel=1e-9)}


def test_gain_tiny_input_fails(tmp_path):
    pos = gain_file(tmp_path / "p.txt", 100.0, 2e-7, 6 * T, 8)
    neg = gain_file(tmp_path / "n.txt", 100.0, -2e-7, 6 * T, 9)
    p = run("gain", pos, neg, "--period", "5e-6", "--periods", "4")
    assert p.returncode != 0 and "below 1e-6 V" in p.stderr and p.stdout == ""


# ---------------------------------------------------------------- wake
def wake_file(path, tau, g, t_ready, vin=5e-3, t_en=10 * US, t_end=130 * US,
              seed=10, glitch=False):
    """en rises at t_en, vout = g*vin*(1 - exp(-(t-t_en)/tau)) + 15 mVpp ripple
    after en, ready rises at t_ready (None: never). Edges are 10 ns ramps
    centred on the nominal time (half-max crossing = nominal time)."""
    e = 5e-9
    knots = [t_en - e, t_en + e]
    if t_ready is not None:
        knots += [t_ready - e, t_ready + e]
    t = grid(0, t_end, np.r_[tri_knots(t_en, t_end, t_en), knots], seed)
    en = np.interp(t, [t_en - e, t_en + e], [0, 1.2])
    ready = 0 * t if t_ready is None else np.interp(t, [t_ready - e, t_ready + e], [0, 1.2])
    if glitch:                                   # stale ready pulse before en
        ready = ready + np.interp(t, [2 * US, 2.01 * US, 4 * US, 4.01 * US], [0, 1.2, 1.2, 0])
    x = np.clip(t - t_en, 0, None)
    vout = g * vin * (1 - np.exp(-x / tau)) + np.where(t >= t_en, tri(t, t_en, 15e-3), 0)
    write_wrdata(path, t, {"vout": vout, "vin": vin + 0 * t, "ready": ready, "en": en})
    settle = expected_settle(g * vin, tau, t_en, t_end, 0.01)
    rg = 0.0 if t_ready is None else \
        g * (1 - tau / T * math.exp(-(t_ready - t_en) / tau) * (1 - math.exp(-T / tau)))
    return path, settle, rg


WAKE = ("--period", "5e-6", "--limit-us", "60", "--gain", "100", "--tol", "0.01")


@pytest.mark.parametrize("case", ["a_worse", "b_worse", "mixed"])
@pytest.mark.parametrize("order", [1, -1])
def test_wake_worst_of(tmp_path, case, order):
    if case == "a_worse":   # a: slower and furthest ABOVE nominal (min() would miss)
        a = wake_file(tmp_path / "wake_a.txt", 9 * US, 107.0, 60 * US, seed=11, glitch=True)
        b = wake_file(tmp_path / "wake_b.txt", 6 * US, 100.0, 30 * US, seed=12)
        worst = a
    elif case == "b_worse":  # b: slower and furthest BELOW nominal (max() would miss)
        a = wake_file(tmp_path / "wake_a.txt", 5 * US, 100.0, 50 * US, seed=13)
        b = wake_file(tmp_path / "wake_b.txt", 10 * US, 100.0, 25 * US, seed=14, glitch=True)
        worst = b
    else:                   # a settles slower, b has the worse gain: pick each
        a = wake_file(tmp_path / "wake_a.txt", 10 * US, 100.0, 55 * US, seed=15)
        b = wake_file(tmp_path / "wake_b.txt", 5 * US, 93.0, 40 * US, seed=16)
        worst = (None, a[1], b[2])
    assert abs(a[2] - b[2]) > 2 and abs(a[1] - b[1]) > 3 * US
    p = run("wake", *[f[0] for f in (a, b)[::order]], *WAKE)
    got = figures(p)
    assert got == {"t_settle_us": pytest.approx(worst[1] / US, abs=2e-3),
                   "ready_gain": pytest.approx(worst[2], rel=1e-6)}
    info = [ln for ln in p.stdout.splitlines() if ln.startswith("# file ")]
    assert len(info) == 2 and "wake_a.txt" in p.stdout and "wake_b.txt" in p.stdout
    assert "t_en_us=10.000000" in info[0]


@pytest.mark.parametrize("t_ready, extra, why", [
    (None, (), "never rises"),
    (75 * US, (), "after en"),                            # 65 us > 60 us limit
    (127 * US, ("--limit-us", "200"), "record ends"),     # window past the end
])
def test_wake_ready_gain_zero(tmp_path, t_ready, extra, why):
    good = wake_file(tmp_path / "wake_a.txt", 6 * US, 100.0, 30 * US, seed=15)
    bad = wake_file(tmp_path / "wake_b.txt", 6 * US, 100.0, t_ready, seed=16)
    for files in ([good[0], bad[0]], [bad[0], good[0]]):
        p = run("wake", *files, *WAKE, *extra)
        got = figures(p)
        assert got["ready_gain"] == 0.0 and why in p.stderr
        assert got["t_settle_us"] == pytest.approx(
            max(good[1], bad[1]) / US, abs=2e-3)
        if t_ready is None:
            assert "t_ready_us=none" in p.stdout


def test_wake_limit_counts_from_en(tmp_path):
    kw = dict(t_en=30 * US, t_end=160 * US)
    ok = wake_file(tmp_path / "ok.txt", 6 * US, 100.0, 85 * US, **kw)      # 55 us
    late = wake_file(tmp_path / "late.txt", 6 * US, 100.0, 95 * US, **kw)  # 65 us
    got = figures(run("wake", ok[0], *WAKE))
    assert got["ready_gain"] == pytest.approx(ok[2], rel=1e-6) and ok[2] > 99
    assert got["t_settle_us"] == pytest.approx(ok[1] / US, abs=2e-3)
    assert figures(run("wake", late[0], *WAKE))["ready_gain"] == 0.0


def test_wake_not_settled_fails(tmp_path):
    f, _, _ = wake_file(tmp_path / "w.txt", 40 * US, 100.0, 30 * US, t_end=60 * US)
    p = run("wake", f, *WAKE)
    assert p.returncode != 0 and "not settled" in p.stderr


# ---------------------------------------------------------------- CLI errors
def test_cli_errors_exit_nonzero(tmp_path):
    t = grid(0, 6 * T, seed=20)
    good = write_wrdata(tmp_path / "ok.txt", t, {"vout": 0 * t + 1e-3, "vin": 0 * t})
    lines = good.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:50] + [lines[50].replace("e-", "x-", 1)] + lines[51:]))
    truncated = tmp_path / "trunc.txt"
    truncated.write_text("\n".join(lines[:-1] + [lines[-1][:30]]))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    cases = [
        (("chop", tmp_path / "missing.txt"), "no such file"),
        (("wake", good), "missing column"),                       # no ready/en
        (("gain", good, tmp_path / "missing.txt"), "no such file"),
        (("chop", garbled), "line 51"),
        (("chop", truncated), "truncated"),
        (("chop", empty), "empty"),
        (("gain", empty, good), "empty"),
    ]
    for args, msg in cases:
        p = run(*args)
        assert p.returncode != 0, args
        assert msg in p.stderr and p.stdout == "", (args, p.stderr)
    assert figures(run("chop", good))["residual_uv"] == pytest.approx(10.0, abs=1e-6)
    assert run("chop", good, "--period", "-5e-6").returncode != 0
