"""Trim bench"""
import ctypes
import math
import multiprocessing
import os
import re
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from huitrim import tester

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = [PDK / "libs.tech/ngspice/osdi" / name
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
PERIOD = 200e-9
EDGE = 1e-9
GAP = 1e-9
RAMP = 1e-6
STARTUP_CYCLES = 20
CLOCK_CHUNK = 5
TRAN_STOP = 1.0
STEP_MAX = 5e-6
INPUT_COMMON_MODE = 0.2
TESTER_SOURCE_OHM = 50.0
TSWITCH_OHM = 300.0
OTA2_SOURCE_OHM = 5e3
GAIN_LIMIT_DB = 50.0


class SimulationError(Exception):
    pass


# Shared ngspice

class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """ngspice as a shared library, so that a transient can halt, take new source values and resume."""

    def __init__(self, log_path):
        self.log = open(log_path, "w", buffering=1)
        self.lines = []
        self.errors = []
        self.exited = False
        self.lib = ctypes.CDLL("libngspice.so")
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)

    def _output(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.lines.append(line)
        body = line.split(" ", 1)[-1].lower()
        if "error" in body or "too small" in body or "singular" in body or "aborted" in body:
            self.errors.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        self._command = ctypes.create_string_buffer(text.encode())
        if self.lib.ngSpice_Command(self._command) != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text[:80]}': {' | '.join(self.errors[-3:])}")

    def query(self, text):
        start = len(self.lines)
        self.command(text)
        return [line.split(" ", 1)[-1] for line in self.lines[start:]]

    def breakpoint(self, when):
        if not self.lib.ngSpice_SetBkpt(ctypes.c_double(when)):
            raise SimulationError(f"ngspice refused a breakpoint at {when:.4g} s")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"no vector {name}")
        return info.contents.v_realdata, info.contents.v_length

    def last(self, name):
        data, length = self.vector(name)
        return data[length - 1]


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

    def trim(self, now):
        past = [p for p in self.points if p[0] <= now]
        future = [p for p in self.points if p[0] > now]
        self.points = past[-1:] + future

    def spice(self):
        return " ".join(f"{t:.12g} {v:.12g}" for t, v in self.points)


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
             "* Loose truncation error on charge halves the cost of each CMFB refresh and moves a",
             "* settled output by less than 0.5 mV",
             ".option method=gear reltol=1e-4 trtol=50 chgtol=3e-13",
             "",
             "* supply, bias and references from zero",
             f"vsup vdd 0 pwl(0 0 {RAMP} {vdd})",
             f"ibb vdd ibias pwl(0 0 {RAMP} 10u)",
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
    """Test-mode bench run as one transient that halts at every reading."""

    def __init__(self, bench):
        self.bench = bench
        self.now = 0.0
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
        for module in OSDI:
            if module.exists():
                self.spice.command(f"osdi {module}")
        self.spice.command(f"source {self.deck}")
        if self.spice.errors:
            raise SimulationError(f"deck {self.deck.name} did not load: {' | '.join(self.spice.errors[:3])}")

        # Power up and settle the CMFB from uncharged capacitors
        self.advance(2 * RAMP)
        self.clock(STARTUP_CYCLES)

    def _alter(self, names, times):
        for name in names:
            source = self.sources[name]
            source.trim(self.now)
            self.spice.command(f"alter @{name}[pwl] = [ {source.spice()} ]")
        for when in sorted(set(times)):
            if when > self.now:
                self.spice.breakpoint(when)
                self.pending.append(when)

    def advance(self, until):
        # Halt at the target. The stop condition sets a breakpoint of its own there, which ngspice
        # may still step past by up to a step, so the clock is read from the halt itself.
        if until <= self.now:
            return
        until = float(f"{until:.15g}")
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
            self.missed += sum(1 for when in due if not any(abs(point - when) < 0.3 * EDGE for point in points))
        self.now = reached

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
        times = self.sources["vinp"].move(start, INPUT_COMMON_MODE + volts / 2)
        times += self.sources["vinn"].move(start, INPUT_COMMON_MODE - volts / 2)
        self._alter(["vinp", "vinn"], times)

    def clock(self, cycles):
        # Alter a few cycles at a time, since ngspice garbles long alter lines now and then
        for first in range(0, cycles, CLOCK_CHUNK):
            self._clock(min(CLOCK_CHUNK, cycles - first))

    def _clock(self, cycles):
        # Start each phase as the other reaches zero, which keeps them apart with the fewest breakpoints
        phi1 = self.sources["vphi1"]
        phi2 = self.sources["vphi2"]
        phi1.trim(self.now)
        phi2.trim(self.now)
        start = on_grid(self.now)
        times = []
        for cycle in range(cycles):
            t = start + cycle * PERIOD
            times += phi2.move(t, 0.0)
            times += phi1.move(t + GAP, self.high)
            times += phi1.move(t + PERIOD / 2, 0.0)
            times += phi2.move(t + PERIOD / 2 + GAP, self.high)
        self._alter(["vphi1", "vphi2"], times)
        self.advance(start + cycles * PERIOD)

    def wait(self, seconds):
        self.advance(self.now + seconds)

    def read(self):
        return tuple(self.spice.last(name) for name in self.outputs)


# Stages, one ngspice process each

def tester_settings(kind):
    if kind == "ota1":
        return tester.Settings(c1i=13.3e-12, source_ohm=TESTER_SOURCE_OHM + TSWITCH_OHM, gain_start=100.0)
    return tester.Settings(c1i=1.0e-12, source_ohm=OTA2_SOURCE_OHM, gain_start=100.0)


def draw_probe(instrument):
    """Threshold shift drawn for one T-switch device, the same in every deck of one seed."""
    if instrument.bench.kind != "ota1":
        return math.nan
    answer = instrument.spice.query("print @n.xtest.xmtp1.nsg13_lv_nmos[delvto]")
    for line in answer:
        if "delvto" in line and "=" in line:
            return float(line.split("=")[1])
    raise SimulationError("the mismatch draw of xtest.xmtp1 could not be read")


def stage(bench, task, start_balance, start_gain, code, log):
    instrument = NgspiceInstrument(bench)
    procedure = tester.Tester(instrument, tester_settings(bench.kind), log=log)
    result = {"draw": draw_probe(instrument)}
    try:
        if task == "search":
            trim = procedure.run()
            result["trim"] = {"code": trim.code, "gain": trim.gain, "balance": trim.balance,
                              "highest": trim.highest_monostable,
                              "codes": {c: asdict(r) for c, r in trim.codes.items()}}
        else:
            if start_gain:
                procedure.gain = start_gain
            check = procedure.check_code(code, start=start_balance, gain=(task == "gain"))
            result["check"] = asdict(check)
    except tester.SampleFailure as failure:
        result["failure"] = str(failure)
    result["simulated_s"] = instrument.now
    result["cpu_s"] = time.process_time()
    result["readings"] = procedure.readings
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


def run_stage(bench, task, start_balance=0.0, start_gain=None, code=None, log=None):
    """Run one stage in its own process, so that every deck draws its mismatch from a fresh start."""
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=_child,
                              args=(sender, (bench, task, start_balance, start_gain, code, log or _progress)))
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


def nominal_held_code(header_path, netlist_path, folder):
    """Run the tester on the nominal circuit at the typical corner and return its held code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    typical_path = folder / "nominal_header.spice"
    typical_path.write_text(nominal_header(Path(header_path).read_text()))
    bench = Bench("ota1", "nominal", str(typical_path), str(netlist_path), str(folder), 1.2)
    search = run_stage(bench, "search")
    if "failure" in search:
        raise SimulationError(f"the nominal circuit has no valid code: {search['failure']}")
    return search["trim"]["code"]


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


def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    except KeyError as missing:
        print(f"trim bench needs the environment variable {missing.args[0]}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    folder.mkdir(parents=True, exist_ok=True)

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
        search = run_stage(typical, "search")
        print(f"typical search done, {1e3 * search['simulated_s']:.2f} ms simulated, "
              f"{search['readings']} readings, {search['cpu_s']:.1f} s", flush=True)
        if "failure" in search:
            print(f"sample has no valid code: {search['failure']}")
            print("gain_ok = 0")
            print("monostable = 0")
            return 0
        trim = search["trim"]
        code = trim["code"]
        held = trim["codes"][code]

        # Check ota1 at its own corner, or take the typical results when this is that corner
        if same_corner:
            ota1 = {"check": {"code": code, "hysteresis": held["hysteresis"], "hysteretic": held["hysteretic"],
                              "gain": trim["gain"], "balance": trim["balance"]}, "draw": search["draw"]}
        else:
            own = Bench("ota1", corner, str(header_path), str(netlist_path), str(folder), own_vdd)
            ota1 = run_stage(own, "gain", trim["balance"], trim["gain"], code)
        second = Bench("ota2", corner, str(header_path), str(netlist_path), str(folder), own_vdd)
        ota2 = run_stage(second, "hysteresis", 0.0, None, code)
    except SimulationError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"code = {code}")
    print(f"highest_monostable_code = {trim['highest']}")
    print(f"typical_gain_db = {20 * math.log10(trim['gain']):.2f}" if trim["gain"] > 0 else "typical gain not measured")
    print(f"mismatch_typical_mv = {1e3 * search['draw']:.4f}")
    print(f"mismatch_corner_mv = {1e3 * ota1['draw']:.4f}")
    reasons = [f"{name}: {result['failure']}" for name, result in (("ota1", ota1), ("ota2", ota2))
               if "failure" in result]
    checks = [tester.CodeResult(**result["check"]) for result in (ota1, ota2) if "check" in result]
    gain = ota1.get("check", {}).get("gain", math.nan)
    if gain and gain > 0 and math.isfinite(gain):
        gain_db = 20 * math.log10(gain)
        print(f"gain_db = {gain_db:.2f}")
        print(f"gain_ok = {1 if gain_db >= GAIN_LIMIT_DB else 0}")
    else:
        print("ota1 gain at the held code could not be measured")
        print("gain_ok = 0")
    if len(checks) == 2:
        monostable, largest = tester.monostability(checks)
        print(f"ota1_hysteresis_mv = {1e3 * abs(checks[0].hysteresis):.6f}")
        print(f"ota2_hysteresis_mv = {1e3 * abs(checks[1].hysteresis):.6f}")
        print(f"hysteresis_mv = {1e3 * largest:.6f}")
        print(f"monostable = {1 if monostable else 0}")
    else:
        print("monostable = 0")
    for reason in reasons:
        print(f"sample failed, {reason}".replace("=", " "))
    cpu = sum(result.get("cpu_s", 0.0) for result in (search, ota1, ota2)) + time.process_time()
    if not same_corner:
        print(f"ota1 corner check {ota1['readings']} readings, {ota1['cpu_s']:.1f} s")
    print(f"ota2 corner check {ota2['readings']} readings, {ota2['cpu_s']:.1f} s")
    print(f"missed_edges = {sum(result.get('missed_edges', 0) for result in (search, ota1, ota2))}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
