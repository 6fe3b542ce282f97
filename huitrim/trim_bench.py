"""Trim bench"""
import argparse
import bisect
import math
import multiprocessing
import os
import re
import resource
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from huitrim import tester
from huitrim.ngspice import Ngspice, SimulationError
PERIOD = 200e-9
EDGE = 3e-9
GAP = 3e-9
RAMP = 1e-6
STARTUP_CYCLES = 3
CLOCK_CHUNK = 5
LINE_MAX = 1000
TRAN_STOP = 1.0
STEP_MAX = 5e-6
INPUT_COMMON_MODE = 0.2
TESTER_SOURCE_OHM = 50.0
TSWITCH_OHM = 300.0
OTA2_SOURCE_OHM = 5e3
GAIN_LIMIT_DB = 50.0


# Sources

class Pwl:
    """A bench source whose future is written as the tester asks, with its past cut to one vertex."""

    def __init__(self, name, level):
        self.name = name
        self.level = level
        self.points = [(0.0, level)]

    def move(self, start, level, edge=EDGE):
        present = self.value(start)
        self.points = [p for p in self.points if p[0] < start]
        self.points.append((start, present))
        self.points.append((start + edge, level))
        self.level = level
        return [start, start + edge]

    def value(self, when):
        previous = self.points[0]
        for point in self.points:
            if point[0] > when:
                t0, v0 = previous
                t1, v1 = point
                return v0 + (v1 - v0) * (when - t0) / (t1 - t0) if t1 > t0 else v1
            previous = point
        return previous[1]

    def kept(self, now):
        """The vertex in force at now and every later one."""
        past = [p for p in self.points if p[0] <= now]
        return past[-1:] + [p for p in self.points if p[0] > now]

    def command(self, now):
        """The alter line for the schedule from the vertex in force at now onwards."""
        return f"alter @{self.name}[pwl] = [ {self.spice(self.kept(now))} ]"

    def trim(self, now):
        self.points = self.kept(now)

    def spice(self, points=None):
        return " ".join(f"{t:.12g} {v:.12g}" for t, v in (self.points if points is None else points))


def on_grid(when):
    """A whole picosecond at least 2 ns ahead, for the first vertex of a new edge.

    ngspice drops a breakpoint that lies too close to another one (1 ns with a 10 us step limit),
    and a dropped edge start can stop it with a timestep too small.
    """
    return math.ceil((when + 2e-9) * 1e12) * 1e-12


# Deck

def header_value(header_text, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header_text, re.M | re.I)
    if not match:
        raise SimulationError(f"the header sets no {name}")
    return float(match.group(1))


TYPICAL_MISMATCH = {"cornermoslv.lib": "mos_tt_mismatch", "cornermoshv.lib": "mos_tt_mismatch",
                    "cornercap.lib": "cap_typ_mismatch", "cornerres.lib": "res_typ_mismatch",
                    "cornerhbt.lib": "hbt_typ_mismatch", "cornerdio.lib": "dio_tt"}
TYPICAL_NOMINAL = {"cornermoslv.lib": "mos_tt", "cornermoshv.lib": "mos_tt", "cornercap.lib": "cap_typ",
                   "cornerres.lib": "res_typ", "cornerhbt.lib": "hbt_typ", "cornerdio.lib": "dio_tt"}


def retargeted_header(header_text, sections):
    """The header moved to 1.2 V and 27 C, with each device library at the given section."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) >= 3:
            library = Path(words[1].strip("'\"")).name.lower()
            if library in sections:
                lines.append(f".lib {words[1]} {sections[library]}")
                continue
        if words and (words[0].lower() == ".temp" or re.match(r"\.param\s+vdd\s*=", line.strip(), re.I)):
            continue
        lines.append(line)
    lines += [".temp 27", ".param vdd=1.2"]
    return "\n".join(lines) + "\n"


def typical_header(header_text):
    """The typical corner's header with the same seed, every device library at its mismatch section."""
    if not re.search(r"seed\s*=\s*(\d+)", header_text, re.I):
        raise SimulationError("the header sets no seed, so the typical draw cannot be repeated")
    return retargeted_header(header_text, TYPICAL_MISMATCH)


@dataclass
class Bench:
    kind: str
    name: str
    header: str
    netlist: str
    folder: str
    vdd: float


def deck_text(bench, sources):
    vdd = bench.vdd
    lines = [f"Huitrim trim bench, {bench.kind}",
             f".include {bench.header}",
             f".include {bench.netlist}",
             "* A loose charge tolerance halves the time points against the defaults and moves the",
             "* droop reading by at most 0.004 mV. trtol 50 moved it by up to 0.075 mV and stopped one",
             "* deck on an input step with every node NaN, so the truncation tolerance stays at its default.",
             ".option method=gear reltol=1e-4 chgtol=3e-13",
             "",
             "* supply, bias and references from zero",
             f"vsup vdd 0 pwl(0 0 {RAMP} {vdd})",
             "* bias current through a pad, since a bare current source into the bias diode stalled",
             "* ngspice during the supply ramp",
             f"ibb vdd ibias_pad pwl(0 0 {RAMP} 10u)",
             "cibias ibias_pad 0 1p",
             "rbias ibias_pad ibias 1k",
             f"vrp refp_src 0 pwl(0 0 {RAMP} 0.4)",
             f"vcm vcm_src 0 pwl(0 0 {RAMP} {INPUT_COMMON_MODE})",
             "rrp refp_src refp 50",
             "rcm vcm_src vcm 50",
             "xbias vdd 0 ibias ib1 ib2 bias",
             "",
             "* phases, trim pins and tester input"]
    for source in sources.values():
        node = source.name[1:]
        lines.append(f"{source.name} {node}_src 0 pwl({source.spice()})")
        resistance = {"vinp": TESTER_SOURCE_OHM, "vinn": TESTER_SOURCE_OHM}.get(source.name, 200)
        if bench.kind == "ota2" and source.name in ("vinp", "vinn"):
            resistance = OTA2_SOURCE_OHM
        lines.append(f"r{node} {node}_src {node} {resistance}")
    lines.append("")
    if bench.kind == "ota1":
        lines += ["* ota1 in test mode, C1i 13.3 pF a side as two plates",
                  f"vtest test_src 0 pwl(0 0 {RAMP} {vdd})",
                  "rtest test_src test 1k",
                  "xtest vdd 0 test inp inn sump sumn x1p x1n atp atn vcm testgate",
                  "xota vdd 0 sump sumn x1p x1n ib1 trim0 trim1 trim2 phi1 phi2 refp vcm ota1",
                  "xc1ip1 sumn x1p cap_cmim w=66.6u l=66.6u",
                  "xc1ip2 sumn x1p cap_cmim w=66.6u l=66.6u",
                  "xc1in1 sump x1n cap_cmim w=66.6u l=66.6u",
                  "xc1in2 sump x1n cap_cmim w=66.6u l=66.6u",
                  "* wire load estimate",
                  "cwx1p x1p 0 30f", "cwx1n x1n 0 30f", "cwsp sump 0 10f", "cwsn sumn 0 10f",
                  "* pad and tester load",
                  "catp atp 0 5p", "catn atn 0 5p",
                  "* ota2 bias leg left on its own pin load",
                  "rib2 vdd ib2 20k",
                  ".save v(atp) v(atn)"]
    else:
        lines += ["* ota2 with C2i 1.0 pF a side in feedback and source resistors at its inputs",
                  "xota vdd 0 inp inn x2p x2n ib2 trim0 trim1 trim2 phi1 phi2 refp vcm ota2",
                  "xc2ip inn x2p cap_cmim w=25.8u l=25.8u",
                  "xc2in inp x2n cap_cmim w=25.8u l=25.8u",
                  "* wire load estimate and comparator input",
                  "cwx2p x2p 0 40f", "cwx2n x2n 0 40f", "cwsp inp 0 10f", "cwsn inn 0 10f",
                  "* ota1 bias leg left on its own pin load",
                  "rib1 vdd ib1 20k",
                  ".save v(x2p) v(x2n)"]
    lines += [".end", ""]
    return "\n".join(lines)


# Instrument

class NgspiceInstrument(tester.Instrument):
    """Test-mode bench run as one transient that halts only where the tester reads."""

    def __init__(self, bench):
        self.bench = bench
        self.now = 0.0
        self.simulated = 0.0
        self.started = False
        self.pending = []
        self.points_back = 4000
        self.missed = 0
        vdd = bench.vdd
        self.high = vdd
        self.sources = {name: Pwl(name, 0.0) for name in ("vphi1", "vphi2", "vtrim0", "vtrim1", "vtrim2")}
        self.sources["vinp"] = Pwl("vinp", 0.0)
        self.sources["vinn"] = Pwl("vinn", 0.0)
        self.outputs = ("atp", "atn") if bench.kind == "ota1" else ("x2p", "x2n")

        # Ramp the pins with the supply; the clock rests low, so phi2 is high
        for name in ("vinp", "vinn"):
            self.sources[name].points = [(0.0, 0.0), (RAMP, INPUT_COMMON_MODE)]
            self.sources[name].level = INPUT_COMMON_MODE
        self.sources["vphi2"].points = [(0.0, 0.0), (RAMP, vdd)]
        self.sources["vphi2"].level = vdd

        folder = Path(bench.folder)
        self.deck = folder / f"trim_{bench.kind}_{bench.name}.sp"
        self.deck.write_text(deck_text(bench, self.sources))
        self.spice = Ngspice(folder / f"trim_{bench.kind}_{bench.name}.log")
        self.spice.command("set num_threads=1")
        self.spice.command("set numdgt=15")
        self.spice.load_models()
        self.spice.command(f"source {self.deck}")
        if self.spice.errors:
            raise SimulationError(f"deck {self.deck.name} did not load: {' | '.join(self.spice.errors[:3])}")

        # Power up and settle the CMFB from uncharged capacitors
        self.advance(2 * RAMP)
        self.clock(STARTUP_CYCLES)

    def _alter(self, names, times):
        # Catch up first when a schedule of unsimulated vertices would make too long a line
        if any(len(self.sources[name].command(self.simulated)) > LINE_MAX for name in names):
            self._run()
        for name in names:
            source = self.sources[name]
            source.trim(self.simulated)
            self._send(source)
        for when in sorted(set(times)):
            if when > self.simulated:
                self.spice.breakpoint(when)
                self.pending.append(when)

    def _send(self, source):
        # Read every schedule back, because ngspice cuts a command line near 1 kB without a word
        line = source.command(self.simulated)
        if len(line) > LINE_MAX:
            raise SimulationError(f"the schedule of {source.name} needs {len(line)} characters, over {LINE_MAX}")
        self.spice.command(line)
        answer = " ".join(self.spice.query(f"print @{source.name}[pwl]"))
        listed = re.search(r"=\s*\(([^)]*)\)", answer)
        numbers = [float(word) for word in listed.group(1).split()] if listed else []
        expected = [value for point in source.points for value in point]
        if len(numbers) != len(expected) or not all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)
                                                    for a, b in zip(numbers, expected)):
            raise SimulationError(f"the schedule of {source.name} did not reach ngspice intact")

    def advance(self, until):
        # Only move the tester's clock. Each halt is a breakpoint, after which ngspice restarts
        # from a tenth of its step, so the transient runs on only when an output is read.
        self.now = max(self.now, float(f"{until:.15g}"))

    def _run(self):
        # Halt at the target. The stop condition sets a breakpoint of its own there, which ngspice
        # may still step past by up to a step, so the clock is read from the halt itself.
        until = self.now
        if until <= self.simulated:
            return
        self.spice.command("delete all")
        self.spice.command(f"stop when time >= {until:.15g}")
        if not self.started:
            self.spice.command(f"tran 1n {TRAN_STOP} 0 {STEP_MAX}")
            self.started = True
        else:
            self.spice.command("resume")
        reached = self.spice.last("time")
        if self.spice.errors or reached < until - 1e-12:
            raise SimulationError(f"transient stopped at {reached:.6g} s short of {until:.6g} s: "
                                  f"{' | '.join(self.spice.errors[-3:])}")

        # Count edge vertices that got no time point nearby, where ngspice stepped across an edge
        due = [when for when in self.pending if when <= reached]
        self.pending = [when for when in self.pending if when > reached]
        if due:
            data, length = self.spice.vector("time")
            points = [data[i] for i in range(max(0, length - self.points_back), length)]
            for when in due:
                index = bisect.bisect_left(points, when)
                nearest = min(abs(points[i] - when) for i in (index - 1, index) if 0 <= i < len(points))
                self.missed += nearest >= 0.3 * EDGE
        self.simulated = reached
        self.now = max(self.now, reached)

    def set_code(self, code):
        times = []
        start = on_grid(self.now)
        for bit in range(3):
            level = self.high if (code >> bit) & 1 else 0.0
            times += self.sources[f"vtrim{bit}"].move(start, level)
        self._alter([f"vtrim{bit}" for bit in range(3)], times)
        self.advance(self.now + 20 * EDGE)

    def set_input(self, volts):
        start = on_grid(self.now)
        positive, negative = input_levels(volts)
        # Mark only the start of the step, since the output settles for microseconds after it
        times = self.sources["vinp"].move(start, positive)[:1]
        times += self.sources["vinn"].move(start, negative)[:1]
        self._alter(["vinp", "vinn"], times)

    def clock(self, cycles):
        # Alter a few cycles at a time, since ngspice garbles long alter lines now and then
        for first in range(0, cycles, CLOCK_CHUNK):
            self._clock(min(CLOCK_CHUNK, cycles - first))

    def _clock(self, cycles):
        # Start each phase as the other reaches zero, which keeps them apart. Only the falling
        # ramps, which decide the injected charge, are framed by breakpoints. ngspice restarts at a
        # tenth of its step after every breakpoint, so leaving the end of a rising ramp to the step
        # control saves 4 of about 38 points a cycle, and it moves no reading by 0.01 mV.
        phi1 = self.sources["vphi1"]
        phi2 = self.sources["vphi2"]
        start = on_grid(self.now)
        times = []
        for cycle in range(cycles):
            t = start + cycle * PERIOD
            times += phi2.move(t, 0.0)
            phi1.move(t + GAP, self.high)
            times += phi1.move(t + PERIOD / 2, 0.0)
            phi2.move(t + PERIOD / 2 + GAP, self.high)
        self._alter(["vphi1", "vphi2"], times)
        self.advance(start + cycles * PERIOD)

    def wait(self, seconds):
        self.advance(self.now + seconds)

    def read(self):
        self._run()
        return tuple(self.spice.last(name) for name in self.outputs)

    @property
    def points(self):
        return self.spice.points() if self.started else 0


def input_levels(volts):
    """Pad levels (inp, inn) for a differential input, split evenly about the input common mode."""
    return INPUT_COMMON_MODE + volts / 2, INPUT_COMMON_MODE - volts / 2


# Stages, one ngspice process each

def tester_settings(kind, reading_wait=None):
    if kind == "ota1":
        settings = tester.Settings(c1i=13.3e-12, source_ohm=TESTER_SOURCE_OHM + TSWITCH_OHM, gain_start=100.0)
    else:
        settings = tester.Settings(c1i=1.0e-12, source_ohm=OTA2_SOURCE_OHM, gain_start=100.0)
    if reading_wait:
        settings.wait_min = settings.wait_max = reading_wait
    return settings


def draw_probe(instrument):
    """Threshold shift drawn for one T-switch device, the same in every deck of one seed."""
    if instrument.bench.kind != "ota1":
        return math.nan
    answer = instrument.spice.query("print @n.xtest.xmtp1.nsg13_lv_nmos[delvto]")
    for line in answer:
        if "delvto" in line and "=" in line:
            return float(line.split("=")[1])
    raise SimulationError("the mismatch draw of xtest.xmtp1 could not be read")


def stage(bench, task, start_balance, start_gain, code, log, reading_wait=None, droop=False):
    instrument = NgspiceInstrument(bench)
    procedure = tester.Tester(instrument, tester_settings(bench.kind, reading_wait), log=log)
    result = {"draw": draw_probe(instrument), "startup_points": instrument.points}
    try:
        if task in ("search", "code"):
            trim = procedure.run(gain=(task == "search"), droop=droop)
            result["trim"] = {"code": trim.code, "gain": trim.gain, "balance": trim.balance,
                              "highest": trim.highest_monostable, "border_seen": trim.border_seen,
                              "two_point": task == "search", "gain_failure": trim.gain_failure,
                              "codes": {c: asdict(r) for c, r in trim.codes.items()}}
        else:
            if start_gain and math.isfinite(start_gain):
                procedure.gain = start_gain
            check = procedure.check_code(code, start=start_balance, gain=(task == "gain"), droop=droop)
            result["check"] = asdict(check)
        if procedure.droop is not None:
            result["droop"] = asdict(procedure.droop)
    except tester.SampleFailure as failure:
        result["failure"] = str(failure)
    result["bound_s"] = procedure.bound
    result["simulated_s"] = instrument.now
    result["cpu_s"] = time.process_time()
    result["readings"] = procedure.readings
    result["refreshes"] = procedure.refreshes
    result["points"] = instrument.points
    result["missed_edges"] = instrument.missed
    return result


def _child(connection, arguments):
    try:
        connection.send(("ok", stage(*arguments)))
    except (SimulationError, tester.TesterError) as error:
        connection.send(("error", str(error)))
    except Exception as error:
        connection.send(("error", f"{type(error).__name__}: {error}"))
    connection.close()


def run_stage(bench, task, start_balance=0.0, start_gain=None, code=None, log=None, reading_wait=None,
              droop=False):
    """Run one stage in its own process, so that every deck draws its mismatch from a fresh start."""
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)
    arguments = (bench, task, start_balance, start_gain, code, log or _progress, reading_wait, droop)
    process = context.Process(target=_child, args=(sender, arguments))
    process.start()
    sender.close()
    try:
        status, payload = receiver.recv()
    except EOFError:
        status, payload = "error", "the simulation process ended without a result"
    process.join()
    if status != "ok":
        raise SimulationError(f"{bench.kind} at {bench.name}: {payload}")
    if process.exitcode != 0:
        raise SimulationError(f"{bench.kind} at {bench.name}: process exit code {process.exitcode}")
    return payload


def nominal_header(header_text):
    """The typical corner's header without mismatch, for benches of the nominal circuit."""
    return retargeted_header(header_text, TYPICAL_NOMINAL)


def held_code(header_path, netlist_path, folder, mismatch=False):
    """Run the tester at the typical corner and return the held code, of the nominal circuit or of this sample."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = "sample" if mismatch else "nominal"
    rebuild = typical_header if mismatch else nominal_header
    typical_path = folder / f"{name}_header.spice"
    typical_path.write_text(rebuild(Path(header_path).read_text()))
    bench = Bench("ota1", name, str(typical_path), str(netlist_path), str(folder), 1.2)

    # Skip the gain of the held code, since only the code is wanted
    search = run_stage(bench, "code")
    if "failure" in search:
        raise SimulationError(f"the {name} circuit has no valid code: {search['failure']}")
    print(f"{name} search done, {search['readings']} readings, {search['cpu_s']:.1f} s", flush=True)
    return search["trim"]["code"]


def timed_held_code(header_path, netlist_path, folder):
    """Held code of the nominal circuit, printed with the CPU of its search in this process and in ngspice."""
    started = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code = held_code(header_path, netlist_path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"nominal held code {code}, search {cpu:.1f} s", flush=True)
    return code


def _progress(text):
    print(text.replace("=", " "), flush=True)


def normalized(header_text):
    """Header lines in a comparable form, so that the typical corner can be recognised."""
    lines = []
    for line in header_text.splitlines():
        line = " ".join(line.split()).lower()
        if not line or line.startswith("*"):
            continue
        number = re.match(r"^(\.temp |\.param vdd\s*=\s*)([-+0-9.e]+)$", line)
        if number:
            line = f"{number.group(1).strip()} {float(number.group(2)):g}"
        lines.append(line)
    return sorted(lines)


# Verdicts

def gain_verdict(gain):
    """Gain in dB and whether it meets the limit, judged in dB."""
    if gain is None or not math.isfinite(gain) or gain <= 0:
        return math.nan, False
    gain_db = 20 * math.log10(gain)
    return gain_db, gain_db >= GAIN_LIMIT_DB


def monostable_verdict(ota1, ota2):
    """Monostable only if both OTA stages ran to a check and both are shown free of hysteresis."""
    checks = []
    for result in (ota1, ota2):
        if "failure" in result or "check" not in result:
            return False, math.nan
        checks.append(tester.CodeResult(**result["check"]))
    return tester.monostability(checks)


def gain_failure(ota1):
    """The reason why the gain of a monostable held code could not be read, or an empty string."""
    return ota1.get("check", {}).get("gain_failure", "")


def figures(search, ota1, ota2):
    """The bench's printed lines for one sample, from the results of its three stages."""
    lines = []
    if "failure" in search:
        return [f"sample has no valid code: {search['failure']}".replace("=", " "), "gain_ok = 0", "monostable = 0"]
    trim = search["trim"]
    lines.append(f"code = {trim['code']}")
    lines.append(f"highest_monostable_code = {trim['highest']}")
    lines.append(f"latch_border_seen = {1 if trim['border_seen'] else 0}")
    if not trim["border_seen"]:
        lines.append(f"code {trim['highest']} reads free of hysteresis at tt, so the latching border was never seen")
    typical_db, _ = gain_verdict(trim["gain"])
    if trim.get("two_point") and math.isfinite(typical_db):
        lines.append(f"typical_gain_db = {typical_db:.2f}")
    lines.append(f"mismatch_typical_mv = {1e3 * search['draw']:.4f}")
    if "draw" in ota1:
        lines.append(f"mismatch_corner_mv = {1e3 * ota1['draw']:.4f}")

    # Gain of ota1 at the held code
    # A gain that could not be read prints no verdict, so that the run fails with its reason.
    failed_reading = gain_failure(ota1)
    gain_db, gain_ok = gain_verdict(ota1.get("check", {}).get("gain", math.nan))
    if failed_reading:
        lines.append(f"ota1 gain reading failed: {failed_reading}".replace("=", " "))
    elif math.isfinite(gain_db):
        lines.append(f"gain_db = {gain_db:.2f}")
    else:
        lines.append("ota1 gain at the held code could not be measured")
    if not failed_reading:
        lines.append(f"gain_ok = {1 if gain_ok else 0}")

    # Monostability of both OTAs
    monostable, largest = monostable_verdict(ota1, ota2)
    for name, result in (("ota1", ota1), ("ota2", ota2)):
        check = result.get("check")
        if check:
            lines.append(f"{name}_verdict {tester.CodeResult(**check).verdict}")
            if math.isfinite(check["hysteresis"]):
                lines.append(f"{name}_hysteresis_mv = {1e3 * abs(check['hysteresis']):.6f}")
        if "failure" in result:
            lines.append(f"sample failed, {name}: {result['failure']}".replace("=", " "))
    if math.isfinite(largest):
        lines.append(f"hysteresis_mv = {1e3 * largest:.6f}")
    lines.append(f"monostable = {1 if monostable else 0}")

    # Droop over the refresh bound at the held code, at this corner
    droop = ota1.get("droop")
    if droop:
        lines.append(f"bound_us = {1e6 * ota1['bound_s']:.2f}")
        lines.append(f"droop_mv = {1e3 * abs(droop['differential']):.6f}")
        lines.append(f"droop_cm_mv = {1e3 * abs(droop['common_mode']):.4f}")
    else:
        lines.append("no droop figure, because ota1 was not measured at its held code")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim bench: tester search at tt, checks at the own corner")
    parser.add_argument("--reading-wait", type=float, default=None,
                        help="fixed wait before every reading in seconds, as on a production tester (1e-3)")
    arguments = parser.parse_args(argv)
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    except KeyError as missing:
        print(f"trim bench needs the environment variable {missing.args[0]}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    folder.mkdir(parents=True, exist_ok=True)
    wait = arguments.reading_wait

    try:
        header_text = header_path.read_text()
        typical_text = typical_header(header_text)
        typical_path = folder / "typical_header.spice"
        typical_path.write_text(typical_text)
        own_vdd = header_value(header_text, "vdd")
        same_corner = normalized(typical_text) == normalized(header_text)
        seed = os.environ.get("SIGNOFF_SEED", "unknown")
        rebuilt = "the typical corner itself" if same_corner else "typical header rebuilt"
        print(f"trim bench at {corner}, seed {seed}, {rebuilt}", flush=True)

        # Choose the code at the typical corner
        typical = Bench("ota1", "typical", str(typical_path), str(netlist_path), str(folder), 1.2)
        # Measure the held code's gain only at the typical corner itself, where no corner check follows
        task = "search" if same_corner else "code"
        search = run_stage(typical, task, reading_wait=wait, droop=same_corner)
        print(f"typical search done, {1e3 * search['simulated_s']:.2f} ms simulated, {search['readings']} readings, "
              f"{search['refreshes']} refreshes, {search['points']} points, {search['cpu_s']:.1f} s", flush=True)
        ota1, ota2 = {}, {}
        if "failure" not in search:
            trim = search["trim"]
            code = trim["code"]

            # Check ota1 at its own corner, or take the typical results when this is that corner
            if same_corner:
                ota1 = {"check": dict(trim["codes"][code], gain=trim["gain"], balance=trim["balance"],
                                      gain_failure=trim.get("gain_failure", "")),
                        "draw": search["draw"], "bound_s": search["bound_s"]}
                if "droop" in search:
                    ota1["droop"] = search["droop"]
            else:
                own = Bench("ota1", corner, str(header_path), str(netlist_path), str(folder), own_vdd)
                ota1 = run_stage(own, "gain", trim["balance"], trim["gain"], code, reading_wait=wait, droop=True)
            second = Bench("ota2", corner, str(header_path), str(netlist_path), str(folder), own_vdd)
            ota2 = run_stage(second, "hysteresis", 0.0, None, code, reading_wait=wait)
    except SimulationError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    for line in figures(search, ota1, ota2):
        print(line)
    stages = [search] + [result for result in (ota1, ota2) if "readings" in result]
    for name, result in (("ota1", ota1), ("ota2", ota2)):
        if "readings" in result:
            print(f"{name} corner check {result['readings']} readings, {result['refreshes']} refreshes, "
                  f"{result['points']} points, {result['cpu_s']:.1f} s")
    print(f"missed_edges = {sum(result.get('missed_edges', 0) for result in stages)}")
    print(f"cpu_s = {sum(result.get('cpu_s', 0.0) for result in stages) + time.process_time():.2f}")
    if gain_failure(ota1):
        print(f"trim bench failed: ota1 gain at held code {search['trim']['code']}: {gain_failure(ota1)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
