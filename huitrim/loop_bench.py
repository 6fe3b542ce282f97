"""Loop-gain bench of the integrator OTAs"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from huitrim import ngspice, stability, tester, trim_bench

PERIOD = 200e-9
RAMP = 1e-6
EDGE = 1e-9
SETTLE_CYCLES = 30
CMFB_HOLD_OHM = "1g"
SUM_HOLD_OHM = "10meg"
HOLD_GAIN = 1000
SUM_GAIN = 10
SERVO_OHM = 1
RESET_GAIN = 0.1
HOLD_TOLERANCE = 1e-3
CM_DRIFT_LIMIT = 0.025
SUM_DRIFT_LIMIT = 0.01
CONFIGURATIONS = ("p1_hold", "p2_integrate")
OSDI = ngspice.OSDI[0]
FALLBACK = re.compile(r"(?i)transient op started")
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector")
CELLS = {"ota1": ("ota1", "integrator1", "integrator2", "testgate", "bias"),
         "ota2": ("ota2", "integrator2", "bias")}

OTAS = ("ota1", "ota2")


class BenchError(RuntimeError):
    pass


def check_cells(netlist_text, ota, included_text=""):
    """Refuse a netlist that lacks a cell the bench instantiates, unless a file of the header holds it."""
    for cell in CELLS[ota]:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist_text + "\n" + included_text):
            raise BenchError(f"the netlist has no subcircuit {cell}")


def included_text(header_text):
    """The SPICE files that the header includes. A drawn block's configuration brings the undrawn cells this way."""
    texts = []
    for path in re.findall(r'(?im)^\.include\s+"?([^"\s]+\.spice)"?\s*$', header_text):
        if not Path(path).is_file():
            raise BenchError(f"the header includes {path}, which does not exist")
        texts.append(Path(path).read_text())
    return "\n".join(texts)


def held_netlist(netlist_text, ota):
    """Copy the cells with a bench hold on the OTA's CMFB control node."""
    pattern = re.compile(rf"(?ims)^(\.subckt\s+{ota}\b.*?)(^\.ends\b)")
    found = pattern.search(netlist_text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {ota}")
    if not re.search(r"(?im)\scmfb(\s|$)", found.group(1)):
        raise BenchError(f"subcircuit {ota} has no node cmfb to hold")
    hold = ("* bench hold of the control node, which has no DC path\n"
            "* In the operating point the hold follows the output common mode, so the outputs sit at\n"
            "* their settled level. The 1 F capacitor keeps the loop broken at the control node in AC.\n"
            "ebenchservo benchservo vss value={v(benchlevel) + v(benchgain)*((v(outp)+v(outn))/2 - v(benchtarget))}\n"
            f"rbenchservo benchservo benchhold {SERVO_OHM}\n"
            "cbenchservo benchhold vss 1\n"
            f"rbenchhold cmfb benchhold {CMFB_HOLD_OHM}\n")
    held = netlist_text[:found.start(2)] + hold + netlist_text[found.start(2):]
    return "* hold level, servo gain and target, set by each deck\n.global benchlevel benchgain benchtarget\n\n" + held


def phase_levels(configuration):
    """Static integrator phases of one configuration, with the DAC select at refp on the p side."""
    if configuration not in CONFIGURATIONS:
        raise BenchError(f"unknown configuration {configuration}")
    hold = configuration == "p1_hold"
    return {"i1": hold, "i1d": hold, "i2": not hold, "i2d": not hold, "dacp": not hold, "dacn": False}


def network(ota, source):
    """The real integrator cells around the OTA and the next stage as load, fed from the source given."""
    lines = []
    add = lines.append
    if ota == "ota1":
        add("* first integrator, input at vcm through the source impedance")
        add(f"vinput inputsource 0 {source}")
        add("rinputp inputsource inp 500\nrinputn inputsource inn 500")
        add("xintegrator1 vdd vss i1 i1d i2 i2d dacp dacn inp inn refp refn vcm sump sumn outp outn integrator1")
        add("* second integrator as the load on x1")
        add("* Its own OTA is left out, because that side of the network never reaches x1 in either")
        add("* configuration. The floating nets are held at vcm through 10 MOhm.")
        add("xintegrator2 vdd vss i1 i1d i2 i2d dacp dacn outp outn refp refn vcm nextsump nextsumn nextoutp nextoutn integrator2")
        for node in ("nextsump", "nextsumn", "nextoutp", "nextoutn"):
            add(f"r{node} {node} vcm 10meg")
        add("* test gate, off")
        add("rtest test vss 1k")
        add("xtestgate vdd vss test inp inn sump sumn outp outn atp atn vcm testgate")
        add("catp atp vss 2p\ncatn atn vss 2p")
        add("* wire load estimates, as in the top")
        add("cwirexp outp vss 30f\ncwirexn outn vss 30f\ncwiresp sump vss 10f\ncwiresn sumn vss 10f")
    else:
        add("* first OTA output, a bench source at its common mode")
        add("* x1 reaches the second integrator only in P1, when the second OTA holds, so its source")
        add("* impedance does not enter this loop.")
        add(f"vfirst firstsource 0 {source}")
        add("rfirstp firstsource x1p 100\nrfirstn firstsource x1n 100")
        add("xintegrator2 vdd vss i1 i1d i2 i2d dacp dacn x1p x1n refp refn vcm sump sumn outp outn integrator2")
        add("* comparator input pair as load, sized as in the comparator cell, which this bench does not list")
        for side in "pn":
            add(f"xmcompare{side} comparetail out{side} comparetail vdd sg13_lv_pmos w=8u l=0.5u "
                "as=2.4p ad=2.4p ps=16.6u pd=16.6u")
        add("vcomparetail comparetail 0 0.75")
        add("* wire load estimates, as in the top")
        add("cwirexp outp vss 20f\ncwirexn outn vss 20f\ncwiresp sump vss 10f\ncwiresn sumn vss 10f")
    return lines


def deck(ota, configuration, code, header, netlist, vdd, analysis, holds=None, internal=(), nodeset=None,
         target=None):
    """One deck: settling transient with clocked CMFB, or AC with the holds in place."""
    if analysis not in ("tran", "ac"):
        raise BenchError(f"unknown analysis {analysis}")
    if (analysis == "ac") != (target is not None):
        raise BenchError("an AC deck needs the settled output common mode, and only an AC deck takes it")
    levels = phase_levels(configuration)
    hold_phase = configuration == "p1_hold"
    transient = analysis == "tran"
    bits = [(code >> i) & 1 for i in range(3)]
    start = RAMP + 0.5e-6
    stop = start + SETTLE_CYCLES * PERIOD + (90e-9 if hold_phase else 190e-9)
    holds = holds or {"cmfb": 0.7, "sump": 0.2, "sumn": 0.2}
    bias_pin = "ib1" if ota == "ota1" else "ib2"
    other_pin = "ib2" if ota == "ota1" else "ib1"

    def level(on, value=None):
        value = vdd if value is None else value
        if not on:
            return "dc 0"
        return f"pwl(0 0 {RAMP} {value})" if transient else f"dc {value}"

    lines = [f"* {ota} loop gain, {configuration}, code {code}, {analysis}",
             f".include {header}", f".include {netlist}", ""]
    add = lines.append
    add("* control node hold, its servo off in the transient")
    add(f"vbenchlevel benchlevel 0 dc {holds['cmfb']:.9g}")
    add(f"vbenchgain benchgain 0 dc {0 if transient else HOLD_GAIN:g}")
    add(f"vbenchtarget benchtarget 0 dc {0.3 if transient else target:.9g}")
    add("")
    add("* supply and bias")
    add(f"vsupply supplysource 0 {level(True)}")
    add("rsupply supplysource vdd 0.5")
    add("vground vss 0 0")
    add("vmeasureota vdd otavdd 0")
    add("vmeasurebias vdd biasvdd 0")
    add(f"ireference vdd ibias {'pwl(0 0 %g 10u)' % RAMP if transient else 'dc 10u'}")
    add("rreference vdd ibias 100meg")
    add("xbias biasvdd vss ibias ib1 ib2 bias")
    add(f"rotherbias biasvdd {other_pin} 100k")
    add("")
    add("* references")
    add(f"vrefp refpsource 0 {level(True, 0.4)}\nrrefp refpsource refp 50")
    add("vrefn refnsource 0 0\nrrefn refnsource refn 50")
    add(f"vvcm vcmsource 0 {level(True, 0.2)}\nrvcm vcmsource vcm 50")
    add("")
    add("* trim code")
    for i, bit in enumerate(bits):
        add(f"vtrim{i} trimsource{i} 0 {level(bit)}\nrtrim{i} trimsource{i} trim{i} 1k")
    add("")
    add("* CMFB phases")
    if transient:
        add(f"vphi1 phi1source 0 pulse(0 {vdd} {start} {EDGE} {EDGE} {PERIOD / 2 - 7 * EDGE} {PERIOD})")
        add(f"vphi2 phi2source 0 pulse(0 {vdd} {start + PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - 7 * EDGE} {PERIOD})")
    else:
        add(f"vphi1 phi1source 0 {level(hold_phase)}")
        add(f"vphi2 phi2source 0 {level(not hold_phase)}")
    add("rphi1 phi1source phi1 100\nrphi2 phi2source phi2 100")
    add("")
    add("* integrator phases, static in one configuration")
    for name, on in levels.items():
        add(f"v{name} {name}source 0 {level(on)}\nr{name} {name}source {name} 100")
    add("")
    add("* summing nodes, reset to vcm while the CMFB settles, then held")
    add(f"vreset resetsource 0 {level(transient)}\nrreset resetsource reset 100")
    if transient:
        # A sample's offset rails the open-loop outputs against a plain reset, so the n side
        # resets to a level that follows the differential output, slowly enough to stay stable.
        add(f"eresetlevel resetlevel 0 value={{v(vcm) + {RESET_GAIN:g}*(v(outp)-v(outn))}}")
    for side in "pn":
        reset_to = "resetlevel" if transient and side == "n" else "vcm"
        add(f"xmreset{side} sum{side} reset {reset_to} vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u")
        add(f"rhold{side} sum{side} hold{side} {SUM_HOLD_OHM}")
        if side == "n" and not transient:
            # A sample's offset rails the open-loop outputs against equal holds, so the n-side hold
            # follows the differential output in the operating point and sits behind 1 F in AC.
            add(f"esumservo sumservo 0 value={{{holds['sumn']:.9g} + {SUM_GAIN:g}*(v(outp)-v(outn))}}")
            add(f"rsumservo sumservo holdn {SERVO_OHM}\ncsumservo holdn 0 1")
        else:
            add(f"vhold{side} hold{side} 0 dc {holds['sum' + side]:.9g}")
    add("")
    add("* loop broken at the OTA pins")
    add("vinjectp pinp sump dc 0 ac 0.5")
    add("vinjectn pinn sumn dc 0 ac -0.5")
    add("")
    lines += network(ota, level(True, 0.2 if ota == "ota1" else 0.3))
    add("")
    add(f"xdut otavdd vss pinp pinn outp outn {bias_pin} trim0 trim1 trim2 phi1 phi2 refp vcm {ota}")
    add("")
    if not transient:
        # Give every node 1 TOhm to ground and start from the settled transient. At ss_cold the
        # open switches leave plates with no DC path but femtoamp leakage, and neither gmin nor
        # source stepping found the operating point.
        add(".option rshunt=1e12")
    if nodeset:
        add("* settled levels")
        for node, value in sorted(nodeset.items()):
            add(f".nodeset v({node})={value:.9g}")
        add("")
    add(".control")
    add("set num_threads=1")
    if transient:
        probes = " ".join(f"v(xdut.{node})" for node in internal)
        add(f"save v(sump) v(sumn) v(outp) v(outn) v(xdut.cmfb) i(vmeasureota) i(vmeasurebias) i(vsupply) {probes}")
        add(f"tran 1n {stop}")
        for index, node in enumerate(internal):
            add(f"meas tran node_{index} find v(xdut.{node}) at={stop:.9g}")
        for name, node in (("sump", "v(sump)"), ("sumn", "v(sumn)"), ("cmfb", "v(xdut.cmfb)"),
                           ("outp", "v(outp)"), ("outn", "v(outn)")):
            add(f"meas tran settled_{name} find {node} at={stop:.9g}")
        window = f"from={stop - PERIOD:.9g} to={stop:.9g}"
        add(f"meas tran ota_current avg i(vmeasureota) {window}")
        add(f"meas tran bias_current avg i(vmeasurebias) {window}")
    else:
        add("op")
        add("print v(outp) v(outn) v(sump) v(sumn) v(xdut.cmfb)")
        add("ac dec 20 100k 2g")
        add("wrdata loop.txt v(sump) v(sumn) v(pinp) v(pinn)")
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(path):
    folder = path.parent
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi '{OSDI}'\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = ERRORS.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0) if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path.name}: {reason}")
    return log


def read_values(log, names):
    values = {}
    for name in names:
        found = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not found or re.search(rf"(?im)^\s*{re.escape(name)}.*failed", log):
            raise BenchError(f"measure {name} failed")
        values[name] = float(found.group(1))
    return values


def check_operating_point(configuration, values, settled):
    """Refuse an AC operating point that left the settled state or lost its balance."""
    common_mode = (values["v(outp)"] + values["v(outn)"]) / 2
    settled_cm = (settled["settled_outp"] + settled["settled_outn"]) / 2
    if abs(common_mode - settled_cm) > CM_DRIFT_LIMIT:
        raise BenchError(f"{configuration}: AC operating point is {abs(common_mode - settled_cm) * 1e3:.0f} mV "
                         "off the settled output")
    if abs(values["v(outp)"] - values["v(outn)"]) > 0.05:
        raise BenchError(f"{configuration}: AC operating point is not balanced")
    for side in ("sump", "sumn"):
        drift = abs(values[f"v({side})"] - settled[f"settled_{side}"])
        if drift > SUM_DRIFT_LIMIT:
            raise BenchError(f"{configuration}: summing node {side} is {drift * 1e3:.0f} mV off its settled level")


def loop_gain(data):
    """Return ratio T from the AC columns (frequency, then real and imaginary parts of four nodes)."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 12 or data.shape[0] < 2:
        raise BenchError(f"AC data has shape {data.shape}, expected at least 2 rows of 12 columns")
    column = lambda i: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2]
    injected = column(2) - column(3)
    if np.any(injected == 0):
        raise BenchError("AC data has no injected signal")
    return data[:, 0], -(column(0) - column(1)) / injected


def internal_nodes(netlist_text, ota):
    """Nodes inside the OTA subcircuit that are not its ports."""
    found = re.search(rf"(?ims)^\.subckt\s+{ota}\b(.*?)^\.ends\b", netlist_text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {ota}")
    lines = found.group(1).splitlines()
    ports = set(lines[0].split())
    nodes = set()
    for line in lines[1:]:
        words = line.split(";")[0].split("$")[0].split()
        if not words or words[0][0] in "*+.":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].lower()
        if kind == "x":
            positional = positional[:-1]
        elif kind in "crvl":
            positional = positional[:2]
        elif kind in "eg":
            positional = positional[:2] if re.search(r"(?i)\bvalue\s*=", line) else positional[:4]
        else:
            raise BenchError(f"unexpected element {words[0]} in {ota}")
        nodes.update(node.lower() for node in positional)
    shared = {node.lower() for line in re.findall(r"(?im)^\.global\s+(.*)$", netlist_text) for node in line.split()}
    return sorted(nodes - {port.lower() for port in ports} - shared - {"0"})


def measure_configuration(ota, configuration, code, workdir, header, netlist, vdd):
    workdir = Path(workdir)
    base = f"{ota}_{configuration}_code{code}"

    # settle the CMFB with clocked phases
    path = workdir / f"{base}_tran.sp"
    internal = internal_nodes(Path(netlist).read_text(), ota)
    path.write_text(deck(ota, configuration, code, header, netlist, vdd, "tran", internal=internal))
    log = run_ngspice(path)
    names = [f"settled_{node}" for node in ("sump", "sumn", "cmfb", "outp", "outn")]
    probes = [f"node_{index}" for index in range(len(internal))]
    settled = read_values(log, names + probes + ["ota_current", "bias_current"])
    nodeset = {f"xdut.{node}": settled[f"node_{index}"] for index, node in enumerate(internal)}
    nodeset.update({node: settled[f"settled_{node}"] for node in ("outp", "outn", "sump", "sumn")})
    holds = {node: settled[f"settled_{node}"] for node in ("cmfb", "sump", "sumn")}
    settled_cm = (settled["settled_outp"] + settled["settled_outn"]) / 2

    # hold the control node by a DC servo on the output common mode
    # A plain operating point at a fixed hold level fails at ss_cold, where the common-mode gain
    # from the control node is near 2000, gmin and source stepping give up, and ngspice falls
    # back to a transient operating point that is not a DC solution.
    path = workdir / f"{base}_ac.sp"
    path.write_text(deck(ota, configuration, code, header, netlist, vdd, "ac", holds, nodeset=nodeset,
                         target=settled_cm))
    log = run_ngspice(path)
    refuse_fallback(log, path.name)
    operating = read_values(log, ["v(outp)", "v(outn)", "v(sump)", "v(sumn)", "v(xdut.cmfb)"])
    error = (operating["v(outp)"] + operating["v(outn)"]) / 2 - settled_cm
    if abs(error) > HOLD_TOLERANCE:
        raise BenchError(f"{configuration}: the held operating point is {1e3 * error:.2f} mV off the settled "
                         "output common mode")
    print(f"{configuration} hold {operating['v(xdut.cmfb)']:.6f} V, common-mode error {1e3 * error:.2f} mV",
          flush=True)
    check_operating_point(configuration, operating, settled)

    data_path = workdir / "loop.txt"
    if not data_path.exists():
        raise BenchError(f"{configuration}: ngspice wrote no AC data")
    data = np.loadtxt(data_path)
    data_path.rename(workdir / f"{base}_loop.txt")
    frequency, ratio = loop_gain(data)
    unity, margin = stability.margins(frequency, ratio)
    return {"ugf_hz": unity, "pm_deg": margin, "dc_loop_gain_db": 20 * np.log10(abs(ratio[0])),
            "output_cm": settled_cm,
            "ota_power_uw": settled["ota_current"] * vdd * 1e6,
            "bias_power_uw": (settled["bias_current"] + 10e-6) * vdd * 1e6}


def refuse_fallback(log, name):
    """A transient operating point after failed stepping is no DC solution."""
    if FALLBACK.search(log):
        raise BenchError(f"ngspice found no DC operating point in {name} and fell back to a transient one")


def measure(ota, code, workdir, header, netlist, vdd):
    """Unity-gain frequency and phase margin of both configurations and the worse of them."""
    if ota not in OTAS:
        raise BenchError(f"unknown OTA {ota}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    check_cells(text, ota, included_text(Path(header).read_text()))
    held = workdir / f"{ota}_held_cells.spice"
    held.write_text(held_netlist(text, ota))
    results = {}
    for configuration in CONFIGURATIONS:
        results[configuration] = measure_configuration(ota, configuration, code, workdir,
                                                       Path(header).resolve(), held.resolve(), vdd)
    return {"worst": worst_configuration(results), "configurations": results}


def worst_configuration(results):
    """Lowest unity-gain frequency and phase margin over every configuration, none left out."""
    missing = [name for name in CONFIGURATIONS if name not in results]
    if missing:
        raise BenchError(f"no loop gain of {', '.join(missing)}")
    return stability.worst({name: (results[name]["ugf_hz"], results[name]["pm_deg"]) for name in CONFIGURATIONS})


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain of an integrator OTA")
    parser.add_argument("ota", choices=OTAS)
    parser.add_argument("--code", type=int, default=None)
    parser.add_argument("--sample-code", action="store_true",
                        help="hold the code that the tester finds for this mismatch sample at tt")
    arguments = parser.parse_args(argv)
    if arguments.code is not None and arguments.sample_code:
        parser.error("--code and --sample-code exclude each other")
    if arguments.code is not None and not 0 <= arguments.code <= 7:
        parser.error("code must be 0 to 7")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"loop bench needs the environment variable {missing}")

    # Trim at tt, the nominal circuit or this sample, since both OTAs share the code held for ota1
    code = arguments.code
    if code is None:
        try:
            code = trim_bench.held_code(header, netlist, Path(workdir) / "trim", mismatch=arguments.sample_code)
        except (ngspice.SimulationError, tester.TesterError) as error:
            sys.exit(f"loop bench failed in the trim search: {error}")
        print(f"code = {code}")
    if arguments.sample_code:
        # Warn that the search deck and this deck order their instances differently
        print("note: the code comes from the trim bench's test deck, whose instances come in another order, "
              "so this deck draws other mismatch from the same seed and shows a part held at that code, "
              "not the searched sample itself", flush=True)
    print(f"loop bench {arguments.ota} code {code} corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}", flush=True)
    started = time.monotonic()
    try:
        result = measure(arguments.ota, code, workdir, header, netlist, vdd)
    except (BenchError, stability.MarginError) as error:
        sys.exit(f"loop bench failed: {error}")
    for name, values in result["configurations"].items():
        short = name.split("_")[0]
        print(f"{short}_ugf_mhz = {values['ugf_hz'] / 1e6:.3f}")
        print(f"{short}_pm_deg = {values['pm_deg']:.2f}")
        print(f"{short}_output_cm_v = {values['output_cm']:.4f}")
    first = result["configurations"][CONFIGURATIONS[0]]
    print(f"ota_power_uw = {first['ota_power_uw']:.2f}")
    print(f"bias_power_uw = {first['bias_power_uw']:.2f}")
    print(f"ugf_mhz = {result['worst']['ugf_hz'] / 1e6:.3f}")
    print(f"pm_deg = {result['worst']['pm_deg']:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop bench done in {time.monotonic() - started:.1f} s, ngspice cpu "
          f"{children.ru_utime + children.ru_stime:.1f} s", flush=True)


if __name__ == "__main__":
    main()
