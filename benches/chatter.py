# Chatter threshold of the reference buffer
import argparse
import math
import os
import sys

import numpy as np

NOISE_FILE = "refbuf_noise.txt"
AMPLITUDE = 0.2
POINTS_PER_DECADE = 2000


class SpectrumError(Exception):
    pass


def read_spectrum(path):
    """Read wrdata columns: frequency, input-referred density, frequency, output density."""
    if not os.path.isfile(path):
        raise SpectrumError(f"noise spectrum {path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 4:
                raise SpectrumError(f"{path} line {number}: expected 4 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SpectrumError(f"{path} line {number}: not a number: {line.strip()[:60]}")
    if len(rows) < 10:
        raise SpectrumError(f"{path}: {len(rows)} points, at least 10 are needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: contains nan or inf")
    freq, inoise, freq_out, onoise = data.T
    if not np.allclose(freq, freq_out, rtol=1e-9):
        raise SpectrumError(f"{path}: the two frequency columns differ")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise SpectrumError(f"{path}: frequencies must be positive and increasing")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise SpectrumError(f"{path}: noise densities must be positive")
    return freq, inoise, onoise


def passband(freq, gain):
    """Mask of the band around the peak gain where the gain stays within 3 dB."""
    peak = int(np.argmax(gain))
    inside = gain >= gain[peak] / math.sqrt(2)
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < len(freq) - 1 and inside[high + 1]:
        high += 1
    mask = np.zeros(len(freq), dtype=bool)
    mask[low:high + 1] = True
    return mask


def rms_slope(freq, density):
    """Rms slope in V/s of noise with density in V/rtHz over the given frequencies."""
    integrand = (2 * math.pi * freq) ** 2 * density ** 2
    area = np.sum(np.diff(freq) * (integrand[1:] + integrand[:-1]) / 2)
    return math.sqrt(area)


def chatter_frequency(freq, density, amplitude):
    """Sine frequency whose slope at the crossing equals the noise's rms slope."""
    return rms_slope(freq, density) / (2 * math.pi * amplitude)


def chatter_from_spectrum(freq, inoise, onoise, amplitude):
    """Resample on a fine log grid, keep the first stage's 3 dB band, return (chatter Hz, band edges, density)."""
    count = int(POINTS_PER_DECADE * math.log10(freq[-1] / freq[0])) + 1
    fine = np.logspace(math.log10(freq[0]), math.log10(freq[-1]), count)
    log_in = np.interp(np.log(fine), np.log(freq), np.log(inoise))
    log_gain = np.interp(np.log(fine), np.log(freq), np.log(onoise / inoise))
    density = np.exp(log_in)
    mask = passband(fine, np.exp(log_gain))
    band = fine[mask]
    chatter = chatter_frequency(band, density[mask], amplitude)
    peak = int(np.argmax(log_gain))
    return chatter, (band[0], band[-1]), density[peak]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chatter threshold from a .noise spectrum")
    parser.add_argument("path", nargs="?", help="wrdata file; default refbuf_noise.txt in $SIGNOFF_DIR")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="smallest input peak in V")
    args = parser.parse_args(argv)
    path = args.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), NOISE_FILE)
    try:
        freq, inoise, onoise = read_spectrum(path)
        chatter, (low, high), density = chatter_from_spectrum(freq, inoise, onoise, args.amplitude)
    except SpectrumError as error:
        print(f"chatter: {error}", file=sys.stderr)
        return 1
    print(f"reading {path}, {len(freq)} points", file=sys.stderr)
    print(f"noise_band_mhz = {high / 1e6:.6g}")
    print(f"noise_density_nv = {density * 1e9:.6g}")
    print(f"chatter_mhz = {chatter / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
