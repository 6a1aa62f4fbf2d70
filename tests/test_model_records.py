import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_records  # noqa: E402


def test_tone_amplitudes_of_a_known_signal():
    step = 10e-9
    t = np.arange(0, 2e-3, step)
    y = 0.015 * np.sin(2 * np.pi * 200e3 * t) + 0.002 * np.sin(2 * np.pi * 600e3 * t) + 0.3
    freq, spectrum = model_records.amplitude_spectrum(y, step)
    f1, a1 = model_records.tone(freq, spectrum, 200e3)
    f3, a3 = model_records.tone(freq, spectrum, 600e3)
    assert f1 == pytest.approx(200e3) and a1 == pytest.approx(0.015, rel=1e-3)
    assert f3 == pytest.approx(600e3) and a3 == pytest.approx(0.002, rel=1e-3)
    assert model_records.tone(freq, spectrum, 400e3)[1] < 1e-6


def test_line_fit_finds_the_bent_point_in_either_order():
    vin = np.array([-10e-3, -5e-3, 0.0, 5e-3, 10e-3])
    vout = 100 * vin
    vout[3] += 1e-3
    for order in (slice(None), slice(None, None, -1)):
        slope, _, error, worst = model_records.line_fit(vin[order], vout[order])
        assert slope == pytest.approx(100, rel=1e-3)
        assert np.argmax(np.abs(error)) == (3 if order.step is None else 1)
        assert worst == pytest.approx(np.max(np.abs(error)) / 1.0 * 100, rel=1e-3)


def test_bad_records_fail():
    with pytest.raises(ValueError):
        model_records.line_fit([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        model_records.amplitude_spectrum([0.0, np.nan] * 20, 1e-8)
    with pytest.raises(ValueError):
        model_records.amplitude_spectrum([0.0] * 4, 1e-8)
