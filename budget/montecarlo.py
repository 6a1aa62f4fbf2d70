import argparse
import csv
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .layouts import Layout, interdigitated
from .mismatch import PELGROM_HV_PMOS, pair_sigma

UNIT_W = 75.0  # um
UNIT_L = 1.0  # um
UNIT_COUNTS = (1, 2, 4, 8, 16)
DESIGN_UNITS = 8  # a device in pairs A and B

# At lc = 1e-6 um the closed form is within 1e-6 of the Pelgrom law, and it converges linearly in lc.
LC_LIMIT = 1e-6  # um

BENCH = "pair_mc"
CONFIG = "budget/montecarlo.toml"
DOC = "doc/budget_monte_carlo.rst"
MISS_Z = 2.0

# Raw offset terms other than pairs A and B, input-referred, from the architecture's Raw offset section
SINKS_MV = 0.2
OTHERS_MV = 0.15
SPEC_MV = 0.8
TARGET_MV = 0.45

SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MonteCarloError(ValueError):
    pass


def figure_name(units):
    return f"vos{units}_mv"


def row_name(units):
    return f"pair_units_{units}"


# READING THE RUN

def read_samples(run_dir, samples, units=UNIT_COUNTS):
    """Signed offsets in mV against unit count, one value a seed, from the runs' logs.

    Every seed from 1 to samples must have run and printed every figure exactly once. A run that
    failed or printed garbage raises, because dropping it would bias the sigma.
    """
    bench_dir = Path(run_dir) / "spec" / BENCH
    if not bench_dir.is_dir():
        raise MonteCarloError(f"{bench_dir} does not exist: run {CONFIG} first")

    folders = {}
    for folder in bench_dir.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if match:
            folders[int(match[1])] = folder
    expected = set(range(1, samples + 1))
    if set(folders) != expected:
        missing = sorted(expected - set(folders))[:5]
        extra = sorted(set(folders) - expected)[:5]
        raise MonteCarloError(f"{bench_dir} holds {len(folders)} tt samples, not seeds 1 to {samples}"
                              f" (missing {missing}, unexpected {extra})")

    values = {n: np.empty(samples) for n in units}
    for seed, folder in sorted(folders.items()):
        log = folder / "run.log"
        if not log.is_file():
            raise MonteCarloError(f"{log} is missing")
        text = log.read_text(errors="replace")
        for n in units:
            found = re.findall(rf"^{figure_name(n)} = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise MonteCarloError(f"{log} prints {figure_name(n)} {len(found)} times, not once")
            if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
                raise MonteCarloError(f"{log}: {figure_name(n)} = {found[0]!r} is not a number")
            values[n][seed - 1] = float(found[0])
    return values


def read_tool_sigmas(run_dir):
    """The rows' sigmas as signoff computed them, from spec/values.csv."""
    path = Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    sigmas = {}
    for row in rows:
        try:
            sigmas[row["row"]] = (float(row["value"]), row["where"])
        except (KeyError, TypeError, ValueError) as error:
            raise MonteCarloError(f"{path} is garbled: {error}") from error
    return sigmas


def check_against_tool(values, tool_sigmas):
    """Our sigma of each unit count must equal the one signoff reports for its row."""
    samples = len(next(iter(values.values())))
    for n, offsets in values.items():
        name = row_name(n)
        if name not in tool_sigmas:
            raise MonteCarloError(f"signoff reports no row {name}")
        sigma, where = tool_sigmas[name]
        if f"sigma of {samples} samples" not in where:
            raise MonteCarloError(f"row {name} is {where!r}, not the sigma of {samples} samples")
        ours = float(np.std(offsets, ddof=1))
        if not math.isclose(ours, sigma, rel_tol=1e-6):
            raise MonteCarloError(f"row {name}: signoff gives {sigma:.6g} mV, the logs {ours:.6g} mV")


# COMPARISON

def closed_form(units, pelgrom=PELGROM_HV_PMOS):
    """The tool's pair sigma in mV for units of UNIT_W x UNIT_L a device, as lc goes to zero."""
    first, second = Layout(tuple(interdigitated(units)), UNIT_W, UNIT_L).devices()
    return pair_sigma(first, second, LC_LIMIT, pelgrom)


def sigma_error(sigma, samples):
    """Standard error of a sample sigma of normal data."""
    return sigma / math.sqrt(2.0 * (samples - 1))


@dataclass
class Row:
    units: int
    closed: float  # mV, tool at lc -> 0
    per_unit: float  # mV, the per-instance term at this unit count
    predicted: float  # mV
    predicted_error: float  # mV
    measured: float  # mV
    measured_error: float  # mV
    z: float  # difference over its combined standard error

    @property
    def area(self):
        return self.units * UNIT_W * UNIT_L

    @property
    def fit(self):
        return self.units == 1

    @property
    def miss(self):
        return not self.fit and abs(self.z) > MISS_Z


def compare(values, pelgrom=PELGROM_HV_PMOS):
    """Closed form plus the one-unit run's excess variance over N, against each unit count's sigma.

    The one-unit run sets the per-unit term, so its own row agrees by construction. Elsewhere the
    prediction's error follows from the one-unit sigma's. Every pair is made of its own instances,
    which draw independently, so the two errors add in quadrature.
    """
    if 1 not in values:
        raise MonteCarloError("the one-unit run is missing; it sets the per-unit term")
    samples = {len(v) for v in values.values()}
    if len(samples) != 1 or min(samples) < 3:
        raise MonteCarloError(f"unit counts hold different or too few samples: {sorted(samples)}")
    samples = samples.pop()

    one = float(np.std(values[1], ddof=1))
    one_error = sigma_error(one, samples)
    excess = one**2 - closed_form(1, pelgrom) ** 2  # mV^2 a unit

    rows = []
    for n in sorted(values):
        closed = closed_form(n, pelgrom)
        predicted_var = closed**2 + excess / n
        if not predicted_var > 0.0:
            raise MonteCarloError(f"predicted variance {predicted_var} at {n} units")
        predicted = math.sqrt(predicted_var)
        predicted_error = one * one_error / (n * predicted)
        measured = float(np.std(values[n], ddof=1))
        measured_error = sigma_error(measured, samples)
        if n == 1:
            z = 0.0
        else:
            z = (measured - predicted) / math.hypot(predicted_error, measured_error)
        rows.append(Row(n, closed, math.copysign(math.sqrt(abs(excess) / n), excess),
                        predicted, predicted_error, measured, measured_error, z))
    return rows


@dataclass
class Budget:
    pair: float
    pair_error: float
    total: float
    total_error: float


def raw_offset_budget(rows, units=DESIGN_UNITS):
    design = next((r for r in rows if r.units == units), None)
    if design is None:
        raise MonteCarloError(f"no run of {units} units, the design's pairs")
    pair = design.measured
    total = math.sqrt(2 * pair**2 + SINKS_MV**2 + OTHERS_MV**2)
    return Budget(pair, design.measured_error, total, 2 * pair * design.measured_error / total)


# DOCUMENT

def _fill(text, indent=""):
    return textwrap.fill(text, width=100, subsequent_indent=indent, break_on_hyphens=False)


def _table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * w for w in widths)
    def line(cells):
        return " ".join(cell.ljust(w) for cell, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, lines), rule])


def _verdict(row):
    if row.fit:
        return "fit point"
    return "miss" if row.miss else "agrees"


def render(rows, budget, samples, run_dir, cpu_minutes=None, pelgrom=PELGROM_HV_PMOS):
    area_rows = [[str(r.units), f"{r.area:g}", f"{r.closed:.3f}", f"{r.per_unit:.3f}",
                  f"{r.predicted:.3f} ± {r.predicted_error:.3f}",
                  f"{r.measured:.3f} ± {r.measured_error:.3f}",
                  f"{r.measured / r.closed:.3f}", f"{r.z:+.2f}", _verdict(r)]
                 for r in rows]
    area_table = _table(["Units", "um2", "Closed form", "Per-unit term", "Predicted", "Monte Carlo",
                         "MC / closed", "z", "Result"], area_rows)

    misses = [r for r in rows if r.miss]
    if misses:
        miss_text = ("The prediction missed the Monte Carlo sigma by more than two standard errors at "
                     + ", ".join(f"{r.units} units ({r.measured:.3f} mV measured, {r.predicted:.3f} mV "
                                 f"predicted, z = {r.z:+.2f})" for r in misses)
                     + ". The area law with a per-unit term does not hold there, and the raw offset "
                     "budget below rests on the measured sigma, not on the prediction.")
    else:
        miss_text = ("Every unit count lies within two standard errors of the prediction, so the "
                     "closed form plus a per-unit term describes the kit's mismatch for separate "
                     "units within the resolution of this run.")

    budget_rows = [
        ["pair A, 8 units a device", f"{budget.pair:.3f} ± {budget.pair_error:.3f}", "Monte Carlo, 8 units"],
        ["pair B, 8 units a device", f"{budget.pair:.3f} ± {budget.pair_error:.3f}", "as pair A"],
        ["NMOS sinks", f"{SINKS_MV:.2f}", "architecture estimate"],
        ["top sources, cascodes, second stage, CMFB", f"{OTHERS_MV:.2f}", "architecture estimate"],
        ["total (root sum of squares)", f"{budget.total:.3f} ± {budget.total_error:.3f}", ""],
    ]
    budget_table = _table(["Source", "Sigma (mV)", "From"], budget_rows)
    against_target = "meets" if budget.total <= TARGET_MV else "exceeds"
    against_spec = "meets" if budget.total <= SPEC_MV else "exceeds"

    when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    generated = f"- Generated on {when} from {run_dir}."
    if cpu_minutes is not None:
        generated += (f" The simulations took {cpu_minutes:.1f} CPU-minutes (user and system time "
                      f"of ``signoff sim`` and its ngspice runs).")
    generated = _fill(generated, "  ")
    miss_text = _fill(miss_text + " The column MC / closed shows what a pure area law leaves out.")
    title = "Error-budget area law against Monte Carlo"

    return f"""{title}
{"=" * len(title)}

This file is generated by ``make montecarlo``, which runs
``signoff sim {CONFIG} {BENCH} --corner tt`` and then ``python3 -m budget.montecarlo``.
Edit neither the tables nor the text by hand.

The input pairs A and B are built from separate hv PMOS units of {UNIT_W:g} um x {UNIT_L:g} um
(sg13_hv_pmos, bulk at source), {DESIGN_UNITS} units a device. The kit's mismatch model draws
threshold and current-factor shifts that scale with the gate area ({pelgrom:g} mV um a device for
the threshold) and, for every instance, a width and a length error of 3 nm that does not. Units
that are separate instances draw independently, so all these terms average over the units of a
device, while a single large instance would keep the full length error.

Run
---

- Bench: benches/pair_mc.sp, five pairs of 1, 2, 4, 8 and 16 units a device in one deck, each unit
  its own instance. Each tail carries 1.085 uA a unit (the first stage's 17.36 uA a tail over 16
  units at tt) and the drains are held at 1.07 V, so every pair runs at the first stage's current
  density and gm/Id. A loop sets gate B so that both drain currents are equal, and the bench prints
  that gate voltage as the signed offset.
- Corner tt (3.3 V, 27 C) with the kit's mismatch models, seeds 1 to {samples}, schematic devices
  only (no layout).
{generated}

Area law
--------

Every sigma is of the pair's input offset, in mV. The closed form is the tool's pair sigma at vanishing correlation length, which is the Pelgrom law
for the whole gate area of a device. The per-unit term is the one-unit run's variance less its
closed form, divided by the unit count, and it carries the length, width and current-factor
terms together. The prediction is the root sum of squares of both. Errors
are one standard error of a sample sigma of normal data, and z is the difference over the combined
error of prediction and Monte Carlo. A row misses when abs(z) exceeds {MISS_Z:g}.

Every device here is made of equal units, so the prediction reduces to the one-unit sigma over
the square root of the unit count. The comparison therefore tests that separate instances
average as independent draws, with nothing shared between units of a device.

{area_table}

{miss_text}

Raw offset budget
-----------------

The pairs' term is the Monte Carlo sigma at {DESIGN_UNITS} units. The other terms are still the
estimates of the architecture's Raw offset section.

{budget_table}

The total {against_target} the architecture's {TARGET_MV:g} mV target and {against_spec} the
specification's {SPEC_MV:g} mV.
"""


# COMMAND

def read_cpu_minutes(path):
    """User plus system seconds from GNU time's "%U %S" output, in minutes."""
    text = Path(path).read_text().split()
    try:
        return (float(text[-2]) + float(text[-1])) / 60.0
    except (IndexError, ValueError) as error:
        raise MonteCarloError(f"{path} is not GNU time's '%U %S': {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget.montecarlo")
    parser.add_argument("run_dir", help="signoff sim's output folder for pair_mc")
    parser.add_argument("--samples", type=int, required=True, help="seeds the run must hold")
    parser.add_argument("--time", help="GNU time output (%%U %%S) of the run")
    parser.add_argument("--out", default=DOC, help="default %(default)s")
    args = parser.parse_args(argv)

    try:
        values = read_samples(args.run_dir, args.samples)
        check_against_tool(values, read_tool_sigmas(args.run_dir))
        rows = compare(values)
        budget = raw_offset_budget(rows)
        cpu = read_cpu_minutes(args.time) if args.time else None
    except (MonteCarloError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2

    Path(args.out).write_text(render(rows, budget, args.samples, args.run_dir, cpu))
    for r in rows:
        print(f"{r.units:2d} units: predicted {r.predicted:.4f} mV, Monte Carlo {r.measured:.4f} "
              f"± {r.measured_error:.4f} mV, z {r.z:+.2f}, {_verdict(r)}")
    print(f"raw offset total {budget.total:.3f} mV with pairs at {budget.pair:.3f} mV; wrote {args.out}")
    misses = [r for r in rows if r.miss]
    if misses:
        print(f"montecarlo: {len(misses)} unit count(s) missed by more than {MISS_Z:g} standard errors",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
