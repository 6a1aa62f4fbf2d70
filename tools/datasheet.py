import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.metrics import sliding_average  # noqa: E402
from meas.wave import read_wave  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# Each figure with its format; Vos, the corner's systematic offset, is far below 1 uV, so it is given
# to two significant digits.
MODEL_FIGURES = [("gain", "G", "V/V", ".3f"), ("f_cl_khz", "f_cl", "kHz", ".1f"), ("vos_uv", "Vos", "uV", ".2g"),
                 ("t_start_us", "T_start", "us", ".3f"), ("t_model_us", "wake-up, model", "us", ".2f"),
                 ("t_transistor_us", "wake-up, transistors", "us", ".2f"), ("wake_err_pct", "error", "%", ".2f"),
                 ("settle_err_pct", "error from release", "%", ".2f"),
                 ("ripple_transistor_mv", "ripple, transistors", "mV", ".2f"), ("tau_model_us", "tau, model", "us", ".3f"),
                 ("tau_transistor_us", "tau, transistors", "us", ".3f"), ("tau_err_pct", "tau error", "%", ".2f")]
# The model bench's mismatch seeds at tt
SEED_FIGURES = [("vos_uv", "Vos, chopped", "uV", ".1f"), ("vos_unchopped_uv", "unchopped", "uV", ".2f"),
                ("ripple_model_mv", "ripple, model", "mV", ".2f"),
                ("ripple_transistor_mv", "ripple, transistors", "mV", ".2f"),
                ("ripple_err_pct", "ripple error", "%", ".2f"), ("ready_gain_mm", "READY gain", "V/V", ".3f")]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# VIEWS
# Every analog row of the amplifier runs on the transistors with the first stage and the divider
# extracted from their GDS (capacitance); the other blocks are schematics with estimated wire loads.
VIEWS = {
    "model": "model against transistors",
    "seq_tb": "RTL in Icarus",
    "seq_flow": "routed sequencer (OpenROAD)",
    "runt": "routed sequencer on transistors",
    "drawn": "drawn GDS",
}
TRANSISTORS = "transistors, first stage and divider extracted"
# Rows of the model bench whose figure comes from its transistor wake-up alone
TRANSISTOR_ROWS = {"model_ready_gain": "transistors with mismatch, first stage and divider extracted"}


# ROWS AND VALUES

def load_rows(*configs):
    rows = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def load_values(path):
    if not path.is_file():
        raise SystemExit(f"datasheet: no {path}")
    with open(path, newline="") as handle:
        return [r for r in csv.DictReader(handle) if r["row"] != "row"]


def corner_of(where):
    return where.split(",")[0].split(" ")[0]


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def margin(spec, value):
    """Distance inside the nearer limit, negative outside."""
    return min(value - spec.get("min", -math.inf), spec.get("max", math.inf) - value)


def meets(spec, value):
    return margin(spec, value) >= 0


def fmt(value):
    if value is None:
        return "none"
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def summarize(name, spec, values, view):
    """Least, typical and greatest over the corners run, and the worst against the limit.
    Typical is the tt value, the median of the tt seeds where a row runs over seeds."""
    mine = [(corner_of(v["where"]), number(v["value"])) for v in values if v["row"] == name]
    if not mine:
        return None
    every = [x for _, x in mine]
    at_tt = [x for c, x in mine if c == "tt"]
    typical = statistics.median(at_tt) if at_tt else None
    worst = min(every, key=lambda x: margin(spec, x))
    corners = sorted({c for c, _ in mine}, key=CORNERS.index)
    samples = spec.get("samples", 1)
    status = "met" if all(meets(spec, x) for x in every) else "missed"
    if status == "missed" and spec.get("stretch"):
        status = "missed (stretch, gates nothing)"
    return {
        "name": name, "about": spec.get("about", name), "unit": spec.get("unit", ""),
        "limit": limit_text(spec), "least": min(every), "typical": typical, "greatest": max(every),
        "worst": worst, "corners": corners, "samples": samples, "view": view, "status": status,
    }


def view_of(spec):
    if spec["name"] in TRANSISTOR_ROWS:
        return TRANSISTOR_ROWS[spec["name"]]
    bench = spec["figure"].split(".")[0]
    return VIEWS.get(bench, TRANSISTORS)


def table(summaries):
    lines = ["| Parameter | Limit | Min | Typ | Max | Unit | Corners, runs a corner | View | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for s in summaries:
        lines.append(f"| {s['about']} (`{s['name']}`) | {s['limit']} | {fmt(s['least'])} | "
                     f"{fmt(s['typical'])} | {fmt(s['greatest'])} | {s['unit']} | "
                     f"{', '.join(s['corners'])}; {s['samples']} | {s['view']} | {s['status']} |")
    return "\n".join(lines)


# MODEL PARAMETERS

def log_figures(log):
    figures = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE.match(line.strip())
            if m:
                figures[m.group(1)] = float(m.group(2))
    return figures


def figure_table(run, label, folders, columns):
    """One line a run folder of the model bench, one column a figure of its command.log."""
    lines = [f"| {label} | " + " | ".join(f"{name} ({unit})" for _, name, unit, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    found = 0
    for title, folder in folders:
        figures = log_figures(run / "spec" / "model" / folder / "command.log")
        cells = [format(figures[key], form) if key in figures else "not run" for key, _, _, form in columns]
        found += columns[-1][0] in figures
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    if not found:
        raise SystemExit(f"datasheet: no model figures under {run / 'spec' / 'model'}")
    return "\n".join(lines)


def model_table(run):
    return figure_table(run, "Corner", [(corner, corner) for corner in CORNERS], MODEL_FIGURES)


def seed_table(run, samples):
    return figure_table(run, "Seed at tt", [(str(k), f"tt_sample_{k}") for k in range(1, samples + 1)],
                        SEED_FIGURES)


# PLOTS

def plot_wake(run, out):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100,
                                      gridspec_kw={"height_ratios": [3, 1]})
    drawn = 0
    for corner in CORNERS:
        path = run / "spec" / "wake" / corner / "wake_after_low.txt"
        if not path.is_file():
            continue
        t, w = read_wave(path, ["vout", "ready", "en"])
        ts, ys = sliding_average(t, w["vout"], 5e-6)
        line, = top.plot(ts * 1e6, ys, lw=1.0, label=corner)
        top.plot(t * 1e6, w["vout"], lw=0.3, alpha=0.4, color=line.get_color())
        bottom.plot(t * 1e6, w["ready"], lw=0.8, color=line.get_color())
        drawn += 1
    if not drawn:
        raise SystemExit(f"datasheet: no wake records under {run / 'spec' / 'wake'}")
    top.set_ylabel("OUTP - OUTN (V)")
    top.set_title("Wake-up, EN at 5.05 us, 10 mV in: output and its one-period average", fontsize=9)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="lower right")
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_seeds(values, rows, out):
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    for axis, name in zip(axes, ["residual_offset", "ripple"]):
        spec = rows[name]
        for k, corner in enumerate(CORNERS):
            ys = [number(v["value"]) for v in values if v["row"] == name and corner_of(v["where"]) == corner]
            axis.plot(np.full(len(ys), k) + np.linspace(-0.2, 0.2, len(ys)), ys, ".", ms=3)
        for bound in ("min", "max"):
            if bound in spec:
                axis.axhline(spec[bound], color="k", lw=0.8, ls="--")
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7, rotation=30)
        axis.set_ylabel(f"{name.replace('_', ' ')} ({spec['unit']})", fontsize=8)
        axis.grid(alpha=0.3)
    fig.suptitle("Chopped residual offset and ripple over the 20 seeds of each corner", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_noise(run, out):
    fig, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    drawn = 0
    for corner in CORNERS:
        path = run / "spec" / "noise" / corner / "noise_spectrum.txt"
        if not path.is_file():
            continue
        data = np.loadtxt(path, skiprows=1)
        axis.plot(data[:, 0] / 1e3, data[:, 1] * 1e9, lw=1.0, label=corner)
        drawn += 1
    if not drawn:
        raise SystemExit(f"datasheet: no noise spectra under {run / 'spec' / 'noise'}")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input noise density, an estimate from .noise with the choppers static", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


# DATASHEET

def main(argv=None):
    p = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run.")
    p.add_argument("--run", type=Path, default=ROOT / "build/signoff/tafbridge")
    p.add_argument("--drawn", type=Path, default=ROOT / "build/signoff/tafbridge_fs")
    p.add_argument("--divider", type=Path, default=ROOT / "build/signoff/tafbridge_div")
    p.add_argument("--name", required=True, help="the run, as the datasheet names it")
    p.add_argument("--template", type=Path, default=ROOT / "doc/datasheet_template.md")
    p.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    a = p.parse_args(argv)

    rows = load_rows(ROOT / "signoff/tafbridge.limits.toml", ROOT / "signoff/tafbridge.toml")
    drawn_rows = load_rows(ROOT / "signoff/tafbridge_fs.limits.toml", ROOT / "signoff/tafbridge_fs.toml")
    values = load_values(a.run / "spec" / "values.csv")
    drawn_values = load_values(a.drawn / "spec" / "values.csv")

    summaries, missing = [], []
    for name, spec in rows.items():
        s = summarize(name, spec, values, view_of(spec))
        (summaries.append(s) if s else missing.append(name))
    drawn_summaries = []
    for name, spec in drawn_rows.items():
        view = "drawn GDS" if spec["figure"].startswith("drawn.") else "first stage extracted, alone"
        s = summarize(name, spec, drawn_values, view)
        (drawn_summaries.append(s) if s else missing.append(name))
    divider_rows = load_rows(ROOT / "signoff/tafbridge_div.limits.toml", ROOT / "signoff/tafbridge_div.toml")
    divider_values = load_values(a.divider / "spec" / "values.csv")
    divider_summaries = []
    for name, spec in divider_rows.items():
        view = {"drawn": "drawn GDS", "div_ratio": "divider extracted, alone"}.get(
            spec["figure"].split(".")[0], "divider extracted, other blocks on schematics")
        s = summarize(name, spec, divider_values, view)
        (divider_summaries.append(s) if s else missing.append(name))

    unmet = [s for s in summaries + drawn_summaries + divider_summaries if s["status"] != "met"]
    unmet_text = "\n".join(f"- `{s['name']}`: {s['status']}, worst {fmt(s['worst'])} {s['unit']} "
                           f"against {s['limit']}." for s in unmet) or "- none"
    missing_text = "\n".join(f"- `{name}`: no value in the run." for name in missing) or "- none"
    pending = (ROOT / "signoff/pending").read_text().strip().splitlines()
    pending_text = "\n".join(f"- `{line.split()[0]}`: {line.split(None, 1)[1]}" for line in pending
                             if line.strip()) or "- none"

    doc = a.out.parent
    plot_wake(a.run, doc / "datasheet_wake.png")
    plot_seeds(values, rows, doc / "datasheet_seeds.png")
    plot_noise(a.run, doc / "datasheet_noise.png")

    text = a.template.read_text()
    for key, value in {"RUN": a.name, "ELECTRICAL": table(summaries), "DRAWN": table(drawn_summaries),
                       "DIVIDER": table(divider_summaries),
                       "MODEL": model_table(a.run), "SEEDS": seed_table(a.run, rows["model_ripple"]["samples"]),
                       "UNMET": unmet_text, "MISSING": missing_text,
                       "PENDING": pending_text}.items():
        if f"@{key}@" not in text:
            raise SystemExit(f"datasheet: the template has no @{key}@")
        text = text.replace(f"@{key}@", value)
    header = ("<!-- Generated by tools/datasheet.py from doc/datasheet_template.md and the sign-off run named "
              "below; edit the template and run make datasheet rather than edit this file. -->\n\n")
    a.out.write_text(header + text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
