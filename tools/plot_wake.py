import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.wave import read_wave  # noqa: E402


def main(argv=None):
    p = argparse.ArgumentParser(description="Plot the wake-up output and READY from the wake bench records.")
    p.add_argument("files", nargs="+", help="wake records (wrdata with vout, vin, ready, en)")
    p.add_argument("-o", "--output", required=True, help="PNG to write")
    p.add_argument("--title", default="tafbridge wake-up")
    a = p.parse_args(argv)

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100,
                                      gridspec_kw={"height_ratios": [3, 1]})
    for path in a.files:
        t, w = read_wave(path, ["vout", "ready", "en"])
        label = Path(path).stem.replace("wake_", "").replace("_", " ")
        line, = top.plot(t * 1e6, w["vout"], lw=0.8, label=label)
        bottom.plot(t * 1e6, w["ready"], lw=0.8, color=line.get_color())
        bottom.plot(t * 1e6, w["en"], lw=0.6, ls=":", color=line.get_color())
    top.set_ylabel("OUTP - OUTN (V)")
    top.set_title(a.title, fontsize=10)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="lower right")
    bottom.set_ylabel("EN, READY (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    Path(a.output).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
