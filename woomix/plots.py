"""Datasheet figures from the runs under build/: python3 -m woomix.plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "figures"


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return names, data


def x_waveform(corners=("tt", "ss_hot", "ss_cold", "ff_hot")):
    """Node x and the pair gates over the last two half-rate LO periods of woomix.characterize (steady state)."""
    figure, axes = plt.subplots(1, len(corners), figsize=(10, 2.6), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, corner in zip(axes, corners):
        path = ROOT / "build" / "characterize" / f"{corner}_0" / "path_char_wave.txt"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run python3 -m woomix.characterize {corner} first")
        _, data = read_columns(path)
        t = data[:, 0]
        keep = t >= t[-1] - 2 / 1.215e9
        axis.plot((t[keep] - t[keep][0]) * 1e12, data[keep, 1], label="x")
        axis.plot((t[keep] - t[keep][0]) * 1e12, data[keep, 2], label="gate a", linewidth=0.8)
        axis.plot((t[keep] - t[keep][0]) * 1e12, data[keep, 3], label="gate b", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("time (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURES / "x_waveform.png", dpi=72)


if __name__ == "__main__":
    x_waveform(*([tuple(sys.argv[1:])] if len(sys.argv) > 1 else []))
    sys.exit(0)
