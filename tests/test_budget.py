import json
import math
from itertools import product

import pytest
from scipy import integrate

from budget import PARTITION_FILE, PartitionError, load_partition
from budget.choose import TOTAL_W, UNIT_L, candidates, choose, record
from budget.layouts import ARRANGEMENTS, COMMON_CENTROID, Layout, centroids
from budget.mismatch import (PELGROM_HV_PMOS, Rect, covariance, pair_variance, peak,
                             pelgrom_pair_sigma, variance)

# REFERENCES COMPUTED HERE


def axis_integral_quad(a0, a1, b0, b1, lc):
    """Integral of exp(-(x - y)^2 / lc^2) over two intervals, as one quadrature over u = x - y.

    The weight of u is the length of the x for which x - u still lies in [b0, b1].
    """
    def weight(u):
        return max(0.0, min(a1, b1 + u) - max(a0, b0 + u))
    low, high = a0 - b1, a1 - b0
    kinks = sorted(u for u in {a0 - b0, a1 - b1, 0.0} if low < u < high)
    value, _ = integrate.quad(lambda u: math.exp(-(u / lc) ** 2) * weight(u), low, high,
                              points=kinks or None, epsabs=0.0, epsrel=1e-12, limit=200)
    return value


def axis_integral_dblquad(a0, a1, b0, b1, lc):
    value, _ = integrate.dblquad(lambda y, x: math.exp(-((x - y) / lc) ** 2), a0, a1, b0, b1,
                                 epsabs=0.0, epsrel=1e-10)
    return value


def unpartitioned_pair_variance(width, length, dx, dy, lc, a):
    """Two equal rectangles whose corners are dx and dy apart, from the erf form.

    Self term along one axis: lc sqrt(pi) s erf(s / lc) + lc^2 (exp(-s^2 / lc^2) - 1).
    Cross term: (lc^2 / 2) (F(d + s) - 2 F(d) + F(d - s)), F(u) = sqrt(pi) u / lc erf(u / lc) + exp(-u^2 / lc^2).
    """
    def self_term(s):
        return lc * math.sqrt(math.pi) * s * math.erf(s / lc) + lc**2 * (math.exp(-(s / lc) ** 2) - 1)

    def shape(u):
        return math.sqrt(math.pi) * u / lc * math.erf(u / lc) + math.exp(-(u / lc) ** 2)

    def cross_term(s, d):
        return 0.5 * lc**2 * (shape(d + s) - 2 * shape(d) + shape(d - s))

    area = width * length
    same = self_term(width) * self_term(length)
    apart = cross_term(width, dx) * cross_term(length, dy)
    return 2 * a * (same - apart) / area**2


def fourth_moment_coefficient(first, second):
    """Integral of f(p) f(q) |p - q|^4 with f = 1 / area on the first device, -1 / area on the second.

    Exact polynomial moments of uniform rectangles. For a pair whose centroids coincide,
    var / a tends to this times 1 / (2 lc^4), the r^4 term of exp(-r^2 / lc^2).
    """
    def moments(lo, hi):
        return [(hi ** (k + 1) - lo ** (k + 1)) / ((k + 1) * (hi - lo)) for k in range(5)]

    def difference_moment(p, q, order):
        return sum(math.comb(order, k) * p[k] * (-1) ** (order - k) * q[order - k] for k in range(order + 1))

    weights = [1.0 / len(first)] * len(first) + [-1.0 / len(second)] * len(second)
    rects = first + second
    total = 0.0
    for (wi, ri), (wj, rj) in product(zip(weights, rects), repeat=2):
        px, qx = moments(ri.x0, ri.x1), moments(rj.x0, rj.x1)
        py, qy = moments(ri.y0, ri.y1), moments(rj.y0, rj.y1)
        r4 = (difference_moment(px, qx, 4) + 2 * difference_moment(px, qx, 2) * difference_moment(py, qy, 2)
              + difference_moment(py, qy, 4))
        total += wi * wj * r4
    return total


def pair(arrangement, units, total_w=TOTAL_W, unit_l=UNIT_L):
    return Layout(tuple(ARRANGEMENTS[arrangement](units)), total_w / units, unit_l).devices()


# UNPARTITIONED PAIR AGAINST ITS CLOSED FORM

@pytest.mark.parametrize("width, length, dx, dy, lc", [
    (4.0, 2.0, 7.0, 1.5, 0.05),
    (4.0, 2.0, 7.0, 1.5, 2.5),
    (4.0, 2.0, 7.0, 1.5, 40.0),
    (40.0, 2.0, 41.0, 0.5, 2.0),
    (40.0, 2.0, 41.0, 0.5, 30.0),
])
def test_unpartitioned_pair_matches_erf_form_and_quadrature(width, length, dx, dy, lc):
    first, second = [Rect(0.0, 0.0, width, length)], [Rect(dx, dy, width, length)]
    a = peak(PELGROM_HV_PMOS, lc)

    model = pair_variance(first, second, lc, a)
    closed = unpartitioned_pair_variance(width, length, dx, dy, lc, a)
    self_x = axis_integral_quad(0.0, width, 0.0, width, lc)
    self_y = axis_integral_quad(0.0, length, 0.0, length, lc)
    cross_x = axis_integral_quad(0.0, width, dx, dx + width, lc)
    cross_y = axis_integral_quad(0.0, length, dy, dy + length, lc)
    quadrature = 2 * a * (self_x * self_y - cross_x * cross_y) / (width * length) ** 2

    assert model == pytest.approx(closed, rel=1e-9)
    assert model == pytest.approx(quadrature, rel=1e-8)
    terms = variance(first, lc, a) + variance(second, lc, a) - 2 * covariance(first, second, lc, a)
    assert model == pytest.approx(terms, rel=1e-8)


def test_axis_integral_against_double_quadrature():
    first, second = [Rect(0.0, 0.0, 3.0, 1.0)], [Rect(1.0, 2.5, 2.0, 1.5)]
    lc = 1.7
    a = 2.0
    x = axis_integral_dblquad(0.0, 3.0, 1.0, 3.0, lc)
    y = axis_integral_dblquad(0.0, 1.0, 2.5, 4.0, lc)
    assert covariance(first, second, lc, a) == pytest.approx(a * x * y / (3.0 * 3.0), rel=1e-8)
    self_x = axis_integral_dblquad(0.0, 3.0, 0.0, 3.0, lc)
    self_y = axis_integral_dblquad(0.0, 1.0, 0.0, 1.0, lc)
    assert variance(first, lc, a) == pytest.approx(a * self_x * self_y / 9.0, rel=1e-8)


def test_far_pair_is_two_independent_devices_and_calibrated():
    lc = 0.5
    first, second = [Rect(0.0, 0.0, 400.0, 300.0)], [Rect(2000.0, 0.0, 400.0, 300.0)]
    a = peak(PELGROM_HV_PMOS, lc)
    assert covariance(first, second, lc, a) == 0.0
    assert math.sqrt(variance(first, lc, a)) == pytest.approx(PELGROM_HV_PMOS / math.sqrt(400 * 300), rel=1e-3)
    assert pair_variance(first, second, lc, a) == pytest.approx(2 * variance(first, lc, a), rel=1e-12)


# NO PARTITIONING GAIN AS LC GOES TO ZERO

def test_no_partitioning_gain_at_short_lc():
    lc = 1e-4
    a = peak(PELGROM_HV_PMOS, lc)
    pelgrom = pelgrom_pair_sigma(TOTAL_W * UNIT_L) ** 2
    seen = 0
    for arrangement, units in product(ARRANGEMENTS, (1, 2, 4, 8, 16, 32)):
        try:
            first, second = pair(arrangement, units)
        except ValueError:
            continue
        assert pair_variance(first, second, lc, a) == pytest.approx(pelgrom, rel=1e-3), (arrangement, units)
        seen += 1
    assert seen >= 20


# COMMON-CENTROID VARIANCE VANISHES AS LC GOES TO INFINITY

def test_offset_centroids_follow_the_second_order_limit():
    """var / a -> 2 |c1 - c2|^2 / lc^2 when the centroids differ."""
    for first, second in (pair("clustered", 1, total_w=20.0), pair("interdigitated", 4, total_w=20.0),
                          ([Rect(0.0, 0.0, 5.0, 2.0)], [Rect(30.0, 10.0, 5.0, 2.0)])):
        (x1, y1), (x2, y2) = centroids(first, second)
        distance2 = (x1 - x2) ** 2 + (y1 - y2) ** 2
        for lc in (1e4, 1e5):
            normalized = pair_variance(first, second, lc, 1.0) * lc**2
            assert normalized == pytest.approx(2 * distance2, rel=1e-3)


def test_common_centroid_row_follows_the_fourth_order_limit():
    first, second = pair("common-centroid-row", 2, total_w=20.0)
    (x1, y1), (x2, y2) = centroids(first, second)
    assert (x1, y1) == pytest.approx((x2, y2), abs=1e-12)
    coefficient = fourth_moment_coefficient(first, second)
    assert coefficient > 0
    for lc in (1e3, 1e4):
        assert pair_variance(first, second, lc, 1.0) * lc**4 == pytest.approx(coefficient / 2, rel=1e-3)


@pytest.mark.parametrize("arrangement", COMMON_CENTROID)
def test_common_centroid_variance_vanishes_against_offset_pair(arrangement):
    first, second = pair(arrangement, 4, total_w=40.0)
    apart = [Rect(0.0, 0.0, 40.0, 1.0)], [Rect(60.0, 0.0, 40.0, 1.0)]
    ratios = []
    for lc in (1e2, 1e3, 1e4):
        common = pair_variance(first, second, lc, 1.0)
        offset = pair_variance(*apart, lc, 1.0)
        assert 0.0 <= common < offset
        ratios.append(common / offset)
    assert ratios[1] < 0.02 * ratios[0] + 1e-12
    assert ratios[2] < 0.02 * ratios[1] + 1e-12
    assert ratios[2] < 1e-4


def test_calibrated_pair_sigma_vanishes_at_long_lc():
    first, second = pair("common-centroid-2row", 8)
    sigmas = [math.sqrt(pair_variance(first, second, lc, peak(PELGROM_HV_PMOS, lc))) for lc in (1e3, 1e4, 1e5)]
    assert sigmas[0] < 1e-3 * pelgrom_pair_sigma(TOTAL_W * UNIT_L)
    assert sigmas[1] < 1e-2 * sigmas[0] and sigmas[2] < 1e-2 * sigmas[1]


# LAYOUTS

COMMON_CENTROID_CASES = [(arrangement, units) for arrangement in COMMON_CENTROID for units in (2, 4, 8, 16, 32)
                         if units >= 4 or arrangement != "common-centroid-4row"]


@pytest.mark.parametrize("arrangement, units", COMMON_CENTROID_CASES)
def test_common_centroid_patterns_share_centroid(arrangement, units):
    first, second = pair(arrangement, units)
    assert len(first) == len(second) == units
    (x1, y1), (x2, y2) = centroids(first, second)
    assert x1 == pytest.approx(x2, abs=1e-9) and y1 == pytest.approx(y2, abs=1e-9)


def test_interdigitated_centroids_one_pitch_apart():
    first, second = pair("interdigitated", 8)
    (x1, _), (x2, _) = centroids(first, second)
    assert x2 - x1 == pytest.approx(TOTAL_W / 8 + 1.0)


# CHOICE AND PARTITION FILE

def test_partition_file_is_current():
    found = candidates()
    chosen = choose(found)
    assert chosen.arrangement in COMMON_CENTROID
    assert all(s <= pelgrom_pair_sigma(TOTAL_W * UNIT_L) for s in chosen.sigma.values())
    assert json.loads(PARTITION_FILE.read_text()) == record(chosen)
    partition = load_partition()
    assert partition.units_per_device * partition.unit_w_um == pytest.approx(TOTAL_W)
    assert 10.0 <= partition.unit_w_um <= 80.0


def good_record():
    return json.loads(PARTITION_FILE.read_text())


def test_loader_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_partition(tmp_path / "partition.json")


@pytest.mark.parametrize("text", ["", "{", "not json", "[]", "null", '{"units_per_device": 8}'])
def test_loader_fails_on_garbled_file(tmp_path, text):
    path = tmp_path / "partition.json"
    path.write_text(text)
    with pytest.raises(PartitionError):
        load_partition(path)


@pytest.mark.parametrize("change", [
    {"generated_by": "by hand"},
    {"units_per_device": 7},
    {"units_per_device": "8"},
    {"units_per_device": True},
    {"unit_w_um": -75.0},
    {"unit_w_um": "75"},
    {"unit_l_um": 0.0},
    {"arrangement": "diagonal"},
    {"pattern": ["ABBAABBA"]},
    {"pattern": ["ABBAABBA", "BAABBABA"]},
    {"gap_x_um": None},
    {"sigma_pair_mv": {}},
    {"sigma_pair_mv": {"ten": 0.1}},
    {"sigma_pair_mv": {"10": "small"}},
])
def test_loader_fails_on_wrong_field(tmp_path, change):
    path = tmp_path / "partition.json"
    path.write_text(json.dumps(good_record() | change))
    with pytest.raises(PartitionError):
        load_partition(path)


@pytest.mark.parametrize("key", ["generated_by", "units_per_device", "unit_w_um", "unit_l_um", "arrangement",
                                 "pattern", "gap_x_um", "gap_y_um", "sigma_pair_mv"])
def test_loader_fails_on_missing_field(tmp_path, key):
    broken = good_record()
    del broken[key]
    path = tmp_path / "partition.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(PartitionError):
        load_partition(path)
