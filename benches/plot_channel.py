"""Generates doc/channel_loss.png from the ac data of a channel bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

import channel
import spicerun
from measure import NYQUIST, BenchError

RUNS = spicerun.ROOT / "build" / "signoff" / "sastune.sim.channel" / "spec" / "channel"
# name, label, line style, offset of the 8 GHz label (none: the curve lies under another)
CURVES = [("long", "long trace, 5 mm", "-", (6, -12)),
          ("short", "short trace, 1.8 mm", "-", (6, 4)),
          ("fext1", "FEXT, aggressor 1", "-", (6, -12)),
          ("fext2", "FEXT, aggressor 2", "--", None)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="run folder of the channel bench")
    parser.add_argument("--out", type=Path, default=spicerun.ROOT / "doc" / "channel_loss.png")
    args = parser.parse_args()

    # The traces are the same at every corner, so any corner's run will do; each
    # signoff sim empties the bench's folder and leaves only its own corner.
    run = args.run or next((RUNS / name for name in ("tt", "ss", "ff")
                            if (RUNS / name / "channel_ac.dat").exists()), RUNS / "tt")

    data = spicerun.read_wrdata(run / "channel_ac.dat", channel.ac_columns())
    freq = data["scale"]
    nyquist = int(np.argmin(np.abs(freq - NYQUIST)))

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name, label, style, offset in CURVES:
        gain = 20 * np.log10(np.abs(data[name + "_re"][1:] + 1j * data[name + "_im"][1:]))
        line, = axes.plot(freq[1:] / 1e9, gain, style, label=label)
        axes.plot(freq[nyquist] / 1e9, gain[nyquist - 1], "o", color=line.get_color())
        if offset:
            axes.annotate("%.1f dB" % gain[nyquist - 1], (freq[nyquist] / 1e9, gain[nyquist - 1]),
                          textcoords="offset points", xytext=offset, fontsize=8)
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 4)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel between 50 Ohm ports, pads excluded", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as err:
        print("plot_channel failed: %s" % err, file=sys.stderr)
        sys.exit(1)
