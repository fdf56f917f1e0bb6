"""Plot the model's SNDR against amplitude and its long spectrum."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import plot_spectrum  # noqa: E402

BAND = 500e3
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def amplitude_plot(runs, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    drawn = []
    for corner in CORNERS:
        path = runs / corner / "amplitude.txt"
        if not path.is_file():
            print(f"plot_model: {path} is missing, {corner} left out", file=sys.stderr)
            continue
        level, sndr, _ = np.loadtxt(path, ndmin=2).T
        axis.plot(level, sndr, marker="o", markersize=3, linewidth=0.8, label=corner)
        drawn.append(corner)
    if not drawn:
        print(f"plot_model: no corner's amplitude.txt in {runs}", file=sys.stderr)
        plt.close(figure)
        return 1
    axis.axhline(56, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("Model SNDR against input level, 100 kHz tone, 500 kHz band")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_model: wrote {output} from {', '.join(drawn)}", flush=True)
    return 0 if len(drawn) == len(CORNERS) else 1


def spectrum_plot(runs, output):
    path = runs / "tt" / "long_bits.txt"
    if not path.is_file():
        print(f"plot_model: {path} is missing", file=sys.stderr)
        return 1
    bits = np.loadtxt(path)

    # Draw the long record's spectrum with the band edge
    plot_spectrum.draw(bits, BAND, f"Model bitstream spectrum at tt, -6 dBFS tone, {bits.size} samples", output,
                       linewidth=0.5)
    print(f"plot_model: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_model.py SWEEP_RUN_FOLDER DOC_FOLDER", file=sys.stderr)
        sys.exit(2)
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    status = amplitude_plot(runs, doc / "model_amplitude.png")
    status = spectrum_plot(runs, doc / "model_spectrum.png") or status
    sys.exit(status)
