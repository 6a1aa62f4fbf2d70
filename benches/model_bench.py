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

from meas.metrics import edge_time, period_average, ripple_pp, settle_time, sliding_average  # noqa: E402
from meas.wave import read_wave  # noqa: E402

US = 1e-6
PERIOD = 5e-6         # CLK and chopper period
T_EN = 5.05e-6        # just after a CLK edge, the wake bench's slow case
VIN = 10e-3           # bridge input of the wake-up, the vid of benches/wake_circuit.sp
T_STOP = 70e-6        # READY rises at 60 us, and two whole periods are read after it
TOL = 0.01            # settling band, relative to the final value
START_BAND = 0.05     # bias current against its final value
FINAL_PERIODS = 2     # whole periods at the record's end that give the final value
FIT_START = 1.5       # periods from the release that open the time-constant fit
FIT_END = 0.02        # distance from the final value that closes it
FIT_POINTS = 20       # fewest record points in the fit
RIPPLE_PERIODS = 2    # whole periods at the record's end read for the ripple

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

# The kit draws mismatch in netlist order, so a seed gives the core the wake-up's own draws only
# behind a sequencer, as in tafbridge. Without it the core's devices drew other values here than in
# the whole IP (design notes). The sequencer sits in reset with EN and CLK low.
IP_SUBCKT = """\
.subckt bench_ip inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda vddd vss
xseq vss vss en_q en_qb chop chop_b hold hold_b ready vddd vss tafbridge_seq
xcore inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda vss tafbridge_core
.ends bench_ip
"""

AC_DECK = """\
tafbridge model parameters, closed-loop gain, bandwidth and offset, choppers static
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/tafbridge_core.spice"
.include "@ROOT@/benches/bridge.sp"
.include "@ROOT@/benches/drive.sp"
.param high=1
@IP@
vdi vddd 0 {vddd}

* BRIDGE, balanced, with the differential test signal between it and the inputs
xbr vbr brp brn 0 bench_bridge vid=0 vexc={vdd}
vacp inp brp dc 0 ac 0.5
vacn inn brn dc 0 ac -0.5

* CHOPPER held in its high phase, where the model's chop sign is +1, then in its low phase
vc chop_s 0 {vddd * high}
vcb chop_bs 0 {vddd * (1 - high)}

xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda vddd 0 bench_ip

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn inp inn
optran 0 1 0 10n 30u 20u
op
let vout0 = v(outp) - v(outn)
let vin0 = v(inp) - v(inn)
echo "op_vout_high = $&vout0"
echo "op_vin_high = $&vin0"
ac dec 20 10 10meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hre = real(h)
let him = imag(h)
wrdata model_ac.txt hre him

alterparam high=0
reset
op
let vout0 = v(outp) - v(outn)
let vin0 = v(inp) - v(inn)
echo "op_vout_low = $&vout0"
echo "op_vin_low = $&vin0"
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
* The core alone, without the sequencer ahead of it, so a seed draws other mismatch here than in
* the wake-up. T_start only places the model's bias start, which comes well before the release.
xdut inp inn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core

* The disabled operating point is singular without a leak at every node, as in the start-up bench.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdda xdut.xopen.xbias.ns enc
* steps of up to 100 ns where nothing moves, as in the start-up bench
tran 10n 16u 0 100n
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


def final_value(t, y):
    try:
        return period_average(t, y, PERIOD, t[-1], FINAL_PERIODS)
    except ValueError as error:
        raise BenchError(str(error)) from None


def settle_tau(t, vout, t_release):
    """Time constant of the one-period sliding average after the release, from a line fitted to the
    log of its distance from the final value."""
    final = final_value(t, vout)
    if not abs(final) > 0:
        raise BenchError("the output's final value is zero")
    try:
        times, average = sliding_average(t, vout, PERIOD)
    except ValueError as error:
        raise BenchError(str(error)) from None
    distance = final - average

    # The sliding average of a first-order step is itself exponential once its period lies wholly
    # after the release. The window opens half a period later still, so a slewing start cannot
    # enter it, and it closes at FIT_END of the final value, where the creep of about 0.1% late in the
    # transistors' record, which shifts the final value, is still small against the distance.
    start = t_release + FIT_START * PERIOD
    after = times >= start
    near = np.flatnonzero(after & (np.abs(distance) <= FIT_END * abs(final)))
    if near.size == 0:
        raise BenchError(f"the sliding average never comes within {FIT_END:.0%} of its final value")
    end = times[near[0]]
    last = t[-1] - FINAL_PERIODS * PERIOD
    if end > last:
        raise BenchError(f"the sliding average comes within {FIT_END:.0%} of its final value only at "
                         f"{end / US:.4g} us, inside the periods that give the final value")
    window = after & (times < end)
    points = np.count_nonzero(window)
    if points < FIT_POINTS:
        raise BenchError(f"{points} record points between {start / US:.4g} and {end / US:.4g} us, "
                         f"fewer than {FIT_POINTS} for the time-constant fit")
    sign = np.sign(final - np.interp(t_release, t, vout))
    if not np.all(np.sign(distance[window]) == sign):
        raise BenchError("the sliding average has crossed its final value in the fit window")
    if np.any(-sign * distance[after & (times <= last)] > FIT_END * abs(final)):
        raise BenchError(f"the sliding average overshoots its final value by more than {FIT_END:.0%}, "
                         "so it has no single time constant")
    slope = np.polyfit(times[window], np.log(np.abs(distance[window])), 1)[0]
    if not slope < 0:
        raise BenchError("the sliding average moves away from its final value")
    return -1 / slope


def ready_gain(t, vout, vin, ready, t_en):
    """Period-averaged output over the period after READY rises, over the input, as the wake bench
    takes it."""
    t_ready = edge_time(t, ready, ready.max() / 2, after=t_en)
    if t_ready is None or not ready.max() > 0:
        raise BenchError("READY never rises after EN")
    if t_ready + PERIOD > t[-1]:
        raise BenchError(f"READY rises at {t_ready / US:.4g} us, less than a period before the record ends")
    average_in = period_average(t, vin, PERIOD, t_ready + PERIOD)
    if abs(average_in) < 1e-6:
        raise BenchError(f"average input {average_in:.3g} V after READY is below 1 uV")
    return period_average(t, vout, PERIOD, t_ready + PERIOD) / average_in


def end_ripple(t, vout):
    """Peak to peak of the output, worst over the whole periods at the record's end."""
    try:
        return ripple_pp(t, vout, PERIOD, t[-1], RIPPLE_PERIODS)
    except ValueError as error:
        raise BenchError(str(error)) from None


def split_offset(vos_high, vos_low):
    """Chopped and unchopped parts of the raw offset from its two static chopper phases. The chopped
    part changes sign with the phase and stands for the model's Vos; the unchopped part does not."""
    return (vos_high - vos_low) / 2, (vos_high + vos_low) / 2


def mismatch_seed(environ, header_text):
    """The run's mismatch seed, or None in a run without mismatch. signoff sets SIGNOFF_SEED only for
    a sample, and then gives the header the kit's mismatch libraries; both must agree."""
    seed = environ.get("SIGNOFF_SEED", "").strip()
    libraries = re.findall(r"(?im)^\.lib\s+\S+\s+(\w+)", header_text)
    if not libraries:
        raise BenchError("the header loads no model library")
    drawn = [name for name in libraries if name.lower().endswith("_mismatch")]
    if seed and not any(name.lower().startswith("mos_") for name in drawn):
        raise BenchError(f"SIGNOFF_SEED is {seed}, but the header loads no MOS mismatch library")
    if not seed and drawn:
        raise BenchError(f"no SIGNOFF_SEED, but the header loads {', '.join(drawn)}")
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not a whole number")
    return int(seed) if seed else None


def error_pct(model, transistor):
    if not transistor > 0:
        raise BenchError(f"transistor figure {transistor:.4g} is not positive")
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
    text = runner.ngspice("model_ac", fill(AC_DECK, ip=IP_SUBCKT, **decks))
    gain, f_cl = closed_loop(*read_ac(runner.folder / "model_ac.txt"))
    vos_high, vos_low = (log_value(text, f"op_vout_{phase}") / gain - log_value(text, f"op_vin_{phase}")
                         for phase in ("high", "low"))

    runner.ngspice("model_start", fill(START_DECK, **decks))
    t, w = read_wave(runner.folder / "model_start.txt", ["vr", "en"])
    return gain, f_cl, *split_offset(vos_high, vos_low), bias_start(t, w["vr"], w["en"])


def wake_figures(t, w, t_en, t_release):
    from_en, from_release = settling(t, w["vout"], t_en, t_release)
    return {"en": t_en, "release": t_release, "from_en": from_en, "from_release": from_release,
            "tau": settle_tau(t, w["vout"], t_release), "ripple": end_ripple(t, w["vout"])}


def model_run(runner, gain, f_cl, vos, t_start):
    record = runner.folder / "model_record.txt"
    record.unlink(missing_ok=True)
    runner.icarus({"gain": gain, "fcl_hz": f_cl, "vos_v": vos, "tstart_s": t_start, "ten_s": T_EN,
                   "vin_v": VIN, "tstop_s": T_STOP}, record)
    t, w = read_wave(record, ["vout", "en"], window=(0, T_STOP))
    t_en = rising_edge(t, w["en"], "EN of the model")
    return wake_figures(t, w, t_en, model_release(t, w["vout"], t_en))


def transistor_run(runner, decks):
    runner.ngspice("model_wake", fill(WAKE_DECK, ten=T_EN, period=PERIOD, tstop=T_STOP, **decks))
    t, w = read_wave(runner.folder / "model_wake.txt", ["vout", "vin", "ready", "en", "hold"], window=(0, T_STOP))
    t_en = rising_edge(t, w["en"], "EN of the wake-up")
    figures = wake_figures(t, w, t_en, hold_release(t, w["hold"], t_en))
    figures["ready_gain"] = ready_gain(t, w["vout"], w["vin"], w["ready"], t_en)
    return figures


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
        seed = mismatch_seed(os.environ, decks["header"].read_text())
        gain, f_cl, vos, vos_unchopped, t_start = parameters(runner, decks)
        print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
              f"{'no mismatch' if seed is None else f'mismatch seed {seed}'}: gain {gain:.5g}, "
              f"f_cl {f_cl / 1e3:.5g} kHz, vos {vos / US:.4g} uV chopped and {vos_unchopped / US:.4g} uV "
              f"unchopped, bias start {t_start / US:.4g} us")

        model = model_run(runner, gain, f_cl, vos, t_start)
        transistor = transistor_run(runner, decks)
        for name, run in (("model", model), ("transistors", transistor)):
            print(f"# {name}: EN {run['en'] / US:.4f} us, hold released {run['release'] / US:.4f} us, "
                  f"settled {run['from_en'] / US:.4f} us from EN, {run['from_release'] / US:.4f} us from "
                  f"the release, tau {run['tau'] / US:.4f} us, ripple {run['ripple'] * 1e3:.4f} mV")

        figures = {"wake_err_pct": error_pct(model["from_en"], transistor["from_en"]),
                   "settle_err_pct": error_pct(model["from_release"], transistor["from_release"]),
                   "tau_err_pct": error_pct(model["tau"], transistor["tau"]),
                   "gain": gain, "f_cl_khz": f_cl / 1e3, "vos_uv": vos / US, "vos_unchopped_uv": vos_unchopped / US,
                   "t_start_us": t_start / US, "t_model_us": model["from_en"] / US,
                   "t_transistor_us": transistor["from_en"] / US, "tau_model_us": model["tau"] / US,
                   "tau_transistor_us": transistor["tau"] / US, "ripple_transistor_mv": transistor["ripple"] * 1e3}

        # Without mismatch the model has no ripple and the transistors' gain is the wake bench's.
        if seed is not None:
            figures.update({"ready_gain_mm": transistor["ready_gain"], "ripple_model_mv": model["ripple"] * 1e3,
                            "ripple_err_pct": error_pct(model["ripple"], transistor["ripple"])})
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("# cpu s: " + ", ".join(f"{step} {seconds:.1f}" for step, seconds in runner.cpu.items())
          + f", total {sum(runner.cpu.values()):.1f}")
    if not all(map(math.isfinite, figures.values())):
        print("error: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
