"""Tone amplitude from the bitstream"""
import argparse
import sys
from pathlib import Path

import numpy as np

from huitrim.density import WAVEFORM_FILE, WaveformError, bitstream, read_waveform, run_folder, window

VREF = 0.4


def fit_amplitude(bits, skip, count, tone_cycles, vref=VREF):
    """Least-squares amplitude (volts) of a tone at fs / tone_cycles in a 0/1 bitstream."""
    if tone_cycles <= 2:
        raise WaveformError(f"a tone of {tone_cycles} cycles cannot be fitted")
    v = 2.0 * window(bits, skip, count) - 1.0
    phase = 2 * np.pi * np.arange(count) / tone_cycles
    basis = np.column_stack([np.ones(count), np.sin(phase), np.cos(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < 3:
        raise WaveformError(f"{count} cycles do not resolve a tone of {tone_cycles} cycles")
    _, sine, cosine = coefficients
    return float(np.hypot(sine, cosine) * vref)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the band tone to the dout bitstream")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=320)
    parser.add_argument("--tone-cycles", type=int, default=320)
    parser.add_argument("--file", type=Path, default=None)
    args = parser.parse_args(argv)

    path = args.file or run_folder() / WAVEFORM_FILE
    try:
        bits = bitstream(*read_waveform(path))
        amplitude = fit_amplitude(bits, args.skip, args.count, args.tone_cycles)
    except WaveformError as error:
        print(f"tone fit failed: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {len(bits)}")
    print(f"amplitude_v = {amplitude:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
