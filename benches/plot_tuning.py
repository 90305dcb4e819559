# Ring tuning plot
import argparse
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import bands  # noqa: E402


def load(path):
    # Collect every vctrl point of each band
    table = bands.read_table(path)
    curves = {}
    for (band, vctrl), freq in table.items():
        curves.setdefault(band, []).append((vctrl, freq))
    missing = [band for band in range(bands.BANDS) if band not in curves]
    if missing:
        raise bands.BandError(f"{path}: bands {missing} are missing")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Plot ring frequency against vctrl for every band")
    parser.add_argument("run", help="run folder holding bands.txt, for example build/signoff/ring.sim.tuning/spec/tuning/tt")
    parser.add_argument("--name", help="run name for the title (default: the folder)")
    parser.add_argument("--output", default="doc/ring_tuning.png")
    args = parser.parse_args()

    path = os.path.join(args.run, "bands.txt")
    print(f"reading {path}")
    try:
        curves = load(path)
    except bands.BandError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    # Draw one curve per band
    figure, axes = plt.subplots(figsize=(7, 5))
    colours = plt.cm.viridis([band / (bands.BANDS - 1) for band in range(bands.BANDS)])
    for band in range(bands.BANDS):
        vctrl, freq = zip(*curves[band])
        axes.plot(vctrl, freq, marker=".", color=colours[band], label=f"band {band}")
    axes.axhline(1.2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(0.6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    name = args.name or os.path.normpath(args.run)
    axes.set_title(f"Ring tuning, fed from the bias cell, tt\nrun {name}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    # Save as a 128-colour palette to keep the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(args.output, optimize=True)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
