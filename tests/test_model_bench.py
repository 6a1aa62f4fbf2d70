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


# TIME CONSTANT, READY GAIN AND RIPPLE

def wake_record(tau=3 * US, step=1.0, t_release=25 * US, triangle_pp=0.0, row=10e-9, t_stop=70 * US):
    """A first-order step released at t_release with a zero-mean chopper triangle on it, held at zero
    before, as the model writes it."""
    t = np.arange(round(t_stop / row) + 1) * row
    since = t - t_release
    phase = (t / mb.PERIOD) % 1
    triangle = triangle_pp * (np.abs(2 * phase - 1) - 0.5)
    vout = np.where(since > 0, step * (1 - np.exp(-since / tau)) + triangle, 0.0)
    return t, vout


@pytest.mark.parametrize("tau", [2.3 * US, 3 * US, 3.8 * US])
def test_settle_tau_first_order_with_triangle(tau):
    t, vout = wake_record(tau=tau, triangle_pp=40e-3)
    assert mb.settle_tau(t, vout, 25 * US) == pytest.approx(tau, rel=2e-3)


def test_settle_tau_negative_step():
    t, vout = wake_record(step=-0.8, triangle_pp=20e-3)
    assert mb.settle_tau(t, vout, 25 * US) == pytest.approx(3 * US, rel=2e-3)


def test_settle_tau_skips_a_slewing_start():
    # A ramp over the first 2 us after the release, then the exponential, must not enter the fit.
    t, vout = wake_record()
    since = t - 25 * US
    vout = np.where((since > 0) & (since < 2 * US), 0.1 * since / US, vout)
    assert mb.settle_tau(t, vout, 25 * US) == pytest.approx(3 * US, rel=2e-3)


def test_settle_tau_counts_from_the_release():
    # Told the release is a period early, the fit takes in the sliding average's first period.
    t, vout = wake_record()
    assert not mb.settle_tau(t, vout, 20 * US) == pytest.approx(3 * US, rel=1e-2)


def damped(t, tau, ring):
    since = np.clip(t - 25 * US, 0, None)
    return np.where(t > 25 * US, 1 - np.exp(-since / tau) * np.cos(2 * np.pi * since / ring), 0.0)


def test_settle_tau_overshoot_fails():
    t = np.arange(7001) * 10e-9
    with pytest.raises(mb.BenchError, match="overshoots"):
        mb.settle_tau(t, damped(t, 8 * US, 24 * US), 25 * US)


def test_settle_tau_sign_change_inside_the_window_fails():
    # This average has crossed its final value by the time the window opens.
    t = np.arange(7001) * 10e-9
    with pytest.raises(mb.BenchError, match="crossed"):
        mb.settle_tau(t, damped(t, 4 * US, 16 * US), 25 * US)


def test_settle_tau_too_few_points_fails():
    t, vout = wake_record(row=0.5 * US)
    with pytest.raises(mb.BenchError, match="fewer than"):
        mb.settle_tau(t, vout, 25 * US)


def test_settle_tau_unsettled_record_fails():
    t, vout = wake_record(tau=20 * US)
    with pytest.raises(mb.BenchError, match="final value"):
        mb.settle_tau(t, vout, 25 * US)


def test_settle_tau_dead_output_fails():
    t = np.arange(7001) * 10e-9
    with pytest.raises(mb.BenchError):
        mb.settle_tau(t, np.zeros_like(t), 25 * US)


def ready_record(gain=100.37, vin=10e-3, t_ready=60.005 * US):
    t, vout = wake_record(step=0.99 * gain * vin, triangle_pp=20e-3)
    vout = vout + np.where(t > 60 * US, 0.01 * gain * vin, 0.0)
    ready = np.where(t >= t_ready, 1.2, 0.0)
    return t, vout, np.full_like(t, vin), ready


def test_ready_gain_reads_the_period_after_ready():
    t, vout, vin, ready = ready_record()
    assert mb.ready_gain(t, vout, vin, ready, 5.05 * US) == pytest.approx(100.37, rel=2e-5)


def test_ready_gain_negative_input():
    t, vout, vin, ready = ready_record(vin=-10e-3)
    assert mb.ready_gain(t, vout, vin, ready, 5.05 * US) == pytest.approx(100.37, rel=2e-5)


def test_ready_gain_no_ready_fails():
    t, vout, vin, ready = ready_record()
    with pytest.raises(mb.BenchError, match="never rises"):
        mb.ready_gain(t, vout, vin, np.zeros_like(t), 5.05 * US)


def test_ready_gain_late_ready_fails():
    t, vout, vin, ready = ready_record(t_ready=66 * US)
    with pytest.raises(mb.BenchError, match="less than a period"):
        mb.ready_gain(t, vout, vin, ready, 5.05 * US)


def test_ready_gain_no_input_fails():
    t, vout, vin, ready = ready_record()
    with pytest.raises(mb.BenchError, match="below 1 uV"):
        mb.ready_gain(t, vout, np.zeros_like(t), ready, 5.05 * US)


def test_end_ripple_triangle():
    t, vout = wake_record(step=0.0, triangle_pp=23e-3)
    assert mb.end_ripple(t, vout) == pytest.approx(23e-3, rel=1e-6)


@pytest.mark.parametrize("last, before", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_end_ripple_takes_the_worst_period(last, before):
    t, vout = wake_record(step=0.0)
    phase = (t / mb.PERIOD) % 1
    triangle = np.abs(2 * phase - 1) - 0.5
    vout = vout + np.where(t > 65 * US, last, np.where(t > 60 * US, before, 0.0)) * triangle
    assert mb.end_ripple(t, vout) == pytest.approx(3e-3, rel=1e-3)


def test_end_ripple_short_record_fails():
    t, vout = wake_record(t_stop=8 * US)
    with pytest.raises(mb.BenchError):
        mb.end_ripple(t, vout)


# OFFSET AND SEED

def test_split_offset():
    chopped, unchopped = mb.split_offset(-245.0e-6 + 0.24e-6, 245.0e-6 + 0.24e-6)
    assert chopped == pytest.approx(-245.0e-6, rel=1e-9)
    assert unchopped == pytest.approx(0.24e-6, rel=1e-6)
    assert mb.split_offset(530e-6, -526e-6) == pytest.approx((528e-6, 2e-6), rel=1e-9)


MISMATCH_HEADER = """\
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=2
"""
PLAIN_HEADER = MISMATCH_HEADER.replace("_mismatch", "")


def test_mismatch_seed():
    assert mb.mismatch_seed({"SIGNOFF_SEED": "2"}, MISMATCH_HEADER) == 2
    assert mb.mismatch_seed({"SIGNOFF_SEED": ""}, PLAIN_HEADER) is None
    assert mb.mismatch_seed({}, PLAIN_HEADER) is None


@pytest.mark.parametrize("environ, header", [
    ({"SIGNOFF_SEED": "2"}, PLAIN_HEADER),
    ({"SIGNOFF_SEED": ""}, MISMATCH_HEADER),
    ({"SIGNOFF_SEED": "two"}, MISMATCH_HEADER),
    ({"SIGNOFF_SEED": "2"}, ""),
    ({"SIGNOFF_SEED": "2"}, MISMATCH_HEADER.replace("mos_tt_mismatch", "mos_tt")),
])
def test_mismatch_seed_disagreement_fails(environ, header):
    with pytest.raises(mb.BenchError):
        mb.mismatch_seed(environ, header)
