import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import chop_record  # noqa: E402

RESIDUALS = [2.5, -12.0, 4.0, -31.5]
RIPPLES = [20.0, 45.0, 101.0, 38.0]
STALL = ('doAnalyses: TRAN:  Timestep too small; time = 5.00002e-05, timestep = 1.25e-19: '
         'trouble with node "en_d"')


def write_run(root, corner, residuals, ripples):
    """One folder a seed as signoff sim leaves it: the ngspice log and the post script's log."""
    for seed, (residual, ripple) in enumerate(zip(residuals, ripples), start=1):
        folder = root / "spec" / "chop" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Using KLU as Direct Linear Solver\nNo. of Data Rows : 2787\n")
        (folder / "post.log").write_text(f"# file chop.txt, window ending at 55 us\n"
                                         f"residual_uv = {residual!r}\nripple_mvpp = {ripple!r}\n")


def record(tmp_path, corners=("ff_cold",), samples=4):
    out = tmp_path / "chop100.rst"
    status = chop_record.main([str(tmp_path), "--corners", *corners, "--samples", str(samples),
                               "--commit", "b2d9bc0", "--command", "make chop100", "--out", str(out)])
    return status, out.read_text() if out.exists() else None


# KNOWN ANSWERS

def test_known_run(tmp_path):
    write_run(tmp_path, "ff_cold", RESIDUALS, RIPPLES)
    corner = chop_record.read_corner(tmp_path, "ff_cold", 4)
    assert not corner.failed
    residual = chop_record.summary(corner.values["residual_uv"], chop_record.FIGURES[0])
    ripple = chop_record.summary(corner.values["ripple_mvpp"], chop_record.FIGURES[1])
    assert residual["mean"] == pytest.approx(-9.25)
    assert residual["sigma"] == pytest.approx(statistics.stdev(RESIDUALS))
    assert (residual["worst"], residual["worst_seed"]) == (-31.5, 4)
    assert (residual["over_limit"], residual["over_stretch"]) == (1, 2)
    assert (ripple["worst"], ripple["worst_seed"]) == (101.0, 3)
    assert (ripple["over_limit"], ripple["over_stretch"]) == (1, 2)


def test_record_of_a_clean_run(tmp_path):
    write_run(tmp_path, "ff_cold", RESIDUALS, RIPPLES)
    status, text = record(tmp_path)
    assert status == 0
    assert "-31.500 (seed 4)" in text and "101.000 (seed 3)" in text
    assert "Every run printed both figures." in text
    assert "b2d9bc0" in text and "``make chop100``" in text


@pytest.mark.parametrize("signed", [True, False])
def test_worst_in_either_order(signed):
    values = [-7.0, 5.0] if signed else [3.0, 9.0]
    expected = values[0] if signed else values[1]
    for order in (values, values[::-1]):
        by_seed = dict(enumerate(order, start=1))
        seed, value = chop_record.worst(by_seed, signed)
        assert value == expected and by_seed[seed] == expected


# FAILED AND UNREADABLE RUNS

def test_stalled_run_is_listed_and_fails(tmp_path):
    write_run(tmp_path, "ff_cold", RESIDUALS, RIPPLES)
    log = tmp_path / "spec" / "chop" / "ff_cold_sample_2" / "run.log"
    log.write_text(log.read_text() + STALL + "\ntran simulation(s) aborted\n")
    status, text = record(tmp_path)
    assert status == 1
    assert "ff_cold, seed 2: ngspice: doAnalyses: TRAN: Timestep too small" in text
    assert 'trouble with node "en_d"' in text
    assert "-31.500 (seed 4)" in text


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "nan", "no folder"])
def test_missing_or_garbled_log_fails(tmp_path, damage):
    write_run(tmp_path, "ff_cold", RESIDUALS, RIPPLES)
    folder = tmp_path / "spec" / "chop" / "ff_cold_sample_3"
    post = folder / "post.log"
    if damage == "missing":
        post.unlink()
    elif damage == "garbled":
        post.write_text("residual_uv = 4.0\nripple_mvpp = 1O1.0\n")
    elif damage == "twice":
        post.write_text(post.read_text() + "ripple_mvpp = 5.0\n")
    elif damage == "nan":
        post.write_text("residual_uv = nan\nripple_mvpp = 101.0\n")
    else:
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    status, text = record(tmp_path)
    assert status == 1
    assert "ff_cold, seed 3:" in text
    assert "101.000" not in text


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "ff_cold", RESIDUALS, RIPPLES)
    status, text = record(tmp_path, corners=("ff_cold", "ss_hot"))
    assert status == 1
    assert text.count("ss_hot, seed") == 4 and "no result" in text


def test_cpu_time_after_a_failed_command(tmp_path):
    path = tmp_path / "chop100.time"
    path.write_text("Command exited with non-zero status 1\n2400.5 59.5\n")
    assert chop_record.read_cpu_minutes(path) == pytest.approx(41.0)
    path.write_text("")
    with pytest.raises(chop_record.RecordError):
        chop_record.read_cpu_minutes(path)


def test_record_without_its_cpu_time_fails(tmp_path):
    write_run(tmp_path, "ff_cold", RESIDUALS, RIPPLES)
    out = tmp_path / "chop100.rst"
    status = chop_record.main([str(tmp_path), "--corners", "ff_cold", "--samples", "4", "--commit", "b2d9bc0",
                               "--command", "make chop100", "--time", str(tmp_path / "none.time"),
                               "--out", str(out)])
    assert status == 1
    assert "CPU time not measured" in out.read_text()
