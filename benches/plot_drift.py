"""Drift run plot: driver impedance, codes and sampling phase from the model bench's trace."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["time_us", "pu_ohm", "pd_ohm", "pu_code", "pd_code", "dly_code", "mon_code",
           "phase_ui", "vdd_v", "temp_c"]


def read_trace(path):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit("plot_drift: cannot read %s: %s" % (path, error))
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise SystemExit("plot_drift: %s holds %s values, not rows of %d columns"
                         % (path, data.shape, len(COLUMNS)))
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def plot(trace, path, title):
    time = trace["time_us"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True, dpi=80)

    axes[0].plot(time, trace["pu_ohm"], label="pull-up")
    axes[0].plot(time, trace["pd_ohm"], label="pull-down")
    axes[0].axhspan(42.5, 57.5, color="0.9", zorder=0)
    axes[0].set_ylim(35, 65)
    axes[0].set_ylabel("driver (Ohm)")
    axes[0].legend(loc="upper right", fontsize=8)

    axes[1].step(time, trace["pu_code"], where="post", label="pu_code")
    axes[1].step(time, trace["pd_code"], where="post", label="pd_code")
    axes[1].step(time, trace["dly_code"], where="post", label="dly_code")
    axes[1].step(time, trace["mon_code"], where="post", label="mon_code", alpha=0.5)
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper right", fontsize=8, ncol=2)

    axes[2].plot(time, trace["phase_ui"])
    axes[2].set_ylabel("sampling phase (UI)")
    axes[2].set_xlabel("time (us)")
    twin = axes[2].twinx()
    twin.plot(time, trace["temp_c"], color="0.6", linestyle="--")
    twin.set_ylabel("temperature (C)", color="0.4")

    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_drift.py TRACE PNG TITLE")
    plot(read_trace(Path(sys.argv[1])), Path(sys.argv[2]), sys.argv[3])


if __name__ == "__main__":
    main()
