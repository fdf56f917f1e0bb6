"""Plot the loop_tone bitstream spectrum."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure  # noqa: E402

SAMPLE_RATE = 32e6
BAND_BINS = 16


def draw(bits, band, title, output, linewidth=0.8):
    """Draw the Hann-windowed spectrum of a bitstream in dBFS, with the band edge in Hz."""

    # Compute the spectrum in dBFS
    window = np.hanning(bits.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    full_scale = (bits.size * window.mean() / 2) ** 2
    level = 10 * np.log10(np.maximum(spectrum / full_scale, 1e-20))
    frequency = np.arange(spectrum.size) * SAMPLE_RATE / bits.size

    # Draw it with the band edge
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:] / 1e6, level[1:], linewidth=linewidth)
    axis.axvline(band / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(run_folder, output):
    bits_file = Path(run_folder) / "bits.txt"
    if not bits_file.is_file():
        print(f"plot_spectrum: {bits_file} is missing; run loop_tone first", file=sys.stderr)
        return 1
    bits = np.loadtxt(bits_file)

    # Report the bench's own figure
    sndr = measure.sndr(bits)
    print(f"plot_spectrum: SNDR {sndr:.2f} dB over {bits.size} samples", flush=True)

    draw(bits, BAND_BINS * SAMPLE_RATE / bits.size, f"Bitstream spectrum, -6 dBFS tone, SNDR {sndr:.1f} dB", output)
    print(f"plot_spectrum: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_spectrum.py RUN_FOLDER OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
