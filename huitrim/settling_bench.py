"""Integrator settling at the phase ends"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from huitrim import deck_bench, trim_bench
from huitrim.density import WaveformError, read_table
from huitrim.switch_bench import OPENING_LEVEL, READ_BEFORE, STEP_FLOOR, phase_ends

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/settling.sp"
WAVEFORM_FILE = "settling.txt"
COLUMNS = ("i1", "i2", "x1", "x2")
STATES = ("x1", "x2")
PHASES = {"i1": "p1", "i2": "p2"}
RISING_LEVEL = 0.5
SLEW_WINDOW = 5e-9
JUDGED = 3
SLEW_GRID = 0.5e-9


def read_settling(path):
    values = read_table(path, COLUMNS)
    return {"time": values[0], **dict(zip(COLUMNS, values[1:]))}


def phase_starts(time_points, phase, level):
    """Times where phase rises through level."""
    below = phase < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    start, stop = phase[index], phase[index + 1]
    fraction = (level - start) / (stop - start)
    return time_points[index] + fraction * (time_points[index + 1] - time_points[index])


def phases(wave, stretch, skip):
    """Each judged phase as (name, start, normal end read, settled read), in time order."""
    high = float(max(np.max(wave["i1"]), np.max(wave["i2"])))
    if high <= 0.1:
        raise WaveformError(f"the integrator phases never rise (highest {high:.3g} V)")
    found = []
    for column, name in PHASES.items():
        starts = phase_starts(wave["time"], wave[column], RISING_LEVEL * high)
        for settled in phase_ends(wave["time"], wave[column], OPENING_LEVEL * high):
            earlier = starts[starts < settled]
            if not len(earlier):
                continue
            normal = settled - stretch
            if normal <= earlier[-1]:
                raise WaveformError(f"the {name.upper()} phase ending at {1e6 * settled:.4f} us lasts less than "
                                    f"the {1e9 * stretch:.0f} ns stretch")
            found.append((name, float(earlier[-1]), float(normal), float(settled)))
    found.sort(key=lambda item: item[3])
    for first, second in zip(found, found[1:]):
        if first[0] == second[0]:
            raise WaveformError("two ends of the same phase follow each other, so the phases do not alternate")
    if len(found) < skip + JUDGED:
        raise WaveformError(f"found {len(found)} phase ends, {skip} skipped and at least {JUDGED} judged "
                            f"need {skip + JUDGED}")
    return found


def slew_rate(time_points, values, start, stop):
    """Steepest mean slope over a window of SLEW_WINDOW between start and stop, in V/us.

    The mean spreads the charge kick of a switch edge, which lasts well under a nanosecond,
    over the whole window, while a slewing output keeps its slope.
    """
    grid = np.arange(start, stop - SLEW_WINDOW, SLEW_GRID)
    if not len(grid):
        raise WaveformError(f"the phase from {1e6 * start:.4f} us is shorter than the {1e9 * SLEW_WINDOW:.0f} ns slew window")
    rise = np.interp(grid + SLEW_WINDOW, time_points, values) - np.interp(grid, time_points, values)
    return float(np.max(np.abs(rise))) / SLEW_WINDOW * 1e-6


def settling(wave, stretch, skip):
    """Residual and slew rate of each differential state at each judged phase end."""
    found = phases(wave, stretch, skip)
    at = {state: (lambda when, state=state: float(np.interp(when, wave["time"], wave[state]))) for state in STATES}
    results = []
    for (_, _, _, before), (name, start, normal, settled) in zip(found[skip - 1:], found[skip:]):
        inside = (wave["time"] >= start) & (wave["time"] <= normal)
        if np.count_nonzero(inside) < 3:
            raise WaveformError(f"the {name.upper()} phase at {1e6 * normal:.4f} us holds fewer than 3 time points")
        for state in STATES:
            final = at[state](settled)
            step = final - at[state](before)
            residual = abs(at[state](normal) - final) / max(abs(step), STEP_FLOOR) * 1e6
            slew = slew_rate(wave["time"], wave[state], start, normal)
            results.append({"state": state, "phase": name, "time": normal, "step_v": step,
                            "residual_ppm": residual, "slew_v_per_us": slew})
    return results


def worst(results, key):
    return max(results, key=lambda result: result[key])


def report(results):
    lines = [f"{'state':<6}{'phase':<6}{'end_us':>9}{'step_mv':>10}{'residual_ppm':>14}{'slew_v_per_us':>15}"]
    for result in results:
        lines.append(f"{result['state']:<6}{result['phase'].upper():<6}{1e6 * result['time']:>9.4f}"
                     f"{1e3 * result['step_v']:>+10.2f}{result['residual_ppm']:>14.2f}{result['slew_v_per_us']:>15.2f}")
    for state in STATES:
        for phase in PHASES.values():
            mine = [result for result in results if result["state"] == state and result["phase"] == phase]
            lines.append(f"{state}_{phase}_residual_ppm = {worst(mine, 'residual_ppm')['residual_ppm']:.3f}")
        mine = [result for result in results if result["state"] == state]
        lines.append(f"{state}_slew_v_per_us = {worst(mine, 'slew_v_per_us')['slew_v_per_us']:.3f}")
        lines.append(f"{state}_largest_step_mv = {1e3 * max(abs(result['step_v']) for result in mine):.2f}")
    top = worst(results, "residual_ppm")
    lines.append(f"residual_ppm = {top['residual_ppm']:.3f}")
    lines.append(f"worst residual on {top['state']} at the {top['phase'].upper()} end at {1e6 * top['time']:.4f} us")
    lines.append(f"phase_ends = {len({result['time'] for result in results})}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of both integrators at their phase ends")
    parser.add_argument("--cycles", type=int, default=2)
    parser.add_argument("--skip", type=int, default=2,
                        help="phase ends left out from the supply ramp on, the first P1 still holds its start-up")
    parser.add_argument("--stretch", type=float, default=300e-9, help="added to every half period, in s")
    parser.add_argument("--vin", type=float, default=0.2)
    parser.add_argument("--code", type=int, default=None,
                        help="force the nominal circuit to this code in place of its held code")
    parser.add_argument("--file", type=Path, default=None, help="judge this waveform file and simulate nothing")
    arguments = parser.parse_args(argv)
    if arguments.code is not None and not 0 <= arguments.code <= 7:
        parser.error("code must be 0 to 7")
    if arguments.skip < 1:
        parser.error("skip must be at least 1, because the first phase end has no step before it")

    # Judge a given waveform file alone
    if arguments.file:
        try:
            print("\n".join(report(settling(read_settling(arguments.file), arguments.stretch, arguments.skip))))
        except WaveformError as error:
            print(f"settling bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"settling bench needs the environment variable {missing.args[0]}", file=sys.stderr)
        return 2
    print(f"settling bench at {os.environ.get('SIGNOFF_CORNER', 'corner')}", flush=True)

    try:
        # Find the held code of the nominal circuit, unless a code is forced
        code = arguments.code
        if code is None:
            code = trim_bench.timed_held_code(header, netlist, folder / "nominal")
        else:
            print(f"nominal circuit forced to code {code}, no trim search", flush=True)

        # Run the deck with stretched phases
        parameters = {"vin": arguments.vin, "cycles": arguments.cycles, "stretch": arguments.stretch}
        run = folder / "settling_run.sp"
        run.write_text(deck_bench.run_deck_text((ROOT / DECK).read_text(), header, netlist, code, parameters))
        print(f"simulating {run.name}, {arguments.cycles} cycles", flush=True)
        log, cpu = deck_bench.simulate(run, folder)
        lines = report(settling(read_settling(folder / WAVEFORM_FILE), arguments.stretch, arguments.skip))
    except (deck_bench.BenchError, WaveformError, trim_bench.SimulationError, OSError) as error:
        print(f"settling bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print("\n".join(lines))
    for name, value in deck_bench.step_counts(log).items():
        print(f"{name} = {value}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
