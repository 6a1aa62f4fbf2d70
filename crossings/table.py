import argparse
import csv
import datetime
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "crossings/table.py"
HEADER = ["row", "where", "value", "unit", "netlist"]

# WHAT EACH CROSSING STRESSES
STRESS = {
    "ss_cold_3v6": "level shifters: slow hv NMOS pull-downs with 1.08 V of gate drive against their PMOS loads at 3.6 V",
    "sf_cold_3v6": "level shifters as above with fast PMOS loads, their worst case",
    "ff_hot_3v0": "fast devices hot at low supply, so the stacks have least room",
    "ss_hot_bcs": "slow devices at the most bias current (bcs rppd), hot at 3.0 V, so the stacks need most room; Miller capacitors at their smallest",
    "ff_hot_wcs": "fast devices at the least bias current (wcs rppd), hot at 3.6 V, so leakage is largest against it; Miller capacitors at their largest",
}


class CrossingsError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    about: str
    corners: list
    reason: str = ""
    low: float | None = None
    high: float | None = None
    samples: int = 0

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{fmt(self.low)} to {fmt(self.high)}"
        if self.low is not None:
            return f"at least {fmt(self.low)}"
        if self.high is not None:
            return f"at most {fmt(self.high)}"
        return "none"

    def excess(self, value):
        """How far a value lies outside the limits; zero or less is met."""
        over = -math.inf
        if self.high is not None:
            over = max(over, value - self.high)
        if self.low is not None:
            over = max(over, self.low - value)
        return over


@dataclass
class Cell:
    state: str                 # met, missed, measured, no result, not run
    value: float | None = None
    detail: str = ""


@dataclass
class Config:
    corners: list
    benches: list
    rows: list = field(default_factory=list)


# INPUTS
def fmt(value):
    if value == 0:
        return "0"
    if abs(value) < 0.01:
        return "0.000" if round(value, 3) == 0 else f"{value:.3f}"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def load_config(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from error

    corners = data.get("corner", [])
    benches = [bench["name"] for bench in data.get("bench", [])]
    if not corners or not benches:
        raise CrossingsError(f"{path}: no [[corner]] or no [[bench]]")
    names = [corner["name"] for corner in corners]

    config = Config(corners, benches)
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches or not figure:
            raise CrossingsError(f"{path}: row {spec['name']} reads {spec['figure']}, which no bench prints")
        where = spec.get("corners", names)
        unknown = set(where) - set(names)
        if unknown:
            raise CrossingsError(f"{path}: row {spec['name']} names unknown corners {sorted(unknown)}")
        config.rows.append(Row(spec["name"], bench, spec.get("unit", ""), spec.get("about", ""),
                               list(where), spec.get("reason", ""), spec.get("min"), spec.get("max"),
                               spec.get("samples", 0)))
    if not config.rows:
        raise CrossingsError(f"{path}: no [[spec]] rows")
    return config


def read_values(run, config):
    """Values of every row at every corner, as signoff wrote them into spec/values.csv.

    A sampled row's values are keyed by (row, corner, sample), the others' by (row, corner, 0).
    """
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingsError(f"{path}: {error}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise CrossingsError(f"{path}: header is not {','.join(HEADER)}")
    rows = {row.name: row for row in config.rows}
    corners = {corner["name"] for corner in config.corners}
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise CrossingsError(f"{path}:{number}: {len(line)} fields")
        name, where, text_value, unit = line[:4]
        corner, _, sample = where.partition(" sample ")
        if name not in rows or corner not in corners or corner not in rows[name].corners:
            raise CrossingsError(f"{path}:{number}: row {name} at {where} is not in the configuration")
        if bool(sample) != bool(rows[name].samples) or (sample and not sample.isdigit()):
            raise CrossingsError(f"{path}:{number}: {where!r} does not match the row's samples")
        if unit != rows[name].unit:
            raise CrossingsError(f"{path}:{number}: unit {unit!r}, the configuration says {rows[name].unit!r}")
        try:
            value = float(text_value)
        except ValueError:
            raise CrossingsError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{path}:{number}: value {text_value!r} is not finite")
        values.setdefault((name, corner, int(sample or 0)), []).append(value)
    return values


def run_failure(run, bench, corner):
    """Why a run left no figure: its first error line, or a missing log."""
    log = Path(run) / "spec" / bench / corner / "run.log"
    if not log.exists():
        return f"no run ({log} is missing)"
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower():
            return f"{line.strip()} ({log})"
    return f"no figure printed ({log})"


def read_cpu_minutes(path):
    """User plus system seconds from /usr/bin/time -f '%U %S', on its last line."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CrossingsError(f"{path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    try:
        user, system = (float(part) for part in lines[-1].split())
    except (IndexError, ValueError):
        raise CrossingsError(f"{path}: last line is not 'user system' seconds") from None
    return (user + system) / 60


# JUDGING
def judge(row, values):
    """The cell of one row at one corner: the worst value against the row's limits."""
    if row.low is None and row.high is None:
        return Cell("measured", values[-1])
    worst = max(values, key=row.excess)
    outside = sum(row.excess(value) > 0 for value in values)
    if not outside:
        return Cell("met", worst)
    return Cell("missed", worst, f"{outside} of {len(values)} values outside" if len(values) > 1 else "")


def tabulate(config, run, values):
    cells = {}
    for row in config.rows:
        for corner in (corner["name"] for corner in config.corners):
            if corner not in row.corners:
                cells[row.name, corner] = Cell("not run")
                continue
            if not row.samples:
                if (row.name, corner, 0) in values:
                    cells[row.name, corner] = judge(row, values[row.name, corner, 0])
                else:
                    cells[row.name, corner] = Cell("no result", detail=run_failure(run, row.bench, corner))
                continue

            # Every seed must print, or the worst of the others could hide a failed run.
            missing = [sample for sample in range(1, row.samples + 1) if (row.name, corner, sample) not in values]
            if missing:
                first = run_failure(run, row.bench, f"{corner}_sample_{missing[0]}")
                cells[row.name, corner] = Cell(
                    "no result", detail=f"{len(missing)} of {row.samples} samples gave no value, sample {missing[0]}: {first}")
            else:
                samples = [value for sample in range(1, row.samples + 1) for value in values[row.name, corner, sample]]
                cells[row.name, corner] = judge(row, samples)
    return cells


# DOCUMENT
def commit_name(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches", "crossings"],
                               cwd=root).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head} with uncommitted changes" if dirty else f"commit {head}"


def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def list_table(header, body, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"{indent}* - {cells[0]}")
        lines += [f"{indent}  - {cell}" for cell in cells[1:]]
    return lines


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"{res} rppd, {cap} cap_cmim"


def render(config, cells, run, command, cpu_minutes, run_date, commit, skipped_benches):
    names = [corner["name"] for corner in config.corners]
    seeded = [f"{row.name} ({row.samples} fixed seeds)" for row in config.rows if row.samples]
    out = [
        f".. Generated by {GENERATOR} from the run named below; rerun make crossings rather than edit this file.",
        "",
        "Crossings of the specified ranges",
        "=================================",
        "",
        "The locked corners pair each process with the matching end of the supply and passive ranges.",
        "The specification's ranges (VDDA 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 125 C) also allow",
        "crossings that no locked corner holds, so we ran each block's shortest bench once at five of",
        "them, outside CI. Every figure comes from the schematic, and "
        + (f"only {join(seeded)} ran with mismatch." if seeded else "none ran with mismatch."),
        "",
        f"The run was made on {run_date} at {commit}, in {run}, and took "
        + (f"{cpu_minutes:.1f} CPU-minutes:" if cpu_minutes is not None else "an unrecorded CPU time:"),
        "",
        f"``{command}``",
        "",
        "Crossings",
        "---------",
        "",
    ]
    out += list_table(
        ["Crossing", "Process", "VDDA (V)", "VDDD (V)", "Temperature (C)", "Passives", "Stressed"],
        [[corner["name"], corner.get("process", "tt"), f"{corner['vdd']:.1f}",
          f"{corner.get('params', {}).get('vddd', 1.2):.2f}", f"{corner['temp']:g}", passives(corner),
          STRESS.get(corner["name"], "")] for corner in config.corners])

    out += ["", "Results", "-------", "",
            "Each cell holds the worst value at that crossing. A dash marks a row that was not run there.", ""]
    body = []
    for row in config.rows:
        line = [row.name, row.limit(), row.unit or "-"]
        for corner in names:
            cell = cells[row.name, corner]
            if cell.state == "not run":
                line.append("-")
            elif cell.state == "no result":
                line.append("no result")
            elif cell.state == "missed":
                line.append(f"{fmt(cell.value)}, missed")
            else:
                line.append(fmt(cell.value))
        body.append(line)
    out += list_table(["Row", "Limit", "Unit", *names], body)

    out += ["", "Rows", "----", ""]
    out += [f"- {row.name}: {row.about}." for row in config.rows]

    out += ["", "Misses and failed runs", "----------------------", ""]
    problems = []
    for row in config.rows:
        for corner in names:
            cell = cells[row.name, corner]
            if cell.state == "missed":
                spread = f" ({cell.detail})" if cell.detail else ""
                problems.append(f"- {row.name} missed at {corner}: {fmt(cell.value)} {row.unit} against "
                                f"{row.limit()} {row.unit}{spread}.".replace("  ", " ").replace(" .", "."))
            elif cell.state == "no result":
                problems.append(f"- {row.name} has no result at {corner}: {cell.detail}.")
    out += problems or ["None. Every row met its limit wherever it ran, and every run printed its figures."]

    out += ["", "Not run", "-------", ""]
    groups = {}
    for row in config.rows:
        missing = tuple(corner for corner in names if corner not in row.corners)
        if missing:
            groups.setdefault((missing, row.reason), []).append(row.name)
    for (missing, reason), rows in groups.items():
        out.append(f"- {join(rows)} at {join(missing)}: {reason or 'no reason given'}.")
    if skipped_benches:
        out.append(f"- The {join(skipped_benches)} benches, at any crossing. Every block has a shorter bench")
        out.append("  above, except for the closing of the hold switches and the stdcell sequencer, which only the")
        out.append("  wake and supply benches carry.")
    return "\n".join(out) + "\n", bool(problems)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings table from a signoff sim run.")
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("--command", required=True, help="the command that made the run, for the document")
    parser.add_argument("--time", help="/usr/bin/time -f '%%U %%S' output of that command")
    parser.add_argument("--project", default="signoff/tafbridge.toml",
                        help="configuration whose other benches are listed as not run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        values = read_values(args.run, config)
        cpu = read_cpu_minutes(args.time) if args.time else None
        project = tomllib.loads(Path(args.project).read_text()) if Path(args.project).exists() else {}
    except (CrossingsError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    skipped = [bench["name"] for bench in project.get("bench", []) if bench["name"] not in config.benches]
    stamp = (Path(args.run) / "spec" / "values.csv").stat().st_mtime
    run_date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    cells = tabulate(config, args.run, values)
    text, failed = render(config, cells, args.run, args.command, cpu, run_date,
                          commit_name(Path.cwd()), skipped)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    if failed:
        print("crossings: rows missed or runs failed, listed in the document", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
