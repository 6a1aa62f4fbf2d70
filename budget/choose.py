from dataclasses import dataclass

from .layouts import ARRANGEMENTS, COMMON_CENTROID, Layout
from .mismatch import PELGROM_HV_PMOS, pair_sigma, pelgrom_pair_sigma

TOTAL_W = 600.0  # um a device
UNIT_L = 2.5  # um
UNIT_COUNTS = (1, 2, 4, 8, 16, 32)
UNIT_W_RANGE = (10.0, 80.0)  # um, wider units would need fingers
LCS = (0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1000.0)  # um

# The margin is a fraction of the unpartitioned Pelgrom pair sigma, not of the best candidate's
# sigma. Common-centroid sigmas fall towards zero at long lc, where a relative margin admits
# only the single best candidate, and no candidate is best at every lc.
MARGIN = 0.05


@dataclass
class Candidate:
    arrangement: str
    units: int
    layout: Layout
    sigma: dict  # mV against lc

    @property
    def unit_w(self):
        return self.layout.unit_w


def candidates(pelgrom=PELGROM_HV_PMOS, lcs=LCS):
    found = []
    for arrangement, pattern_of in ARRANGEMENTS.items():
        for units in UNIT_COUNTS:
            try:
                pattern = pattern_of(units)
            except ValueError:
                continue
            layout = Layout(tuple(pattern), TOTAL_W / units, UNIT_L)
            first, second = layout.devices()
            sigma = {lc: pair_sigma(first, second, lc, pelgrom) for lc in lcs}
            found.append(Candidate(arrangement, units, layout, sigma))
    return found


def choose(found, pelgrom=PELGROM_HV_PMOS, margin=MARGIN):
    """Smallest unit count of a common-centroid arrangement that stays near the best everywhere.

    Near means within margin times the unpartitioned Pelgrom pair sigma of the best candidate
    at every lc, and never above that Pelgrom sigma. Among arrangements of the same unit count
    the one with the smallest worst-case excess over the best is taken.
    """
    lcs = list(found[0].sigma)
    reference = pelgrom_pair_sigma(TOTAL_W * UNIT_L, pelgrom)
    best = {lc: min(c.sigma[lc] for c in found) for lc in lcs}

    def excess(c):
        return max(c.sigma[lc] - best[lc] for lc in lcs)

    eligible = [c for c in found
                if c.arrangement in COMMON_CENTROID
                and UNIT_W_RANGE[0] <= c.unit_w <= UNIT_W_RANGE[1]
                and excess(c) <= margin * reference
                and max(c.sigma.values()) <= reference]
    if not eligible:
        raise RuntimeError("no common-centroid candidate meets the margin at every lc")
    return min(eligible, key=lambda c: (c.units, excess(c)))


def record(chosen):
    return {
        "generated_by": "python3 -m budget choose",
        "units_per_device": chosen.units,
        "unit_w_um": chosen.unit_w,
        "unit_l_um": chosen.layout.unit_l,
        "arrangement": chosen.arrangement,
        "pattern": list(chosen.layout.pattern),
        "gap_x_um": chosen.layout.gap_x,
        "gap_y_um": chosen.layout.gap_y,
        "sigma_pair_mv": {f"{lc:g}": float(f"{s:.6g}") for lc, s in chosen.sigma.items()},
    }


def table(found, pelgrom=PELGROM_HV_PMOS):
    lcs = list(found[0].sigma)
    reference = pelgrom_pair_sigma(TOTAL_W * UNIT_L, pelgrom)
    lines = [f"pair sigma (mV), {TOTAL_W:g} um x {UNIT_L:g} um a device, "
             f"Pelgrom {pelgrom:g} mV um a device, unpartitioned Pelgrom pair {reference:.4f} mV",
             f"{'arrangement':22} {'N':>3} {'W_u':>6}" + "".join(f"{'lc=' + format(lc, 'g'):>11}" for lc in lcs)]
    for c in found:
        lines.append(f"{c.arrangement:22} {c.units:3d} {c.unit_w:6.2f}"
                     + "".join(f"{c.sigma[lc]:11.3g}" for lc in lcs))
    lines.append(f"{'best':33}" + "".join(f"{min(c.sigma[lc] for c in found):11.3g}" for lc in lcs))

    chosen = choose(found, pelgrom)
    lines.append(f"chosen: {chosen.arrangement}, N = {chosen.units}, W_u = {chosen.unit_w:g} um "
                 f"(common-centroid, unit W {UNIT_W_RANGE[0]:g} to {UNIT_W_RANGE[1]:g} um, "
                 f"within {MARGIN * reference * 1e3:.1f} uV of the best at every lc)")
    return "\n".join(lines)
