import math
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import offset_record  # noqa: E402

SAMPLES = 100


def offsets():
    """Signed offsets in uV whose sample sigma is known: a ramp from -495 to +495 in steps of 10."""
    return [10.0 * k - 495.0 for k in range(SAMPLES)]


def write_run(root, values, sigma=None, where=f"tt, sigma of {SAMPLES} samples"):
    """The offset bench's folders and values.csv as signoff sim leaves them."""
    bench = root / "spec" / "offset"
    for seed, value in enumerate(values, start=1):
        folder = bench / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\nvos_uv = {value!r}\ncm_err_mv = 1.0\n")
    sigma = statistics.stdev(values) if sigma is None else sigma
    (root / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'offset_raw_sigma,"{where}",{sigma!r},uV,schematic\n'
        "cm_error,tt sample 1,24.0,mV,schematic\n")


def record(tmp_path, samples=SAMPLES, time=None):
    out, param = tmp_path / "offset100.rst", tmp_path / "offset_sigma.sp"
    args = [str(tmp_path), "--samples", str(samples), "--commit", "b2d9bc0",
            "--command", "make offset100", "--out", str(out), "--param", str(param)]
    if time is not None:
        args += ["--time", str(time)]
    status = offset_record.main(args)
    return status, (out.read_text() if out.exists() else None), (param.read_text() if param.exists() else None)


# KNOWN ANSWERS

def test_known_run(tmp_path):
    values = offsets()
    write_run(tmp_path, values)
    (tmp_path / "time").write_text("230.0 4.0\n")
    status, text, param = record(tmp_path, time=tmp_path / "time")
    sigma = statistics.stdev(values)
    assert status == 0
    assert f"{sigma:.1f} uV +- {sigma / math.sqrt(2 * (SAMPLES - 1)):.1f} uV" in text
    assert f"{3 * sigma:.1f} uV" in text and "-495.0 and 495.0 uV" in text
    assert "3.9 CPU-minutes" in text and "b2d9bc0" in text and "``make offset100``" in text
    assert "Raw offset over 100 seeds" in text
    assert f".param offset_sigma={sigma:.1f}u" in param and "b2d9bc0" in param


def test_sigma_is_the_rows_own(tmp_path):
    """The sigma written is the one signoff took, not one the record computes."""
    write_run(tmp_path, offsets(), sigma=301.25)
    status, text, param = record(tmp_path)
    assert status == 0
    assert "301.2 uV" in text or "301.3 uV" in text
    assert ".param offset_sigma=301.2u" in param or ".param offset_sigma=301.3u" in param


# RUNS THAT CANNOT GIVE A RECORD

def test_fewer_than_100_seeds_refused(tmp_path):
    write_run(tmp_path, offsets()[:50], where="tt, sigma of 50 samples")
    status, text, param = record(tmp_path, samples=50)
    assert status == 1 and text is None and param is None


@pytest.mark.parametrize("damage", ["missing seed", "no log", "twice", "garbled", "nan"])
def test_damaged_seed_fails(tmp_path, damage):
    write_run(tmp_path, offsets())
    folder = tmp_path / "spec" / "offset" / "tt_sample_37"
    log = folder / "run.log"
    if damage == "missing seed":
        log.unlink()
        folder.rmdir()
    elif damage == "no log":
        log.unlink()
    elif damage == "twice":
        log.write_text(log.read_text() + "vos_uv = 1.0\n")
    elif damage == "garbled":
        log.write_text("vos_uv = 1O.0\n")
    else:
        log.write_text("vos_uv = nan\n")
    status, text, param = record(tmp_path)
    assert status == 1 and text is None and param is None


@pytest.mark.parametrize("sigma_cell", ["", "abc", "0", "-3.0", "inf"])
def test_bad_row_value_fails(tmp_path, sigma_cell):
    write_run(tmp_path, offsets())
    csv = tmp_path / "spec" / "values.csv"
    csv.write_text(csv.read_text().replace(repr(statistics.stdev(offsets())), sigma_cell))
    status, text, param = record(tmp_path)
    assert status == 1 and text is None and param is None


def test_row_of_another_sample_count_fails(tmp_path):
    write_run(tmp_path, offsets(), where="tt, sigma of 30 samples")
    status, text, param = record(tmp_path)
    assert status == 1 and text is None


def test_missing_values_fails(tmp_path):
    write_run(tmp_path, offsets())
    (tmp_path / "spec" / "values.csv").unlink()
    status, text, param = record(tmp_path)
    assert status == 1 and text is None


def test_unreadable_time_fails(tmp_path):
    write_run(tmp_path, offsets())
    (tmp_path / "time").write_text("")
    status, text, param = record(tmp_path, time=tmp_path / "time")
    assert status == 1 and text is None
