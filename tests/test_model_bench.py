import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)

US = 1e-6


def write_ac(path, f, h):
    lines = [" frequency           hre                 him"]
    lines += [f" {a:.12e}  {b:.12e} {c:.12e}" for a, b, c in zip(f, h.real, h.imag)]
    path.write_text("\n".join(lines) + "\n")
    return path


def first_order(gain, f3, f):
    return gain / (1 + 1j * f / f3)


# AC RECORD

def test_closed_loop_first_order(tmp_path):
    f = np.logspace(1, 7, 121)
    path = write_ac(tmp_path / "ac.txt", f, first_order(99.7, 54e3, f))
    gain, f3 = mb.closed_loop(*mb.read_ac(path))
    assert gain == pytest.approx(99.7, rel=1e-6)
    assert f3 == pytest.approx(54e3, rel=2e-3)


def test_closed_loop_keeps_sign():
    f = np.logspace(1, 7, 121)
    gain, f3 = mb.closed_loop(f, first_order(-100, 30e3, f))
    assert gain == pytest.approx(-100, rel=1e-6)
    assert f3 == pytest.approx(30e3, rel=2e-3)


def test_closed_loop_no_corner_fails():
    f = np.logspace(1, 4, 31)
    with pytest.raises(mb.BenchError, match="within 3 dB"):
        mb.closed_loop(f, first_order(100, 50e3, f))


def test_closed_loop_dead_circuit_fails():
    f = np.logspace(1, 7, 121)
    with pytest.raises(mb.BenchError):
        mb.closed_loop(f, np.zeros_like(f, complex))


@pytest.mark.parametrize("text", [
    "",
    " time  hre  him\n 1 2 3\n 2 3 4\n",
    " frequency  hre  him\n 10 100 0\n 20 abc 0\n",
    " frequency  hre  him\n 10 100 0\n 20 99\n",
    " frequency  hre  him\n 20 100 0\n 10 99 0\n",
    " frequency  hre  him\n 10 100 0\n",
])
def test_read_ac_garbled_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(mb.BenchError):
        mb.read_ac(path)


def test_read_ac_missing_fails(tmp_path):
    with pytest.raises(mb.BenchError, match="cannot read"):
        mb.read_ac(tmp_path / "none.txt")


# NGSPICE LOG

def test_ngspice_faults():
    log = "\n".join([
        "OSDI(debug) n.xdut.xrn1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
        "op_vout = 1.2e-05",
        "doAnalyses: TRAN:  Timestep too small; time = 2.1e-05",
        "Error: no such vector hold",
    ])
    assert len(mb.ngspice_faults(log)) == 2
    assert mb.ngspice_faults("op_vout = 1.2e-05\nNote: Simulation executed from .control section") == []


def test_log_value():
    assert mb.log_value("op_vin = 0.000000e+00\nop_vout = -2.5e-04\n", "op_vout") == -2.5e-4
    with pytest.raises(mb.BenchError):
        mb.log_value("op_vin = 0\n", "op_vout")
    with pytest.raises(mb.BenchError):
        mb.log_value("op_vout = nan\n", "op_vout")


def test_fill_leaves_no_marker():
    assert mb.fill("a @HEADER@ b", header="x") == "a x b"
    with pytest.raises(mb.BenchError):
        mb.fill("a @HEADER@ @NETLIST@", header="x")


# TIMES

def test_bias_start_ignores_the_kick():
    t = np.linspace(0, 32 * US, 32001)
    en = np.clip((t - 1.99 * US) / (20e-9), 0, 1)
    after = np.clip(t - 2 * US, 0, None)
    vr = np.where(t >= 2 * US, 0.1 * (1 + 6 * np.exp(-after / (0.1 * US))), 0.0)
    expected = 0.1 * US * math.log(6 / 0.05)
    assert mb.bias_start(t, vr, en) == pytest.approx(expected, rel=1e-2)


def test_bias_start_dead_bias_fails():
    t = np.linspace(0, 32 * US, 3201)
    en = (t >= 2 * US).astype(float)
    with pytest.raises(mb.BenchError):
        mb.bias_start(t, np.zeros_like(t), en)


def test_settling_first_order():
    tau, period, t_release = 3 * US, 5 * US, 25 * US
    row = np.arange(8001)
    t = row * 10e-9
    en = np.where(row >= 505, 1.2, 0.0)
    vout = np.where(row > 2500, 1.0 - np.exp(-(t - t_release) / tau), 0.0)
    t_en = mb.rising_edge(t, en, "en")
    release = mb.model_release(t, vout, t_en)
    assert release == pytest.approx(t_release, abs=1e-15)
    from_en, from_release = mb.settling(t, vout, t_en, release)

    # the one-period sliding average of a first-order step leaves the 1% band at this time
    expected = tau * math.log(tau / period * (math.exp(period / tau) - 1) / 0.01)
    assert from_release == pytest.approx(expected, rel=1e-3)
    assert from_en - from_release == pytest.approx(release - t_en)


def test_hold_release():
    t = np.linspace(0, 40 * US, 4001)
    hold = np.where(t < 25 * US, 1.2, 0.0)
    assert mb.hold_release(t, hold, 5 * US) == pytest.approx(25 * US, abs=10e-9)
    with pytest.raises(mb.BenchError):
        mb.hold_release(t, np.full_like(t, 1.2), 5 * US)


def test_model_that_never_moves_fails():
    t = np.linspace(0, 80 * US, 8001)
    with pytest.raises(mb.BenchError):
        mb.model_release(t, np.zeros_like(t), 5 * US)


def test_error_pct():
    assert mb.error_pct(33, 30) == pytest.approx(10)
    assert mb.error_pct(27, 30) == pytest.approx(10)
    with pytest.raises(mb.BenchError):
        mb.error_pct(30, 0)


def test_main_outside_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main() != 0
    assert " = " not in capsys.readouterr().out
