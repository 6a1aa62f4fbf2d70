from .metrics import (edge_time, period_average, ripple_pp, settle_time,
                      sliding_average)
from .wave import WaveError, read_wave

__all__ = ["WaveError", "read_wave", "period_average", "ripple_pp",
           "sliding_average", "settle_time", "edge_time"]
