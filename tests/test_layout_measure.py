import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_cases  # noqa: E402

spec = importlib.util.spec_from_file_location("measure", ROOT / "layout" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

UNIT = (8.0, 1.0)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layout_cases.all_cases(tmp_path_factory.mktemp("layout_cases"))


def load(path):
    return measure.load(str(path))


# LATCH-UP

def test_latchup_distance_known(cases):
    assert measure.latchup_distance(*load(cases["latchup_clean"])) == pytest.approx(15.0, abs=0.01)
    assert measure.latchup_distance(*load(cases["latchup_violation"])) == pytest.approx(25.0, abs=0.01)


def test_latchup_without_n_plus_fails(cases):
    with pytest.raises(measure.MeasureError):
        measure.latchup_distance(*load(cases["m1_clean"]))


# WIDE LINES

@pytest.mark.parametrize("case, rule, space", [
    ("m1_clean", "M1.e", 0.25),
    ("m1_violation", "M1.e", 0.20),
    ("m3_clean", "Mx.e", 0.30),
    ("m3_violation", "Mx.e", 0.22),
    ("m2_huge_clean", "Mx.f", 0.70),
    ("m2_huge_violation", "Mx.f", 0.50),
    ("tm2_clean", "TM2.bR", 5.5),
    ("tm2_violation", "TM2.bR", 4.0),
])
def test_wide_space_known(cases, case, rule, space):
    found = measure.wide_spacing(*load(cases[case]))
    assert found[rule] == pytest.approx(space, abs=0.001)


def test_short_run_is_not_judged(cases):
    assert measure.wide_spacing(*load(cases["m1_short_run"]))["M1.e"] is None


def test_margin_takes_the_worst_rule(cases):
    # the huge M2 line meets Mx.e (0.5 against 0.24) and misses Mx.f (0.5 against 0.6)
    margin = measure.wide_margin(measure.wide_spacing(*load(cases["m2_huge_violation"])))
    assert margin == pytest.approx(-0.1, abs=0.001)
    margin = measure.wide_margin(measure.wide_spacing(*load(cases["m3_violation"])))
    assert margin == pytest.approx(-0.02, abs=0.001)


def test_margin_without_wide_lines_fails(cases):
    with pytest.raises(measure.MeasureError):
        measure.wide_margin(measure.wide_spacing(*load(cases["latchup_clean"])))


# CENTROIDS

def test_centroid_common_centroid_is_zero(cases):
    (pair,) = measure.centroid_separation(*load(cases["centroid_common"]), UNIT)
    assert pair["units"] == [2, 2]
    assert pair["separation"] == pytest.approx(0.0, abs=1e-6)


def test_centroid_clustered_known(cases):
    (pair,) = measure.centroid_separation(*load(cases["centroid_clustered"]), UNIT)
    assert pair["separation"] == pytest.approx(8.0, abs=1e-6)


def test_centroid_without_units_fails(cases):
    with pytest.raises(measure.MeasureError):
        measure.centroid_separation(*load(cases["centroid_common"]), (75.0, 1.0))


# INPUTS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(str(tmp_path / "missing.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(measure.MeasureError):
        measure.load(str(path))


def test_garbled_partition_fails(tmp_path):
    path = tmp_path / "partition.json"
    path.write_text('{"unit_w_um": "wide"}')
    with pytest.raises(measure.MeasureError):
        measure.unit_of(str(path))


def test_netlist_units_counted(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text("X1 a b c c sg13_hv_pmos w=8u l=1u\nX2 a b c c sg13_hv_pmos w=8u l=1u\n"
                    "X3 a b c c sg13_hv_pmos w=4u l=1u\n")
    assert measure.netlist_units(str(path), UNIT) == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.netlist_units(str(tmp_path / "none.spice"), UNIT)


def test_command_line_on_a_case(cases):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "measure.py"), str(cases["latchup_clean"])],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0  # the case has no wide line and no pair, so the script must fail
