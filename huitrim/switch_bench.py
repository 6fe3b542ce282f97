"""Switch settling of the sampling capacitors"""
import argparse
import sys
from pathlib import Path

import numpy as np

from huitrim.density import WaveformError, read_table, run_folder

WAVEFORM_FILE = "switches.txt"
READ_BEFORE = 2e-9
OPENING_LEVEL = 0.9
STEP_FLOOR = 0.1
PAIRS = ("c1s", "c2s", "c2d")
COLUMNS = ("i1", "i2", "dacp", "dacn",
           "c1p", "c1n", "c2p", "c2n", "cdp", "cdn",
           "inp", "inn", "vcm", "refp", "refn",
           "s1p", "s1n", "s2p", "s2n", "x1p", "x1n", "b2mid")


def read_switches(path):
    values = read_table(path, COLUMNS)
    return {"time": values[0], **dict(zip(COLUMNS, values[1:]))}


def phase_ends(time, phase, level):
    """Times a read margin before phase falls through level, where its first switch starts to open."""
    above = phase > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = phase[index], phase[index + 1]
    fraction = (start - level) / (start - stop)
    return time[index] + fraction * (time[index + 1] - time[index]) - READ_BEFORE


def sequence(wave, cycles):
    """The last 2 * cycles phase ends in order, each as (time, phase), plus the end before the first."""
    high = float(np.max(wave["i1"]))
    if high <= 0.1:
        raise WaveformError(f"i1 never rises (highest {high:.3g} V)")
    level = OPENING_LEVEL * high
    ends = sorted([(float(t), "p1") for t in phase_ends(wave["time"], wave["i1"], level)] +
                  [(float(t), "p2") for t in phase_ends(wave["time"], wave["i2"], level)])
    if len(ends) < 2 * cycles + 1:
        raise WaveformError(f"found {len(ends)} phase ends, {2 * cycles} judged need {2 * cycles + 1}")
    ends = ends[-(2 * cycles + 1):]
    for (_, first), (_, second) in zip(ends, ends[1:]):
        if first == second:
            raise WaveformError("two ends of the same phase follow each other, so the phases do not alternate")
    return ends, high


def selection(wave, when, high):
    """Reference that the DAC selects at a P2 end: refp on the p plates when dacp is high."""
    dacp = float(np.interp(when, wave["time"], wave["dacp"]))
    dacn = float(np.interp(when, wave["time"], wave["dacn"]))
    if dacp > high / 2 and dacn < high / 2:
        return "refp"
    if dacn > high / 2 and dacp < high / 2:
        return "refn"
    raise WaveformError(f"at {when:.4g} s the DAC selects no single reference (dacp {dacp:.3g} V, dacn {dacn:.3g} V)")


def targets(wave, when, phase, selected):
    """Plate voltages (plus side, minus side) that each pair settles to while its switches are closed."""
    def at(name):
        return float(np.interp(when, wave["time"], wave[name]))

    if phase == "p1":
        return {"c1s": (at("vcm") - at("inp"), at("vcm") - at("inn")),
                "c2s": (at("vcm") - at("x1p"), at("vcm") - at("x1n")),
                "c2d": (0.0, 0.0)}

    # Swap the references for a refn decision
    plus, minus = (at("refp"), at("refn")) if selected == "refp" else (at("refn"), at("refp"))
    return {"c1s": (at("s1n") - plus, at("s1p") - minus),
            "c2s": (at("s2n") - at("b2mid"), at("s2p") - at("b2mid")),
            "c2d": (at("s2n") - plus, at("s2p") - minus)}


def plates(wave, when):
    def at(name):
        return float(np.interp(when, wave["time"], wave[name]))

    return {"c1s": (at("c1p"), at("c1n")), "c2s": (at("c2p"), at("c2n")), "c2d": (at("cdp"), at("cdn"))}


def settling(wave, cycles):
    """Differential settling error and common-mode lag of each pair at each judged phase end, in ppm of its step."""
    ends, high = sequence(wave, cycles)
    results = []
    previous = plates(wave, ends[0][0])
    for when, phase in ends[1:]:
        selected = selection(wave, when, high) if phase == "p2" else None
        goal = targets(wave, when, phase, selected)
        present = plates(wave, when)
        for pair in PAIRS:
            plus, minus = present[pair]
            goal_plus, goal_minus = goal[pair]
            step = max(abs((goal_plus - goal_minus) - (previous[pair][0] - previous[pair][1])), STEP_FLOOR)
            differential = abs((plus - minus) - (goal_plus - goal_minus)) / step * 1e6
            common = abs((plus + minus) / 2 - (goal_plus + goal_minus) / 2) / step * 1e6
            results.append({"pair": pair, "phase": phase, "time": when, "selected": selected,
                            "settle_ppm": differential, "cm_lag_ppm": common})
        previous = present
    selections = {result["selected"] for result in results if result["phase"] == "p2"}
    if selections != {"refp", "refn"}:
        raise WaveformError(f"the judged P2 ends hold only {', '.join(sorted(selections))}, both DAC selections are needed")
    return results


def worst(results, key):
    return max(results, key=lambda result: result[key])


def report(results):
    lines = []
    for pair in PAIRS:
        for phase in ("p1", "p2"):
            mine = [result for result in results if result["pair"] == pair and result["phase"] == phase]
            lines.append(f"settle_{pair}_{phase}_ppm = {worst(mine, 'settle_ppm')['settle_ppm']:.3f}")
    for key in ("settle_ppm", "cm_lag_ppm"):
        top = worst(results, key)
        where = f"{top['pair']} at the {top['phase'].upper()} end at {1e6 * top['time']:.4f} us"
        if top["selected"]:
            where += f" with {top['selected']} selected"
        lines.append(f"{key} = {top[key]:.3f}")
        lines.append(f"worst {key.split('_')[0]} error on {where}")
    ends = {(result["time"], result["phase"], result["selected"]) for result in results}
    lines.append(f"phase_ends = {len(ends)}")
    lines.append(f"refp_selections = {sum(1 for end in ends if end[2] == 'refp')}")
    lines.append(f"refn_selections = {sum(1 for end in ends if end[2] == 'refn')}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Switch settling of the sampling capacitor pairs")
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--file", type=Path, default=None)
    args = parser.parse_args(argv)

    path = args.file or run_folder() / WAVEFORM_FILE
    try:
        lines = report(settling(read_switches(path), args.cycles))
    except WaveformError as error:
        print(f"switch settling failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
