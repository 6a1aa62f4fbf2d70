import re
from pathlib import Path

import pytest

from budget import load_partition

NETLIST = Path(__file__).resolve().parents[1] / "cells" / "tafbridge_fs.spice"
DEVICES = ("xa1", "xa2", "xb1", "xb2")  # pair A and pair B, first and second device
MODEL = "sg13_hv_pmos"
MULTIPLIERS = ("m", "nf", "ng")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
         "mil": 25.4e-6}

# NETLIST PARSING


def logical_lines(text):
    """Lines with '+' continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\$ |//", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def unit_problems(text, partition):
    """Every way in which the input pairs' unit instances differ from the partition."""
    problems = []
    units = partition.units_per_device
    seen = {device: [] for device in DEVICES}
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        name = tokens[0]
        if not re.match(r"x[ab][12](_|$)", name):
            continue
        match = re.fullmatch(r"(x[ab][12])_(\d+)", name)
        if not match:
            problems.append(f"{name}: not of the form <device>_<k>")
            continue
        device, index = match.group(1), int(match.group(2))
        seen[device].append(index)

        words = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        if not words or words[-1] != MODEL:
            problems.append(f"{name}: model is not {MODEL}")
        for key, expected in (("w", partition.unit_w_um * 1e-6), ("l", partition.unit_l_um * 1e-6)):
            if key not in params:
                problems.append(f"{name}: no {key}")
                continue
            try:
                value = spice_number(params[key])
            except ValueError as error:
                problems.append(f"{name}: {error}")
                continue
            if abs(value - expected) > 1e-9 * expected:
                problems.append(f"{name}: {key}={params[key]} is not {expected:g}")
        for key in MULTIPLIERS:
            if key in params:
                try:
                    single = spice_number(params[key]) == 1.0
                except ValueError:
                    single = False
                if not single:
                    problems.append(f"{name}: {key}={params[key]} multiplies the unit")

    for device, indices in seen.items():
        if sorted(indices) != list(range(1, units + 1)):
            problems.append(f"{device}: units {sorted(indices)}, expected 1 to {units}")
    return problems


# THE FIRST STAGE


def test_first_stage_follows_partition():
    partition = load_partition()
    assert NETLIST.is_file(), f"{NETLIST} is missing"
    assert unit_problems(NETLIST.read_text(), partition) == []


# PARSER ON SMALL NETLISTS


def unit_lines(partition, width="{w}u", extra=""):
    return [f"x{pair}{side}_{k} d{side} g{side} s b {MODEL} w={width.format(w=partition.unit_w_um)} "
            f"l={partition.unit_l_um:g}u{extra}"
            for pair in "ab" for side in "12" for k in range(1, partition.units_per_device + 1)]


@pytest.fixture
def partition():
    return load_partition()


def test_parser_accepts_matching_netlist(partition):
    text = "\n".join([".subckt tafbridge_fs d1 d2 g1 g2 s b"] + unit_lines(partition) + [".ends"])
    assert unit_problems(text, partition) == []


def test_parser_accepts_continuation_case_and_exponent(partition):
    lines = []
    for line in unit_lines(partition, width="{w}e-6", extra=" ng=1"):
        head, tail = line.split(f" {MODEL} ")
        lines += [head.upper() + f" {MODEL.upper()}", "* geometry", "+ " + tail.upper()]
    assert unit_problems("\n".join(lines), partition) == []


@pytest.mark.parametrize("edit, expected", [
    (lambda lines: lines[1:], "xa1: units"),
    (lambda lines: lines + [lines[0].replace("xa1_1 ", "xa1_99 ")], "xa1: units"),
    (lambda lines: lines + [lines[-1]], "xb2: units"),
    (lambda lines: [lines[0] + " m=2"] + lines[1:], "m=2"),
    (lambda lines: [lines[0] + " nf=2"] + lines[1:], "nf=2"),
    (lambda lines: [lines[0] + " ng=4"] + lines[1:], "ng=4"),
    (lambda lines: [re.sub(r" w=\S+", " w=70u", lines[0])] + lines[1:], "w=70u"),
    (lambda lines: [re.sub(r" l=\S+", " l=2u", lines[0])] + lines[1:], "l=2u"),
    (lambda lines: [re.sub(r" w=\S+", " w={wunit}", lines[0])] + lines[1:], "cannot read"),
    (lambda lines: [re.sub(r" w=\S+", "", lines[0])] + lines[1:], "no w"),
    (lambda lines: [lines[0].replace(MODEL, "sg13_hv_nmos")] + lines[1:], "model"),
    (lambda lines: [lines[0].replace("xa1_1 ", "xa1 ")] + lines[1:], "not of the form"),
    (lambda lines: ["* " + lines[0]] + lines[1:], "xa1: units"),
])
def test_parser_reports_mismatch(partition, edit, expected):
    problems = unit_problems("\n".join(edit(unit_lines(partition))), partition)
    assert any(expected in problem for problem in problems), problems
