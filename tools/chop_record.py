import argparse
import math
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from run_time import RecordError, read_cpu_minutes

BENCH = "chop"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# ngspice's words for a run that stopped: a collapsed step, an aborted analysis or an error line
STOPPED = re.compile(r"^(?:.*timestep too small.*|.*simulation\(s\) aborted.*|\s*error\b.*)$",
                     re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Figure:
    name: str
    title: str
    unit: str
    limit: float
    stretch: float
    signed: bool  # judged by magnitude, worst kept with its sign


FIGURES = (Figure("residual_uv", "Residual offset", "uV", 30.0, 10.0, True),
           Figure("ripple_mvpp", "Ripple", "mV", 100.0, 40.0, False))


@dataclass
class Corner:
    name: str
    seeds: int
    values: dict = field(default_factory=dict)  # figure name -> {seed: value}
    failed: dict = field(default_factory=dict)  # seed -> reason


# READING THE RUN

def read_figure(text, name):
    """The one value printed as 'name = number', or the reason there is none."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        return None, f"{name} printed {len(found)} times, not once"
    if not NUMBER.fullmatch(found[0]) or not math.isfinite(float(found[0])):
        return None, f"{name} = {found[0]!r} is not a number"
    return float(found[0]), None


def read_seed(folder):
    """Both figures of one run, or the reason the run gave none."""
    if not folder.is_dir():
        return None, "no run folder"
    log = folder / "run.log"
    if not log.is_file():
        return None, "no run.log"
    stopped = STOPPED.search(log.read_text(errors="replace"))
    if stopped:
        return None, f"ngspice: {' '.join(stopped[0].split())}"
    post = folder / "post.log"
    if not post.is_file():
        return None, "no post.log"
    text = post.read_text(errors="replace")
    values, reasons = {}, []
    for figure in FIGURES:
        value, reason = read_figure(text, figure.name)
        if reason:
            reasons.append(reason)
        values[figure.name] = value
    if reasons:
        return None, "; ".join(reasons)
    return values, None


def read_corner(run, corner, seeds):
    bench = Path(run) / "spec" / BENCH
    record = Corner(corner, seeds, {f.name: {} for f in FIGURES})
    for seed in range(1, seeds + 1):
        values, reason = read_seed(bench / f"{corner}_sample_{seed}")
        if reason:
            record.failed[seed] = reason
            continue
        for name, value in values.items():
            record.values[name][seed] = value
    return record


# STATISTICS

def worst(values, signed):
    """Seed and value of the largest magnitude (signed) or the largest value, lowest seed on a tie."""
    key = (lambda item: (abs(item[1]), -item[0])) if signed else (lambda item: (item[1], -item[0]))
    return max(values.items(), key=key)


def over(values, bound, signed):
    return sum(1 for v in values.values() if (abs(v) if signed else v) > bound)


def summary(values, figure):
    if not values:
        return None
    data = list(values.values())
    seed, value = worst(values, figure.signed)
    return {"runs": len(data), "mean": statistics.mean(data),
            "sigma": statistics.stdev(data) if len(data) > 1 else float("nan"),
            "worst": value, "worst_seed": seed,
            "over_limit": over(values, figure.limit, figure.signed),
            "over_stretch": over(values, figure.stretch, figure.signed)}


# WRITING THE RECORD

def wrap(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def bounds_text(figure):
    what = f"{figure.title.lower()} magnitude" if figure.signed else figure.title.lower()
    return f"{what} over {figure.limit:g} {figure.unit} (stretch: over {figure.stretch:g} {figure.unit})"


def render(corners, commit, command, cpu_minutes):
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    seeds = corners[0].seeds
    cpu = "CPU time not measured" if cpu_minutes is None else f"{cpu_minutes:.1f} CPU-minutes"
    lines = []
    for corner in corners:
        for figure in FIGURES:
            s = summary(corner.values[figure.name], figure)
            cells = [corner.name, f"{figure.title} ({figure.unit})", str(corner.seeds),
                     str(len(corner.failed))]
            if s is None:
                cells += ["no result"] * 5
            else:
                cells += [f"{s['mean']:.3f}", f"{s['sigma']:.3f}",
                          f"{s['worst']:.3f} (seed {s['worst_seed']})",
                          str(s["over_limit"]), str(s["over_stretch"])]
            lines.append("   * - " + "\n     - ".join(cells))
    table = "\n".join(lines)

    failures = [f"- {corner.name}, seed {seed}: {reason}"
                for corner in corners for seed, reason in sorted(corner.failed.items())]
    if failures:
        failed = (wrap("Runs with no figure (not converged, stopped or unreadable). They are left out "
                       "of the statistics above and fail the target:") + "\n\n" + "\n".join(failures))
    else:
        failed = "Every run printed both figures."

    limits = " and ".join(bounds_text(f) for f in FIGURES)
    names = " and ".join(c.name for c in corners)
    title = f"Chopper residual and ripple over {seeds} seeds"
    about = wrap(f"The chop bench (choppers running, bridge balanced, CLK duty cycle at 49.8% and then "
                 f"50.2%) at {names} on seeds 1 to {seeds}, with the first stage extracted from its GDS "
                 f"and the other blocks on their schematics. Each run prints the worse of its two "
                 f"duty-cycle windows: the residual offset referred to the input (signed, the larger "
                 f"magnitude) and the output ripple peak to peak. The statistics are taken over the runs "
                 f"that printed both figures, and the sign-off rows' bounds are counted per seed: {limits}.")
    run = wrap(f"Run on {date} at commit {commit}, {cpu}:")
    return f""".. Generated by make chop100 (tools/chop_record.py); rerun it rather than edit this file.

{title}
{"=" * len(title)}

{about}

{run}
``{command}``

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Seeds run
     - Failed
     - Mean
     - Sigma
     - Worst
     - Over limit
     - Over stretch
{table}

{failed}
"""


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 tools/chop_record.py")
    p.add_argument("run", help="the signoff sim folder of the chop bench")
    p.add_argument("--corners", nargs="+", required=True)
    p.add_argument("--samples", type=int, required=True)
    p.add_argument("--commit", required=True)
    p.add_argument("--command", required=True)
    p.add_argument("--time", help="file with the run's user and system seconds")
    p.add_argument("--out", required=True, help="the record, in reStructuredText")
    a = p.parse_args(argv)
    if a.samples < 2:
        print(f"chop_record: {a.samples} seeds: a sigma needs two or more", file=sys.stderr)
        return 1
    corners = [read_corner(a.run, corner, a.samples) for corner in a.corners]

    # The record is still written without its CPU time, which then fails the target.
    try:
        cpu_minutes, time_error = read_cpu_minutes(a.time), None
    except RecordError as error:
        cpu_minutes, time_error = None, error
    Path(a.out).write_text(render(corners, a.commit, a.command, cpu_minutes))

    failed = sum(len(c.failed) for c in corners)
    print(f"wrote {a.out}: {failed} of {a.samples * len(corners)} runs without figures")
    for corner in corners:
        for seed, reason in sorted(corner.failed.items()):
            print(f"chop_record: {corner.name} seed {seed}: {reason}", file=sys.stderr)
    if time_error:
        print(f"chop_record: {time_error}", file=sys.stderr)
    return 1 if failed or time_error else 0


if __name__ == "__main__":
    sys.exit(main())
