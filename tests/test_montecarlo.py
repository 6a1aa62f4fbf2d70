import math

import numpy as np
import pytest

from budget import montecarlo
from budget.montecarlo import (MonteCarloError, check_against_tool, closed_form, compare, main,
                               raw_offset_budget, read_cpu_minutes, read_samples, read_tool_sigmas)

UNITS = montecarlo.UNIT_COUNTS


def exact_sigma(sigma, samples, seed):
    """Normal draws scaled so that their sample sigma is exactly sigma."""
    draws = np.random.default_rng(seed).standard_normal(samples)
    draws -= draws.mean()
    return draws * sigma / np.std(draws, ddof=1)


def per_unit_law(one, samples=400):
    """Offsets whose sigma at N units is the one-unit sigma over sqrt(N)."""
    return {n: exact_sigma(one / math.sqrt(n), samples, n) for n in UNITS}


def write_run(root, values, tool_sigma=None):
    """A run folder as signoff sim leaves it: one log a seed, and values.csv."""
    samples = len(values[UNITS[0]])
    for seed in range(1, samples + 1):
        folder = root / "spec" / "pair_mc" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        lines = [f"vos{n}_mv = {values[n][seed - 1]:.12g}" for n in UNITS]
        (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n")
    rows = ["row,where,value,unit,netlist"]
    for n in UNITS:
        sigma = tool_sigma.get(n) if tool_sigma else float(np.std(values[n], ddof=1))
        rows.append(f'pair_units_{n},"tt, sigma of {samples} samples",{sigma!r},mV,configured')
    (root / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


# KNOWN ANSWERS

@pytest.mark.parametrize("units", UNITS)
def test_closed_form_is_pelgrom_of_the_whole_area(units):
    expected = math.sqrt(2.0) * 4.5 / math.sqrt(75.0 * units)
    assert closed_form(units) == pytest.approx(expected, rel=1e-4)


def test_eight_units_known_answer():
    assert closed_form(8) == pytest.approx(0.2598, abs=1e-4)


def test_prediction_adds_the_per_unit_term_over_n():
    rows = compare(per_unit_law(0.8))
    by_units = {r.units: r for r in rows}
    assert by_units[1].predicted == pytest.approx(0.8, rel=1e-9)
    assert by_units[8].predicted == pytest.approx(0.8 / math.sqrt(8), rel=1e-6)
    assert by_units[8].per_unit == pytest.approx(math.sqrt((0.64 - 0.54) / 8), rel=1e-3)
    assert by_units[8].measured_error == pytest.approx(0.8 / math.sqrt(8) / math.sqrt(798), rel=1e-6)
    assert not any(r.miss for r in rows)


def test_pure_area_law_is_caught_as_a_miss():
    values = per_unit_law(0.8)
    values[16] = exact_sigma(0.4, 400, 99)
    rows = {r.units: r for r in compare(values)}
    assert rows[16].miss and rows[16].z > 2
    assert not rows[8].miss


def test_raw_offset_budget():
    budget = raw_offset_budget(compare(per_unit_law(0.8)))
    pair = 0.8 / math.sqrt(8)
    assert budget.pair == pytest.approx(pair, rel=1e-6)
    assert budget.total == pytest.approx(math.sqrt(2 * pair**2 + 0.2**2 + 0.15**2), rel=1e-6)


# RUN FOLDERS

def test_reads_a_whole_run(tmp_path):
    values = per_unit_law(0.8, samples=20)
    write_run(tmp_path, values)
    read = read_samples(tmp_path, 20)
    for n in UNITS:
        np.testing.assert_allclose(read[n], values[n], rtol=1e-10)
    check_against_tool(read, read_tool_sigmas(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="does not exist"):
        read_samples(tmp_path, 20)


def test_missing_seed_fails(tmp_path):
    write_run(tmp_path, per_unit_law(0.8, samples=20))
    (tmp_path / "spec" / "pair_mc" / "tt_sample_7" / "run.log").unlink()
    with pytest.raises(MonteCarloError, match="missing"):
        read_samples(tmp_path, 20)


def test_fewer_seeds_than_asked_fails(tmp_path):
    write_run(tmp_path, per_unit_law(0.8, samples=20))
    with pytest.raises(MonteCarloError, match="not seeds 1 to 30"):
        read_samples(tmp_path, 30)


@pytest.mark.parametrize("line", ["vos8_mv = nan", "vos8_mv = 1.2.3", "vos8_mv = -", ""])
def test_garbled_or_absent_figure_fails(tmp_path, line):
    write_run(tmp_path, per_unit_law(0.8, samples=20))
    log = tmp_path / "spec" / "pair_mc" / "tt_sample_3" / "run.log"
    text = "\n".join(line if l.startswith("vos8_mv") else l for l in log.read_text().splitlines())
    log.write_text(text + "\n")
    with pytest.raises(MonteCarloError, match="vos8_mv"):
        read_samples(tmp_path, 20)


def test_figure_printed_twice_fails(tmp_path):
    write_run(tmp_path, per_unit_law(0.8, samples=20))
    log = tmp_path / "spec" / "pair_mc" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text() + "vos1_mv = 0.1\n")
    with pytest.raises(MonteCarloError, match="2 times"):
        read_samples(tmp_path, 20)


def test_sigma_unlike_signoffs_fails(tmp_path):
    values = per_unit_law(0.8, samples=20)
    write_run(tmp_path, values, tool_sigma={n: 0.5 for n in UNITS})
    with pytest.raises(MonteCarloError, match="signoff gives"):
        check_against_tool(read_samples(tmp_path, 20), read_tool_sigmas(tmp_path))


def test_garbled_time_fails(tmp_path):
    path = tmp_path / "time"
    path.write_text("Command exited with non-zero status 1\n")
    with pytest.raises(MonteCarloError):
        read_cpu_minutes(path)


# COMMAND

def test_command_writes_agreement(tmp_path, capsys):
    run, doc = tmp_path / "run", tmp_path / "out.rst"
    write_run(run, per_unit_law(0.8, samples=20))
    assert main([str(run), "--samples", "20", "--out", str(doc)]) == 0
    text = doc.read_text()
    assert "generated by ``make montecarlo``" in text
    assert "seeds 1 to 20" in text
    assert "Every unit count lies within two standard errors" in text and "missed" not in text


def test_command_writes_and_fails_on_a_miss(tmp_path, capsys):
    run, doc = tmp_path / "run", tmp_path / "out.rst"
    values = per_unit_law(0.8)
    values[4] = exact_sigma(0.8, 400, 5)
    write_run(run, values)
    assert main([str(run), "--samples", "400", "--out", str(doc)]) == 1
    assert "missed the Monte Carlo sigma by more than two standard errors at 4 units" in doc.read_text()


def test_command_fails_without_a_run(tmp_path, capsys):
    doc = tmp_path / "out.rst"
    assert main([str(tmp_path / "none"), "--samples", "100", "--out", str(doc)]) == 2
    assert not doc.exists()
