import argparse
import os
import sys

from .metrics import edge_time, period_average, ripple_pp, settle_time
from .wave import read_wave

US = 1e-6


def _positive(kind):
    def conv(s):
        v = kind(s)
        if not v > 0:
            raise argparse.ArgumentTypeError(f"must be > 0, got {s}")
        return v
    return conv


def _figure(name, value):
    print(f"{name} = {float(value)!r}")


def chop(a):
    """Residual input offset (signed, uV) and output ripple (mVpp), worst over the
    files and over the window ends in each (default: the record's end)."""
    residuals, ripples, lines = [], [], []
    for path in a.files:
        t, w = read_wave(path, ["vout"])
        for end in a.ends or [t[-1]]:
            avg = period_average(t, w["vout"], a.period, end, a.periods)
            pp = ripple_pp(t, w["vout"], a.period, end, a.periods)
            residuals.append(avg / a.gain / US)
            ripples.append(pp * 1e3)
            lines.append(f"# file {os.path.basename(path)}, window ending at {end / US:.6g} us: "
                         f"residual_uv={residuals[-1]:.6f}, ripple_mvpp={ripples[-1]:.6f}")
    print("\n".join(lines))      # only once every window has been read
    _figure("residual_uv", max(residuals, key=abs))
    _figure("ripple_mvpp", max(ripples))


def gain(a):
    """Differential gain from a +vin / -vin pair of runs."""
    avg = {}
    for f in (a.file_pos, a.file_neg):
        t, w = read_wave(f, ["vout", "vin"])
        avg[f] = [period_average(t, w[c], a.period, t[-1], a.periods)
                  for c in ("vout", "vin")]
    (op, ip), (on, in_) = avg[a.file_pos], avg[a.file_neg]
    if abs(ip - in_) < 1e-6:
        raise ValueError(f"input difference {ip - in_:.3g} V is below 1e-6 V")
    _figure("gain", (op - on) / (ip - in_))


def _wake_one(path, a):
    """Return (t_en, t_settle, t_ready or None, ready_gain) for one EN phase."""
    t, w = read_wave(path, ["vout", "vin", "ready", "en"])
    t_en = edge_time(t, w["en"], w["en"].max() / 2)
    if t_en is None:
        raise ValueError(f"{path}: en never rises")
    t_settle = settle_time(t, w["vout"], a.period, t_en, a.tol)
    t_ready = edge_time(t, w["ready"], w["ready"].max() / 2, after=t_en)
    why = None
    if w["ready"].max() <= 0 or t_ready is None:
        t_ready, why = None, "ready never rises after en"
    elif t_ready - t_en > a.limit_us * US:
        why = f"ready rises {(t_ready - t_en) / US:.6g} us after en (> {a.limit_us:g} us)"
    elif t_ready + a.period > t[-1]:
        why = "record ends less than one period after ready"
    if why:
        print(f"warning: {path}: {why}; ready_gain set to 0", file=sys.stderr)
        return t_en, t_settle, t_ready, 0.0
    vin = period_average(t, w["vin"], a.period, t_ready + a.period, 1)
    if abs(vin) < 1e-6:
        raise ValueError(f"{path}: average vin {vin:.3g} V after ready is below 1e-6 V")
    return t_en, t_settle, t_ready, period_average(
        t, w["vout"], a.period, t_ready + a.period, 1) / vin


def wake(a):
    """Worst settling time and ready-time gain over EN phases."""
    results = []
    for path in a.files:
        t_en, t_settle, t_ready, g = _wake_one(path, a)
        results.append((t_settle, g))
        tr = "none" if t_ready is None else f"{t_ready / US:.6f}"
        print(f"# file {os.path.basename(path)}: t_en_us={t_en / US:.6f}, "
              f"t_settle_us={t_settle / US:.6f}, t_ready_us={tr}, ready_gain={g:.6f}")
    _figure("t_settle_us", max(s for s, _ in results) / US)
    _figure("ready_gain", max((g for _, g in results), key=lambda g: abs(g - a.gain)))


def parser():
    p = argparse.ArgumentParser(prog="python3 -m meas", description="Figures from ngspice wrdata records of the tafbridge benches.")
    sub = p.add_subparsers(dest="cmd", required=True)

    def common(name, func, periods=True):
        s = sub.add_parser(name, help=func.__doc__, description=func.__doc__)
        s.set_defaults(func=func)
        s.add_argument("--period", type=_positive(float), default=5e-6,
                       help="chopper period in s (default 5e-6)")
        if periods:
            s.add_argument("--periods", type=_positive(int), default=4,
                           help="whole periods averaged at the record end (default 4)")
        return s

    s = common("chop", chop)
    s.add_argument("files", nargs="+", help="records of the chopped output")
    s.add_argument("--ends", type=_positive(float), nargs="+", metavar="T",
                   help="end times in s of the averaged windows in each record, one per clock "
                        "duty cycle (default: the record's end)")
    s.add_argument("--gain", type=_positive(float), default=100.0,
                   help="nominal gain to refer vout to the input (default 100)")
    s = common("gain", gain)
    s.add_argument("file_pos", help="run with the positive input")
    s.add_argument("file_neg", help="run with the negative input")
    s = common("wake", wake, periods=False)
    s.add_argument("files", nargs="+", help="one file per EN phase")
    s.add_argument("--limit-us", type=_positive(float), default=60.0,
                   help="latest acceptable ready after en, us (default 60)")
    s.add_argument("--gain", type=_positive(float), default=100.0,
                   help="nominal gain (default 100)")
    s.add_argument("--tol", type=_positive(float), default=0.01,
                   help="relative settling band (default 0.01)")
    return p


def main(argv=None):
    a = parser().parse_args(argv)
    try:
        a.func(a)
    except ValueError as e:          # includes WaveError
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
