import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

SPEC = {"min": -30, "max": 30, "unit": "uV", "about": "residual", "samples": 2}


def rows(pairs):
    return [{"row": "residual_offset", "where": where, "value": str(value)} for where, value in pairs]


@pytest.mark.parametrize("pairs", [
    [("tt sample 1", 4.0), ("tt sample 2", -25.0), ("ff_hot sample 1", 20.0), ("ff_hot sample 2", 1.0)],
    [("ff_hot sample 2", 1.0), ("ff_hot sample 1", 20.0), ("tt sample 2", -25.0), ("tt sample 1", 4.0)],
])
def test_worst_is_nearest_the_limit_in_either_order(pairs):
    s = datasheet.summarize("residual_offset", SPEC, rows(pairs), "view")
    assert s["worst"] == -25.0
    assert s["least"] == -25.0 and s["greatest"] == 20.0
    assert s["typical"] == pytest.approx(-10.5)
    assert s["corners"] == ["tt", "ff_hot"]
    assert s["status"] == "met"


def test_a_value_outside_is_worst_and_missed():
    s = datasheet.summarize("residual_offset", SPEC, rows([("tt sample 1", 29.0), ("ss_hot sample 1", -31.0)]), "v")
    assert s["worst"] == -31.0 and s["status"] == "missed"
    stretch = dict(SPEC, stretch=True)
    assert datasheet.summarize("residual_offset", stretch, rows([("tt", 31.0)]), "v")["status"].startswith(
        "missed (stretch")


def test_row_without_values_and_garbled_value():
    assert datasheet.summarize("residual_offset", SPEC, rows([]), "v") is None
    with pytest.raises(ValueError):
        datasheet.summarize("residual_offset", SPEC, rows([("tt", "nan")]), "v")
    with pytest.raises(ValueError):
        datasheet.summarize("residual_offset", SPEC, rows([("tt", "abc")]), "v")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.load_values(tmp_path / "values.csv")


def test_seed_table_reads_each_sample(tmp_path):
    for k, ripple in ((1, "20.25"), (2, "42.8")):
        folder = tmp_path / "spec" / "model" / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"# comment\nvos_uv = {k * 100}.0\nripple_transistor_mv = {ripple}\n"
                                            f"ready_gain_mm = 100.{k}\n")
    text = datasheet.seed_table(tmp_path, 2)
    lines = text.splitlines()
    assert lines[2].startswith("| 1 | 100.0 |") and "| 20.25 |" in lines[2] and lines[2].endswith("| 100.100 |")
    assert lines[3].startswith("| 2 | 200.0 |") and "| 42.80 |" in lines[3] and lines[3].endswith("| 100.200 |")
    assert "not run" in lines[2]


def test_seed_table_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.seed_table(tmp_path, 2)
