import json
import math
from dataclasses import dataclass
from pathlib import Path

from .layouts import ARRANGEMENTS

PARTITION_FILE = Path(__file__).with_name("partition.json")
GENERATED_BY = "python3 -m budget choose"


class PartitionError(ValueError):
    pass


@dataclass(frozen=True)
class Partition:
    units_per_device: int
    unit_w_um: float
    unit_l_um: float
    arrangement: str
    pattern: tuple
    gap_x_um: float
    gap_y_um: float
    sigma_pair_mv: dict


def _positive(record, key, allow_zero=False):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PartitionError(f"{key} is not a number: {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        raise PartitionError(f"{key} is out of range: {value!r}")
    return float(value)


def parse_partition(record):
    if not isinstance(record, dict):
        raise PartitionError("the partition is not a JSON object")
    if record.get("generated_by") != GENERATED_BY:
        raise PartitionError(f"generated_by is not {GENERATED_BY!r}")

    units = record.get("units_per_device")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise PartitionError(f"units_per_device is not a positive integer: {units!r}")

    arrangement = record.get("arrangement")
    if arrangement not in ARRANGEMENTS:
        raise PartitionError(f"unknown arrangement {arrangement!r}")
    pattern = record.get("pattern")
    try:
        expected = ARRANGEMENTS[arrangement](units)
    except ValueError as error:
        raise PartitionError(str(error)) from error
    if pattern != expected:
        raise PartitionError(f"pattern {pattern!r} is not the {arrangement} pattern {expected!r}")

    sigma = record.get("sigma_pair_mv")
    if not isinstance(sigma, dict) or not sigma:
        raise PartitionError("sigma_pair_mv is missing or empty")
    try:
        sigma = {float(lc): float(value) for lc, value in sigma.items()}
    except (TypeError, ValueError) as error:
        raise PartitionError(f"sigma_pair_mv is garbled: {error}") from error
    if not all(math.isfinite(lc) and lc > 0 and math.isfinite(s) and s >= 0 for lc, s in sigma.items()):
        raise PartitionError("sigma_pair_mv holds an invalid lc or sigma")

    return Partition(
        units_per_device=units,
        unit_w_um=_positive(record, "unit_w_um"),
        unit_l_um=_positive(record, "unit_l_um"),
        arrangement=arrangement,
        pattern=tuple(pattern),
        gap_x_um=_positive(record, "gap_x_um", allow_zero=True),
        gap_y_um=_positive(record, "gap_y_um", allow_zero=True),
        sigma_pair_mv=sigma,
    )


def load_partition(path=PARTITION_FILE):
    """Read and check the partition file. A missing or malformed file raises."""
    text = Path(path).read_text()
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise PartitionError(f"{path} is not valid JSON: {error}") from error
    return parse_partition(record)


def write_partition(record, path=PARTITION_FILE):
    parse_partition(record)
    Path(path).write_text(json.dumps(record, indent=2) + "\n")
