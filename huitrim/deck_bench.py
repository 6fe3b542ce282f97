"""Modulator benches at the nominal held code"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from huitrim import density, switch_bench, tone_fit, trim_bench
from huitrim.density import WaveformError

ROOT = Path(__file__).resolve().parent.parent
TOP = "cells/huitrim.spice"
DECKS = {"modulator": "benches/modulator.sp", "tone": "benches/tone.sp", "switches": "benches/switches.sp"}
FIGURES = {"modulator": ("power_uw", "cm1_error_mv", "cm2_error_mv", "ota2_input_cm_v"),
           "tone": ("x1_peak_v", "x2_peak_v"),
           "switches": ()}
NEEDS_VIN = {"modulator"}
FORCED_CODE = {"switches"}
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such (command|vector)|is not a valid .* line, ignored|"
                     r"^undefined parameter|unable to open input file|failed!|"
                     r"^too (few|many) parameters for subcircuit", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STEPS = {"accepted_points": "Accepted timepoints", "rejected_points": "Rejected timepoints",
         "newton_iterations": "Transient iterations"}


class BenchError(Exception):
    pass


def header_parameter(header_text, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", header_text, re.M | re.I)
    return match.group(1) if match else None


def run_deck_text(deck_text, header, netlist, code, parameters, top=ROOT / TOP):
    """The bench deck with the corner's header and netlist in front and the held code passed in."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    if re.search(r"^\s*\.param\s+code\s*=", deck_text, re.M | re.I):
        raise BenchError("the deck sets the code itself, but the code must come from the nominal trim search")
    includes = [number for number, line in enumerate(lines) if re.match(rf"^\s*\.include\s+['\"]?{TOP}['\"]?\s*$", line)]
    if len(includes) != 1:
        raise BenchError(f"the deck must include {TOP} once, found {len(includes)}")

    # Put the corner in front of the top level
    body = lines[1:]
    body[includes[0] - 1] = f".include {top}"
    front = [lines[0], f".include {header}", f".include {netlist}", f".param code={code}"]
    front += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(front + body) + "\n"


def failures(log_text):
    return [line.strip() for line in log_text.splitlines() if FAILURE.search(line)]


def figures(log_text, names):
    """The named figures that the deck echoed, each a finite number."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return found


def step_counts(log_text):
    """Accepted and rejected time points and Newton iterations from ngspice's rusage report."""
    found = {}
    for name, label in STEPS.items():
        match = re.search(rf"^\s*{label}\s*=\s*(\d+)\s*$", log_text, re.M)
        if match:
            found[name] = int(match.group(1))
    return found


def simulate(deck_path, folder):
    """Run ngspice on one deck, return its log and CPU seconds; any ngspice error fails the bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{deck_path.stem}.log").write_text(log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    found = failures(log)
    if done.returncode != 0 or found:
        reason = " | ".join(found[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name}: {reason}")
    return log, cpu


def profile_lines(time_points, clk, arguments):
    per_cycle, near_edge = density.step_profile(time_points, clk, arguments.skip, arguments.count)
    return [f"points_per_cycle = {per_cycle:.1f}", f"edge_point_share = {near_edge:.3f}"]


def post(bench, folder, arguments):
    """Figures from the waveforms that the deck wrote."""
    if bench == "switches":
        return switch_bench.report(switch_bench.settling(switch_bench.read_switches(folder / switch_bench.WAVEFORM_FILE),
                                                         arguments.cycles))
    path = folder / density.WAVEFORM_FILE
    if bench == "tone":
        time_points, dout, clk = density.read_waveform(path)
        bits = density.bitstream(time_points, dout, clk)
        amplitude = tone_fit.fit_amplitude(bits, arguments.skip, arguments.count, arguments.tone_cycles)
        return [f"cycles = {len(bits)}", f"amplitude_v = {amplitude:.6f}",
                *profile_lines(time_points, clk, arguments)]

    # Density and common-mode dips over the counted window
    time_points, dout, clk, x1cm, x2cm = density.read_table(path, ["dout", "clk", "x1cm", "x2cm"])
    bits = density.bitstream(time_points, dout, clk)
    lines = [f"cycles = {len(bits)}",
             f"density = {density.ones_density(bits, arguments.skip, arguments.count):.6f}",
             *profile_lines(time_points, clk, arguments)]
    for name, signal in (("cm1_dip_mv", x1cm), ("cm2_dip_mv", x2cm)):
        dip = density.largest_dip(time_points, clk, signal, arguments.skip, arguments.count)
        lines.append(f"{name} = {1e3 * dip:.3f}")
    window = bits[arguments.skip:arguments.skip + arguments.count]
    lines.append("bits " + "".join(str(bit) for bit in window))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a modulator bench deck at the nominal held code")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--tone-cycles", type=int, default=320)
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--code", type=int, default=None,
                        help="force the nominal circuit to this code, a window end, in place of its held code")
    arguments = parser.parse_args(argv)
    if arguments.code is not None:
        if arguments.bench not in FORCED_CODE:
            parser.error(f"--code applies to {', '.join(sorted(FORCED_CODE))} only")
        if not 0 <= arguments.code <= 7:
            parser.error("code must be 0 to 7")

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{arguments.bench} bench needs the environment variable {missing.args[0]}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    print(f"{arguments.bench} bench at {corner}", flush=True)

    try:
        # Take the vin of this run
        parameters = {}
        header_text = header.read_text()
        if arguments.bench in NEEDS_VIN and header_parameter(header_text, "vin") is None:
            if "SIGNOFF_VIN" not in os.environ:
                raise BenchError("neither the header nor SIGNOFF_VIN gives vin")
            parameters["vin"] = float(os.environ["SIGNOFF_VIN"])

        # Find the held code of the nominal circuit, unless a window end is forced
        if arguments.code is None:
            code = trim_bench.timed_held_code(header, netlist, folder / "nominal")
        else:
            code = arguments.code
            print(f"nominal circuit forced to code {code}, no trim search", flush=True)

        # Run the deck at that code
        deck = ROOT / DECKS[arguments.bench]
        run = folder / f"{arguments.bench}_run.sp"
        run.write_text(run_deck_text(deck.read_text(), header, netlist, code, parameters))
        print(f"simulating {run.name}", flush=True)
        log, cpu = simulate(run, folder)
        values = figures(log, FIGURES[arguments.bench])
        lines = post(arguments.bench, folder, arguments)
    except (BenchError, WaveformError, trim_bench.SimulationError, OSError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    for name, value in step_counts(log).items():
        print(f"{name} = {value}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
