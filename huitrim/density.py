"""Bitstream ones-density"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM_FILE = "dout.txt"


class WaveformError(Exception):
    pass


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def _column(names, wanted):
    for candidate in (f"v({wanted})", wanted):
        if candidate in names:
            return names.index(candidate)
    raise WaveformError(f"no column named v({wanted}) or {wanted} in the header ({' '.join(names)})")


def read_table(path, wanted):
    """Read the named columns of an ngspice wrdata file (wr_vecnames, wr_singlescale), time first."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"waveform file {path} is empty")

    # Match columns by name
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise WaveformError(f"{path}: the header must start with time, found {lines[0][0]}")
    columns = [_column(names, name.lower()) for name in wanted]

    # Parse the numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} data rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return (time, *(table[:, column] for column in columns))


def read_waveform(path):
    """Read time, dout and clk from an ngspice wrdata file."""
    return read_table(path, ["dout", "clk"])


def falling_edges(time, clk):
    """Times where clk falls through half its high level."""
    high = float(np.max(clk))
    if high <= 0.1 or high - float(np.min(clk)) <= 0.1:
        raise WaveformError(f"clk never swings (highest {high:.3g} V)")
    threshold = high / 2
    above = clk > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = clk[index], clk[index + 1]
    fraction = (start - threshold) / (start - stop)
    return time[index] + fraction * (time[index + 1] - time[index]), threshold


def bitstream(time, dout, clk):
    """Sample dout on every falling clk edge, thresholded at half the clk high level."""
    edges, threshold = falling_edges(time, clk)
    return (np.interp(edges, time, dout) > threshold).astype(int)


def window(bits, skip, count):
    if skip < 0 or count < 1:
        raise WaveformError(f"skip {skip} and count {count} make no window")
    if len(bits) < skip + count:
        raise WaveformError(f"found {len(bits)} cycles, {skip} skipped and {count} counted need {skip + count}")
    return np.asarray(bits[skip:skip + count])


def ones_density(bits, skip, count):
    return float(np.mean(window(bits, skip, count)))


def largest_dip(time, clk, signal, skip, count):
    """Largest departure of signal from its value at the end of each counted cycle, within that cycle.

    A cycle runs from one falling clk edge to the next, as in bitstream, so the window is the one
    whose decisions the density counts.
    """
    edges, _ = falling_edges(time, clk)
    if len(edges) < skip + count + 1:
        raise WaveformError(f"found {len(edges)} clock edges, {skip} skipped and {count} counted need {skip + count + 1}")
    largest = 0.0
    for start, stop in zip(edges[skip:skip + count], edges[skip + 1:skip + count + 1]):
        inside = (time >= start) & (time <= stop)
        settled = float(np.interp(stop, time, signal))
        values = np.concatenate([signal[inside], [float(np.interp(start, time, signal)), settled]])
        largest = max(largest, float(np.max(np.abs(values - settled))))
    return largest


def rising_edges(time, clk):
    """Times where clk rises through half its high level."""
    falling, threshold = falling_edges(time, clk)
    above = clk > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = clk[index], clk[index + 1]
    fraction = (threshold - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def step_profile(time, clk, skip, count, after=10e-9, before=1e-9):
    """Time points a cycle over the counted window, and the share of them near a clock edge.

    A point counts as near an edge from before ahead of either clk edge's half-level crossing
    to after behind it. A run shorter than the window is profiled over the cycles it has.
    """
    edges, _ = falling_edges(time, clk)
    last = min(skip + count, len(edges) - 1)
    if last <= skip:
        raise WaveformError(f"found {len(edges)} clock edges, none left after the {skip} skipped")
    start, stop = edges[skip], edges[last]
    inside = time[(time >= start) & (time < stop)]
    crossings = np.sort(np.concatenate([edges, rising_edges(time, clk)]))
    position = np.searchsorted(crossings, inside + before, side="right") - 1
    near = (position >= 0) & (inside + before - crossings[np.clip(position, 0, None)] <= before + after)
    return len(inside) / (last - skip), float(np.mean(near)) if len(inside) else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ones-density of the dout bitstream")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--file", type=Path, default=None)
    args = parser.parse_args(argv)

    path = args.file or run_folder() / WAVEFORM_FILE
    try:
        bits = bitstream(*read_waveform(path))
        density = ones_density(bits, args.skip, args.count)
    except WaveformError as error:
        print(f"density failed: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {len(bits)}")
    print(f"density = {density:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
