"""Ideal second-order loop"""
import numpy as np

A1 = 0.15
C1 = 0.83
A2 = 0.25
VREF = 0.4
FS = 5e6
OSR = 160
TONE_HZ = 4e3
TONE_V = 0.2
FFT_POINTS = 2 ** 16
SETTLE_CYCLES = 32
COUNT_CYCLES = 256


def run(u, a1=A1, c1=C1, a2=A2, vref=VREF):
    """Run the delaying CIFB loop on the differential input u (volts).

    Returns the differential states x1, x2 (volts) and the decisions v (+1 or -1),
    each of the length of u, with the states taken before each decision.
    """
    u = np.asarray(u, dtype=float)
    x1 = np.zeros(len(u))
    x2 = np.zeros(len(u))
    v = np.zeros(len(u))
    state1 = 0.0
    state2 = 0.0
    for n, un in enumerate(u):
        x1[n] = state1
        x2[n] = state2
        vn = 1.0 if state2 >= 0.0 else -1.0
        v[n] = vn
        state1, state2 = (state1 + a1 * (un - vn * vref),
                          state2 + c1 * state1 - a2 * vn * vref)
    return x1, x2, v


def ones_density(v, skip=SETTLE_CYCLES, count=COUNT_CYCLES):
    window = np.asarray(v)[skip:skip + count]
    if len(window) < count:
        raise ValueError(f"only {len(window)} decisions after {skip} skipped, {count} asked")
    return float(np.mean(window > 0))


def dc_density(u, skip=SETTLE_CYCLES, count=COUNT_CYCLES, **coefficients):
    _, _, v = run(np.full(skip + count, u), **coefficients)
    return ones_density(v, skip, count)


def tone_bin(frequency=TONE_HZ, points=FFT_POINTS, fs=FS):
    # Round to an odd bin so that the tone is coherent and its harmonics miss each other
    nearest = int(round(frequency * points / fs))
    return nearest if nearest % 2 else nearest + 1


def tone(points=FFT_POINTS, amplitude=TONE_V, frequency=TONE_HZ, fs=FS):
    cycles = tone_bin(frequency, points, fs)
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points)


def sqnr_db(v, signal_bin, fs=FS, osr=OSR, guard=2):
    """In-band SQNR of a bitstream (Hann window, DC and signal bins left out)."""
    v = np.asarray(v, dtype=float)
    points = len(v)
    window = np.hanning(points)
    power = np.abs(np.fft.rfft(v * window)) ** 2
    band = int(np.floor(points / (2 * osr)))
    if not guard < signal_bin < band - guard:
        raise ValueError(f"signal bin {signal_bin} is not inside the band of {band} bins")
    signal_bins = np.arange(signal_bin - guard, signal_bin + guard + 1)
    signal = power[signal_bins].sum()
    noise_bins = np.setdiff1d(np.arange(guard + 1, band + 1), signal_bins)
    noise = power[noise_bins].sum()
    return float(10 * np.log10(signal / noise))


def swings(x):
    x = np.asarray(x)
    return float(np.max(np.abs(x)))


def main():
    print("Huitrim ideal loop, a1 c1 a2 and V as below")
    print(f"a1 = {A1}")
    print(f"c1 = {C1}")
    print(f"a2 = {A2}")
    print(f"vref_v = {VREF}")

    # Report state swings for DC inputs and the tone
    cases = [("dc_m0p16", np.full(4096, -0.16)), ("dc_0", np.zeros(4096)),
             ("dc_p0p16", np.full(4096, 0.16)), ("tone", tone())]
    for name, u in cases:
        x1, x2, _ = run(u)
        print(f"{name}_x1_peak_diff_v = {swings(x1):.4f}")
        print(f"{name}_x1_peak_side_v = {swings(x1) / 2:.4f}")
        print(f"{name}_x2_peak_diff_v = {swings(x2):.4f}")
        print(f"{name}_x2_peak_side_v = {swings(x2) / 2:.4f}")

    # Report ones-densities after the settling cycles
    for name, u in [("low", -0.16), ("mid", 0.0), ("high", 0.16)]:
        print(f"density_{name} = {dc_density(u):.4f}")

    # Report SQNR of the band tone
    signal_bin = tone_bin()
    _, _, v = run(tone())
    print(f"tone_hz = {signal_bin * FS / FFT_POINTS:.1f}")
    print(f"sqnr_db = {sqnr_db(v, signal_bin):.2f}")


if __name__ == "__main__":
    main()
