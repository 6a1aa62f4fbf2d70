from dataclasses import dataclass

from .mismatch import Rect

GAP_X = 1.0  # um
GAP_Y = 2.0  # um


# PATTERNS

def interdigitated(units):
    return ["AB" * units]


def clustered(units):
    return ["A" * units + "B" * units]


def _mirrored(length):
    """ABBA repeated to the given length."""
    return ("ABBA" * (length // 4 + 1))[:length]


def _swap(row):
    return row.translate(str.maketrans("AB", "BA"))


def common_centroid_row(units):
    if units % 2:
        raise ValueError(f"a common-centroid row needs an even unit count, not {units}")
    return [_mirrored(2 * units)]


def common_centroid_array(units, rows=2):
    """Rows of ABBA.. and BAAB.., stacked as ABBA in y when there are four or more.

    Every pair of rows holds one A and one B in each column, so both devices share their centroid.
    """
    if rows % 2 or (2 * units) % rows:
        raise ValueError(f"{units} units a device do not fill {rows} rows")
    length = 2 * units // rows
    if length % 2:
        raise ValueError(f"rows of {length} units cannot hold both devices equally")
    base = _mirrored(length)
    return [base if r % 4 in (0, 3) else _swap(base) for r in range(rows)]


ARRANGEMENTS = {
    "interdigitated": interdigitated,
    "clustered": clustered,
    "common-centroid-row": common_centroid_row,
    "common-centroid-2row": lambda units: common_centroid_array(units, rows=2),
    "common-centroid-4row": lambda units: common_centroid_array(units, rows=4),
}

COMMON_CENTROID = ("common-centroid-row", "common-centroid-2row", "common-centroid-4row")


# GEOMETRY

@dataclass(frozen=True)
class Layout:
    """Rows of letters, A for a unit of the first device and B for the second.

    Each unit is a gate of unit_w (x) by unit_l (y). Columns are unit_w + gap_x apart and rows
    unit_l + gap_y apart, the gaps holding diffusion, contacts and wiring between unit gates.
    """

    pattern: tuple
    unit_w: float
    unit_l: float
    gap_x: float = GAP_X
    gap_y: float = GAP_Y

    def devices(self):
        """The unit rectangles of device A and of device B."""
        first, second = [], []
        for r, row in enumerate(self.pattern):
            for c, letter in enumerate(row):
                unit = Rect(c * (self.unit_w + self.gap_x), r * (self.unit_l + self.gap_y),
                            self.unit_w, self.unit_l)
                if letter == "A":
                    first.append(unit)
                elif letter == "B":
                    second.append(unit)
                else:
                    raise ValueError(f"pattern letter {letter!r} is neither A nor B")
        return first, second


def centroids(first, second):
    """Area-weighted centres of the two devices, (x, y) each."""
    def centre(device):
        area = sum(r.area for r in device)
        return (sum(r.area * (r.x0 + r.x1) / 2 for r in device) / area,
                sum(r.area * (r.y0 + r.y1) / 2 for r in device) / area)
    return centre(first), centre(second)
