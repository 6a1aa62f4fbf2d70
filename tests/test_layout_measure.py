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
PATTERN = ["ABBA", "BAAB"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layout_cases.all_cases(tmp_path_factory.mktemp("layout_cases"))


def drawn(path):
    return measure.Drawn(*measure.load(str(path)))


# CENTROIDS

def test_centroid_common_centroid_is_zero(cases):
    pairs = measure.centroid_separation(drawn(cases["common"]), UNIT)
    assert [p["units"] for p in pairs] == [[2, 2], [2, 2]]
    assert max(p["separation"] for p in pairs) == pytest.approx(0.0, abs=1e-6)


def test_centroid_clustered_known(cases):
    pairs = measure.centroid_separation(drawn(cases["clustered"]), UNIT)
    assert max(p["separation"] for p in pairs) == pytest.approx(8.0, abs=1e-6)


def test_centroid_without_units_fails(cases):
    with pytest.raises(measure.MeasureError):
        measure.centroid_separation(drawn(cases["common"]), (75.0, 1.0))


# PATTERN

@pytest.mark.parametrize("row, expected, errors", [
    ("DABBAD", "ABBA", 0),
    ("ABBAD", "ABBA", 1),
    ("ABBA", "ABBA", 2),
    ("DAABBD", "ABBA", 2),
    ("DABDAD", "ABBA", 1),
    ("DABBD", "ABBA", 1),
])
def test_row_errors(row, expected, errors):
    assert measure.row_errors(row, expected) == errors


def test_array_takes_the_better_naming():
    errors, rows = measure.array_errors([["D", 2, 1, 1, 2, "D"], ["D", 1, 2, 2, 1, "D"]], PATTERN)
    assert errors == 0
    assert rows == ["DABBAD", "DBAABD"]


def test_array_missing_row_counts_its_positions():
    errors, _ = measure.array_errors([["D", 1, 2, 2, 1, "D"]], PATTERN)
    assert errors == 6


@pytest.mark.parametrize("case, errors", [("common", 0), ("clustered", 4), ("no_end_dummy", 1)])
def test_pattern_read_from_the_gds(cases, case, errors):
    (array,) = measure.pattern_errors(drawn(cases[case]), UNIT, PATTERN)
    assert array["errors"] == errors


def test_pattern_without_units_fails(cases):
    with pytest.raises(measure.MeasureError):
        measure.pattern_errors(drawn(cases["switches_bare"]), UNIT, PATTERN)


def test_resistor_array_errors():
    pattern = ["DPPPD", "DANBD"]
    assert measure.resistor_errors(["DPPPD", "DANBD"], pattern) == 0
    assert measure.resistor_errors(["DPPPD", "DNABD"], pattern) == 2
    assert measure.resistor_errors(["PPPD", "DANBD"], pattern) == 1
    assert measure.resistor_errors(["DPPPD"], pattern) == 5


def test_resistor_pattern_without_end_dummies_fails():
    with pytest.raises(measure.MeasureError):
        measure.resistor_errors(["PPP"], ["PPP"])


# RINGS

def test_switch_groups_cluster(cases):
    assert len(measure.switch_groups(drawn(cases["switches_bare"]))) == 1


def test_closed_ring_encloses(cases):
    holes = measure.ring_holes(*measure.load(str(cases["switches_ringed"])))
    assert len(holes) == 1
    assert measure.ring_holes(*measure.load(str(cases["switches_open_ring"]))) == []


def test_unringed_needs_both_kinds(cases):
    with pytest.raises(measure.MeasureError):
        measure.unringed(drawn(cases["switches_ringed"]), UNIT)


def test_pair_well_without_ring_is_counted(cases):
    holes = measure.ring_holes(*measure.load(str(cases["no_ring"])))
    assert holes == []
    holes = measure.ring_holes(*measure.load(str(cases["common"])))
    assert len(holes) == 2


# MIRROR PAIRS

def netlist(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    return str(path)


PARTNER = {"a1": "a2", "a2": "a1", "b1": "b2", "b2": "b1"}


def test_mirror_difference_known(tmp_path):
    caps = measure.capacitances(netlist(tmp_path, "C0 a1 ph 1.2f\nC1 a2 ph 1.0f\nC2 a1 b1 3e-16\nC3 a2 b2 3e-16\n"
                                                  "C4 a1 a2 5e-16\n"))
    difference, pair = measure.mirror_difference(caps, PARTNER)
    assert difference == pytest.approx(0.2, abs=1e-9)
    assert pair in (("a1", "ph"), ("a2", "ph"))


def test_mirror_missing_partner_counts_whole(tmp_path):
    caps = measure.capacitances(netlist(tmp_path, "C0 b1 vss 0.4f\n"))
    assert measure.mirror_difference(caps, PARTNER)[0] == pytest.approx(0.4)


def test_unlabelled_net_fails(tmp_path):
    caps = measure.capacitances(netlist(tmp_path, "C0 a1 a_100_200# 0.4f\nC1 a2 vss 0.4f\n"))
    with pytest.raises(measure.MeasureError):
        measure.mirror_difference(caps, PARTNER)


def test_unread_capacitor_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.capacitances(netlist(tmp_path, "C0 a1 a2 lots\n"))


def test_netlist_without_capacitance_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.capacitances(netlist(tmp_path, "X1 a b c c sg13_hv_pmos w=8u l=1u\n"))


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
        measure.read_partition(str(path))


def test_partition_pattern_of_other_letters_fails(tmp_path):
    path = tmp_path / "partition.json"
    path.write_text('{"unit_w_um": 8, "unit_l_um": 1, "pattern": ["ABCA"]}')
    with pytest.raises(measure.MeasureError):
        measure.read_partition(str(path))


def test_netlist_units_counted(tmp_path):
    path = netlist(tmp_path, "X1 a b c c sg13_hv_pmos w=8u l=1u\nX2 a b c c sg13_hv_pmos w=8u l=1u\n"
                             "X3 a b c c sg13_hv_pmos w=4u l=1u\n")
    assert measure.netlist_units(path, UNIT) == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.netlist_units(str(tmp_path / "none.spice"), UNIT)


def test_command_line_on_a_case(cases, tmp_path):
    path = netlist(tmp_path, "X1 a b c c sg13_hv_pmos w=8u l=1u\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "measure.py"), str(cases["common"]),
                             "--netlist", path], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0  # the netlist's unit count differs from the case's
