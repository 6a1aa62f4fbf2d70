import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.metrics import period_average  # noqa: E402
from meas.wave import read_wave  # noqa: E402

PERIOD = 5e-6
T_EN = 5.05e-6
SOURCES = ["rtl/tafbridge_seq.sv", "rtl/tafbridge_model.sv", "benches/model_wake_tb.sv"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LINEARITY_INPUTS_MV = [-12, -10, -7.5, -5, -2.5, -1, 1, 2.5, 5, 7.5, 10, 12]
SPECTRUM_STOP = 2.05e-3       # 400 whole periods after 50 us
SPECTRUM_START = 50e-6


def parameters(run, corner):
    log = run / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"model_records: no model bench log {log}; run make test first")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    needed = ["gain", "f_cl_khz", "vos_uv", "t_start_us"]
    if any(k not in figures for k in needed):
        raise SystemExit(f"model_records: {log} lacks one of {needed}")
    return figures


def run_model(sim, record, gain, fcl_hz, vos_v, tstart_s, vin_v, tstop_s):
    args = ["vvp", str(sim), f"+gain={gain!r}", f"+fcl_hz={fcl_hz!r}", f"+vos_v={vos_v!r}",
            f"+tstart_s={tstart_s!r}", f"+ten_s={T_EN!r}", f"+vin_v={vin_v!r}", f"+tstop_s={tstop_s!r}",
            f"+out={record}"]
    done = subprocess.run(args, capture_output=True, text=True)
    if done.returncode or "model_args_missing" in done.stdout or not Path(record).is_file():
        raise SystemExit(f"model_records: the model run failed:\n{done.stdout}{done.stderr}")


def line_fit(vin, vout):
    """Least-squares line through the points, each point's error from it, and the largest error in
    percent of half the output range."""
    if len(vin) < 3 or len(vin) != len(vout) or np.ptp(vout) == 0:
        raise ValueError("a line fit needs three or more points with a spread of outputs")
    slope, intercept = np.polyfit(vin, vout, 1)
    error = np.asarray(vout) - (slope * np.asarray(vin) + intercept)
    return slope, intercept, error, np.max(np.abs(error)) / (np.ptp(vout) / 2) * 100


def amplitude_spectrum(y, step):
    """Single-sided amplitude spectrum of a uniformly sampled record, Hann window, mean removed."""
    y = np.asarray(y, float)
    if len(y) < 16 or not np.all(np.isfinite(y)):
        raise ValueError("the record is too short or holds a value that is not finite")
    window = np.hanning(len(y))
    return np.fft.rfftfreq(len(y), step), np.abs(np.fft.rfft((y - y.mean()) * window)) * 2 / window.sum()


def tone(freq, spectrum, f, bins=3):
    """Frequency and amplitude of the largest line within a few bins of f."""
    near = np.abs(freq - f) <= bins * (freq[1] - freq[0])
    if not near.any():
        raise ValueError(f"no bins near {f:g} Hz")
    k = np.argmax(spectrum[near])
    return float(freq[near][k]), float(spectrum[near][k])


def main(argv=None):
    p = argparse.ArgumentParser(description="Long records of the real-number model: linearity over the "
                                            "input range and the output spectrum, written into doc/.")
    p.add_argument("--run", type=Path, default=ROOT / "build/signoff/tafbridge")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vos-uv", type=float, required=True, help="raw offset of the spectrum record")
    p.add_argument("--name", required=True, help="the run, as the record names it")
    p.add_argument("--out", type=Path, default=ROOT / "doc/model_records.rst")
    a = p.parse_args(argv)

    figures = parameters(a.run, a.corner)
    gain, fcl_hz, tstart_s = figures["gain"], figures["f_cl_khz"] * 1e3, figures["t_start_us"] * 1e-6
    work = Path(tempfile.mkdtemp(prefix="model_records_"))
    sim = work / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(sim)] + [str(ROOT / s) for s in SOURCES],
                           capture_output=True, text=True)
    if built.returncode:
        raise SystemExit(f"model_records: iverilog failed:\n{built.stdout}{built.stderr}")

    # LINEARITY
    # Each input is read as the output's average over the last two whole periods of a 100 us record.
    rows, misses = [], []
    for vin_mv in LINEARITY_INPUTS_MV:
        record = work / f"lin_{vin_mv}.txt"
        run_model(sim, record, gain, fcl_hz, figures["vos_uv"] * 1e-6, tstart_s, vin_mv * 1e-3, 100e-6)
        t, w = read_wave(record, ["vout"])
        vout = period_average(t, w["vout"], PERIOD, t[-1], 2)
        rows.append((vin_mv, vout, vout / (vin_mv * 1e-3)))
    vin = np.array([r[0] for r in rows]) * 1e-3
    vout = np.array([r[1] for r in rows])
    slope, intercept, error, nonlinearity = line_fit(vin, vout)
    if abs(slope / gain - 1) > 1e-3:
        misses.append(f"fitted gain {slope:.5g} against G = {gain:.5g}")

    # SPECTRUM
    # 400 whole chopper periods after settling, with the raw offset at --vos-uv, Hann window.
    record = work / "spectrum.txt"
    run_model(sim, record, gain, fcl_hz, a.vos_uv * 1e-6, tstart_s, 10e-3, SPECTRUM_STOP)
    t, w = read_wave(record, ["vout"])
    keep = t >= SPECTRUM_START
    step = 10e-9
    grid = np.arange(SPECTRUM_START, SPECTRUM_STOP, step)
    freq, spectrum = amplitude_spectrum(np.interp(grid, t[keep], w["vout"][keep]), step)
    tones = [(k,) + tone(freq, spectrum, k / PERIOD) for k in (1, 2, 3, 5)]
    triangle_pp = 2 * gain * a.vos_uv * 1e-6 * np.tanh(np.pi * fcl_hz * PERIOD / 2)
    # the square of G Vos at f_ch through the first-order loop
    fundamental_expected = 4 / np.pi * gain * a.vos_uv * 1e-6 / np.hypot(1, 1 / (PERIOD * fcl_hz))
    if abs(tones[0][2] / fundamental_expected - 1) > 0.05:
        misses.append(f"200 kHz tone {tones[0][2] * 1e3:.4g} mV against {fundamental_expected * 1e3:.4g} mV "
                      "from the loop's response to the chopped offset")

    fig, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axis.semilogy(freq / 1e3, np.maximum(spectrum, 1e-12) * 1e3, lw=0.6)
    axis.set_xlim(0, 1200)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("amplitude (mV)")
    axis.set_title(f"Model output spectrum, 10 mV in, Vos {a.vos_uv:g} uV, {a.corner} parameters", fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    png = a.out.with_name("model_spectrum.png")
    fig.savefig(png)
    plt.close(fig)

    lines = [
        ".. Generated by tools/model_records.py (make model-records); rerun it rather than edit this file.",
        "",
        "Model records",
        "=============",
        "",
        f"Records too long for CI, run on the real-number model with the {a.corner} parameters that the model",
        f"bench took from its block runs in {a.name}: G = {gain:.5g}, f_cl = {fcl_hz / 1e3:.4g} kHz,",
        f"T_start = {tstart_s * 1e6:.3g} us. The model is linear by construction, so these records check the",
        "model and its bench, not the transistors.",
        "",
        "Linearity over the input range",
        "------------------------------",
        "",
        "The period-averaged output over the last two periods of a 100 us record, EN at 5.05 us.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Input (mV)",
        "     - Output (V)",
        "     - Gain",
        "     - Error from the fitted line (uV)",
    ]
    for (vin_mv, out, g), e in zip(rows, error):
        lines += [f"   * - {vin_mv:g}", f"     - {out:.6f}", f"     - {g:.5f}", f"     - {e * 1e6:.3f}"]
    lines += ["", f"Fitted gain {slope:.5f}, offset {intercept * 1e3:.4f} mV at the output, largest error "
                  f"{nonlinearity:.2g}% of half the output range.", "",
              "Output spectrum", "---------------", "",
              f"2 ms with 10 mV in and a raw offset of {a.vos_uv:g} uV, 400 whole chopper periods after 50 us,",
              "Hann window. The chopped offset is a square of G Vos at the chopper frequency, which the loop",
              f"turns into a triangle of {triangle_pp * 1e3:.4g} mV peak to peak; its fundamental should be",
              f"(4 / pi) G Vos / sqrt(1 + (f_ch / f_cl)^2) = {fundamental_expected * 1e3:.4g} mV.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Harmonic", "     - Frequency (kHz)",
              "     - Amplitude (mV)"]
    for k, f, amp in tones:
        lines += [f"   * - {k}", f"     - {f / 1e3:.2f}", f"     - {amp * 1e3:.5g}"]
    lines += ["", ".. image:: model_spectrum.png", ""]
    lines += (["Misses:", ""] + [f"- {m}" for m in misses] if misses else ["No misses."]) + [""]
    a.out.write_text("\n".join(lines))
    print(f"wrote {a.out} and {png}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
