import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.metrics import edge_time, period_average, settle_time  # noqa: E402
from meas.wave import read_wave  # noqa: E402

US = 1e-6
PERIOD = 5e-6         # CLK and chopper period
T_EN = 5.05e-6        # just after a CLK edge, the wake bench's slow case
VIN = 10e-3           # bridge input of the wake-up, the vid of benches/wake_circuit.sp
T_STOP = 60e-6         # settled by 46 us at the slowest corner, and two periods read after it
TOL = 0.01            # settling band, relative to the final value
START_BAND = 0.05     # bias current against its final value

# Lines of an ngspice log that make its results worthless
NGSPICE_FAULT = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|no such vector|Can't evaluate")


class BenchError(Exception):
    pass


# DECKS
# The project's own bench files are included by whole path, because ngspice runs in the run folder.

AC_DECK = """\
tafbridge model parameters, closed-loop gain, bandwidth and offset, choppers static
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/tafbridge_core.spice"
.include "@ROOT@/benches/bridge.sp"
.include "@ROOT@/benches/drive.sp"

* BRIDGE, balanced, with the differential test signal between it and the inputs
xbr vbr brp brn 0 bench_bridge vid=0 vexc={vdd}
vacp inp brp dc 0 ac 0.5
vacn inn brn dc 0 ac -0.5

* CHOPPER held in its high phase, where the model's chop sign is +1
vc chop_s 0 {vddd}
vcb chop_bs 0 0

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
optran 0 1 0 10n 30u 20u
op
let vout0 = v(outp) - v(outn)
let vin0 = v(inp) - v(inn)
echo "op_vout = $&vout0"
echo "op_vin = $&vin0"
ac dec 20 10 10meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hre = real(h)
let him = imag(h)
wrdata model_ac.txt hre him
.endc
.end
"""

START_DECK = """\
tafbridge model parameters, bias start-up with EN rising on a powered chip
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/tafbridge_core.spice"
.include "@ROOT@/benches/bridge.sp"
.param ten=2u edge=20n

vdd vdda 0 {vdd}
vdi vddd 0 {vddd}
xbr vdda inp inn 0 bench_bridge vid=0 vexc={vdd}

* LEVEL-SHIFTER INPUTS through 1 kOhm, EN rising at ten
venc enc 0 pwl(0 0 {ten} 0 {ten + edge} 1)
ben en_s 0 v = v(vddd) * v(enc)
benb en_bs 0 v = v(vddd) * (1 - v(enc))
rsen en_s en_d 1k
rsenb en_bs en_db 1k
rsh hold_d 0 1k
rshb vddd hold_db 1k
rsc chop_d 0 1k
rscb vddd chop_db 1k

cl1 outp 0 10p
cl2 outn 0 10p
xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* The disabled operating point is singular without a leak at every node, as in the start-up bench.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdda xdut.xopen.xbias.ns enc
tran 10n 16u
let vr = v(vdda) - v(xdut.xopen.xbias.ns)
let en = v(enc)
wrdata model_start.txt vr en
.endc
.end
"""

# The wake bench's circuit with EN at 5.05 us, and the hold net kept for the release time
WAKE_DECK = """\
tafbridge model agreement, transistor wake-up with the sequencer, EN just after a CLK edge
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/tafbridge_core.spice"
.include "@ROOT@/cells/tafbridge.spice"
.include "@ROOT@/benches/bridge.sp"
.param ten=@TEN@ vic={vdd} period=@PERIOD@ edge=5n

.include "@ROOT@/benches/wake_circuit.sp"

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn ready en xdut.hold
tran 100n @TSTOP@
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let ready = v(ready)
let en = v(en)
let hold = v(xdut.hold)
wrdata model_wake.txt vout vin ready en hold
.endc
.end
"""


def fill(template, **fields):
    for key, value in fields.items():
        template = template.replace(f"@{key.upper()}@", str(value))
    if "@" in template:
        raise BenchError(f"deck template left unfilled: {re.findall(r'@[A-Z]+@', template)}")
    return template


# RECORDS

def read_ac(path):
    """Frequency and complex response from a wrdata record of real and imaginary columns."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None
    if not lines or lines[0][:1] != ["frequency"] or len(lines[0]) != 3:
        raise BenchError(f"{path}: header must be 'frequency re im'")
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: non-numeric value") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.isfinite(data).all():
        raise BenchError(f"{path}: garbled or non-finite rows")
    f = data[:, 0]
    if not (f > 0).all() or not (np.diff(f) > 0).all():
        raise BenchError(f"{path}: frequencies must be positive and increasing")
    return f, data[:, 1] + 1j * data[:, 2]


def closed_loop(f, h):
    """Low-frequency gain (signed by its real part) and -3 dB frequency of a low-pass response."""
    mag = np.abs(h)
    g0 = mag[0]
    if not g0 > 0:
        raise BenchError("no response at the lowest frequency")
    if abs(h[0].imag) > 0.01 * abs(h[0].real):
        raise BenchError(f"response at {f[0]:g} Hz is not yet real ({h[0]:.4g}), so not its DC gain")
    below = np.flatnonzero(mag < g0 / math.sqrt(2))
    if below.size == 0:
        raise BenchError(f"the response stays within 3 dB of its low-frequency gain up to {f[-1]:g} Hz")
    k = below[0]
    if k < 2:
        raise BenchError(f"the response falls 3 dB by {f[k]:g} Hz, the second point of the record")

    # interpolated in dB against log frequency
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    y0, y1 = 20 * math.log10(mag[k - 1] / g0), 20 * math.log10(mag[k] / g0)
    target = -10 * math.log10(2)
    f3 = 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))
    return math.copysign(g0, h[0].real), f3


def ngspice_faults(text):
    return [line.strip() for line in text.splitlines() if NGSPICE_FAULT.search(line)]


def log_value(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError(f"no value of {name} in the ngspice log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def rising_edge(t, y, what):
    t_edge = edge_time(t, y, y.max() / 2)
    if t_edge is None or not y.max() > 0:
        raise BenchError(f"{what} never rises")
    return t_edge


def bias_start(t, vr, en):
    """Time from EN until the bias resistor's voltage stays within START_BAND of its final value.
    The start-up branch kicks the current to several times its final value within 50 ns of EN, so a
    first crossing of 95% would read a few ns. The band is the start-up bench's own."""
    t_en = rising_edge(t, en, "EN of the start-up run")
    final = period_average(t, vr, PERIOD, t[-1])
    if not final > 0:
        raise BenchError(f"bias resistor voltage settles at {final:.4g} V: the bias never starts")
    outside = np.flatnonzero(np.abs(vr - final) > START_BAND * final)
    if outside.size == 0 or t[outside[-1]] < t_en:
        raise BenchError("bias current is already at its final value before EN")
    k = outside[-1]
    if k == len(t) - 1:
        raise BenchError("bias current is still outside its band at the end of the run")

    # band crossing interpolated between the last sample outside and the next
    edge = final * (1 + START_BAND * np.sign(vr[k] - final))
    return t[k] + (edge - vr[k]) * (t[k + 1] - t[k]) / (vr[k + 1] - vr[k]) - t_en


def model_release(t, vout, t_en):
    """Release of the model's output: the last record row at exactly zero before vout first moves.
    Rows are 10 ns apart, so this is within 10 ns of the hold's fall."""
    moved = np.flatnonzero((t > t_en) & (vout != 0.0))
    if moved.size == 0 or moved[0] == 0:
        raise BenchError("the model's output never leaves zero after EN")
    return float(t[moved[0] - 1])


def hold_release(t, hold, t_en):
    """Release of the transistors' hold: the sequencer's hold net falling through half its high level."""
    t_fall = edge_time(t, hold, hold.max() / 2, after=t_en, rising=False)
    if t_fall is None:
        raise BenchError("the sequencer's hold never falls after EN")
    return t_fall


def settling(t, vout, t_en, t_release):
    """Settling time of the one-period sliding average from EN, as the wake bench takes it,
    and the same end point counted from the hold's release."""
    try:
        from_en = settle_time(t, vout, PERIOD, t_en, TOL)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return from_en, t_en + from_en - t_release


def error_pct(model, transistor):
    if not transistor > 0:
        raise BenchError(f"transistor time {transistor:.4g} s is not positive")
    return 100 * abs(model - transistor) / transistor


# RUNS

class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}

    def run(self, step, args, log, cwd):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            done = subprocess.run(args, stdout=out, stderr=subprocess.STDOUT, cwd=cwd)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[step] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = Path(log).read_text(errors="replace")
        return done.returncode, text

    def ngspice(self, step, deck_text):
        deck = self.folder / f"{step}.sp"
        deck.write_text(deck_text)
        (self.folder / f"{step}.txt").unlink(missing_ok=True)
        code, text = self.run(step, ["stdbuf", "-oL", "ngspice", "-b", deck.name], self.folder / f"{step}.log",
                              self.folder)
        faults = ngspice_faults(text)
        if code or faults:
            raise BenchError(f"ngspice {deck.name} failed (exit {code}): {'; '.join(faults[:2]) or 'see its log'}")
        return text

    def icarus(self, parameters, record):
        binary = self.folder / "model_wake.vvp"
        sources = ["rtl/tafbridge_seq.sv", "rtl/tafbridge_model.sv", "benches/model_wake_tb.sv"]
        code, text = self.run("model_build", ["iverilog", "-g2012", "-o", str(binary), *sources],
                              self.folder / "model_build.log", ROOT)
        if code:
            raise BenchError(f"iverilog failed (exit {code}): {text.strip()[:200]}")
        args = [f"+{name}={float(value)!r}" for name, value in parameters.items()] + [f"+out={record}"]
        code, text = self.run("model", ["vvp", "-n", str(binary), *args], self.folder / "model.log", ROOT)
        if code or re.search(r"(?im)^(error|.*_missing = |.*unwritable = )", text):
            raise BenchError(f"the model run failed (exit {code}): {text.strip()[:200]}")


def parameters(runner, decks):
    text = runner.ngspice("model_ac", fill(AC_DECK, **decks))
    gain, f_cl = closed_loop(*read_ac(runner.folder / "model_ac.txt"))
    vos = log_value(text, "op_vout") / gain - log_value(text, "op_vin")

    runner.ngspice("model_start", fill(START_DECK, **decks))
    t, w = read_wave(runner.folder / "model_start.txt", ["vr", "en"])
    return gain, f_cl, vos, bias_start(t, w["vr"], w["en"])


def model_times(runner, gain, f_cl, vos, t_start):
    record = runner.folder / "model_record.txt"
    record.unlink(missing_ok=True)
    runner.icarus({"gain": gain, "fcl_hz": f_cl, "vos_v": vos, "tstart_s": t_start, "ten_s": T_EN,
                   "vin_v": VIN, "tstop_s": T_STOP}, record)
    t, w = read_wave(record, ["vout", "en"], window=(0, T_STOP))
    t_en = rising_edge(t, w["en"], "EN of the model")
    t_release = model_release(t, w["vout"], t_en)
    return t_en, t_release, *settling(t, w["vout"], t_en, t_release)


def transistor_times(runner, decks):
    runner.ngspice("model_wake", fill(WAKE_DECK, ten=T_EN, period=PERIOD, tstop=T_STOP, **decks))
    t, w = read_wave(runner.folder / "model_wake.txt", ["vout", "en", "hold"], window=(0, T_STOP))
    t_en = rising_edge(t, w["en"], "EN of the wake-up")
    t_release = hold_release(t, w["hold"], t_en)
    return t_en, t_release, *settling(t, w["vout"], t_en, t_release)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        decks = {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                 "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(), "root": ROOT}
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    runner = Runner(folder)
    try:
        gain, f_cl, vos, t_start = parameters(runner, decks)
        print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')}: gain {gain:.5g}, f_cl {f_cl / 1e3:.5g} kHz, "
              f"vos {vos / US:.4g} uV, bias start {t_start / US:.4g} us")

        model = model_times(runner, gain, f_cl, vos, t_start)
        transistor = transistor_times(runner, decks)
        for name, (t_en, t_release, from_en, from_release) in (("model", model), ("transistors", transistor)):
            print(f"# {name}: EN {t_en / US:.4f} us, hold released {t_release / US:.4f} us, "
                  f"settled {from_en / US:.4f} us from EN, {from_release / US:.4f} us from the release")

        wake_err = error_pct(model[2], transistor[2])
        settle_err = error_pct(model[3], transistor[3])
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("# cpu s: " + ", ".join(f"{step} {seconds:.1f}" for step, seconds in runner.cpu.items())
          + f", total {sum(runner.cpu.values()):.1f}")
    figures = {"wake_err_pct": wake_err, "settle_err_pct": settle_err, "gain": gain, "f_cl_khz": f_cl / 1e3,
               "vos_uv": vos / US, "t_start_us": t_start / US, "t_model_us": model[2] / US,
               "t_transistor_us": transistor[2] / US}
    if not all(map(math.isfinite, figures.values())):
        print("error: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
