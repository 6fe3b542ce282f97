"""Trim bench tests"""
import math
from dataclasses import asdict
from pathlib import Path

import pytest
from test_tester import UnsteadyGainOta, loop_gains, quiet

from huitrim import tester, trim_bench

CASES = Path(__file__).parent / "cases"
CORNER_HEADER = (CASES / "ss_cold_header.spice").read_text()
MISMATCH_SECTIONS = ("cornerMOSlv.lib mos_tt_mismatch", "cornerMOShv.lib mos_tt_mismatch",
                     "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch",
                     "cornerHBT.lib hbt_typ_mismatch", "cornerDIO.lib dio_tt")
NOMINAL_SECTIONS = ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
                    "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")


def check_typical(text, sections):
    lines = text.splitlines()
    for section in sections:
        assert sum(line.endswith(section) for line in lines) == 1, section
    assert "_ss" not in text and "wcs" not in text
    assert [line for line in lines if line.startswith(".temp")] == [".temp 27"]
    assert [line for line in lines if line.startswith(".param vdd")] == [".param vdd=1.2"]
    assert trim_bench.header_value(text, "vdd") == 1.2


# Headers

def test_typical_header_keeps_seed_and_mismatch():
    typical = trim_bench.typical_header(CORNER_HEADER)
    print(typical)
    check_typical(typical, MISMATCH_SECTIONS)
    assert ".option seed=7 method=gear reltol=1e-4" in typical.splitlines()
    assert ".include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" in typical.splitlines()
    assert trim_bench.normalized(trim_bench.typical_header(typical)) == trim_bench.normalized(typical)
    assert trim_bench.normalized(typical) != trim_bench.normalized(CORNER_HEADER)


def test_nominal_header_has_no_mismatch():
    nominal = trim_bench.nominal_header(CORNER_HEADER)
    print(nominal)
    check_typical(nominal, NOMINAL_SECTIONS)
    assert "mismatch" not in nominal


def test_typical_header_without_seed_fails():
    with pytest.raises(trim_bench.SimulationError, match="seed"):
        trim_bench.typical_header(CORNER_HEADER.replace("seed=7 ", ""))


def test_header_without_supply_fails():
    with pytest.raises(trim_bench.SimulationError, match="vdd"):
        trim_bench.header_value(CORNER_HEADER.replace(".param vdd=1.08", ""), "vdd")


def fake_stages(monkeypatch, calls, code=4, gain_failure=""):
    """Replace the simulation stages by canned results, keeping the benches they were given."""
    def run_stage(bench, task, start_balance=0.0, start_gain=None, check_code=None, log=None,
                  reading_wait=None, droop=False):
        calls.append((bench, task, Path(bench.header).read_text()))
        result = {"draw": -1e-3, "readings": 10, "refreshes": 2, "points": 100, "cpu_s": 0.5,
                  "simulated_s": 1e-3, "missed_edges": 0, "bound_s": 150e-6}
        if task in ("search", "code"):
            result["trim"] = {"code": code, "gain": 500.0, "balance": 3e-3, "highest": code + 1,
                              "border_seen": True, "two_point": task == "search",
                              "codes": {code: {"code": code, "hysteresis": 1e-5, "hysteretic": False}}}
            if droop:
                result["droop"] = {"common_mode": -20e-3, "differential": 5e-5, "over": 150e-6}
        else:
            result["check"] = {"code": check_code, "hysteresis": 2e-5, "hysteretic": False,
                               "gain": math.nan if gain_failure else 400.0, "balance": 3e-3,
                               "gain_failure": gain_failure if bench.kind == "ota1" else ""}
            if droop:
                result["droop"] = {"common_mode": -20e-3, "differential": 8e-5, "over": 150e-6}
        return result
    monkeypatch.setattr(trim_bench, "run_stage", run_stage)


def test_nominal_search_uses_the_nominal_header(monkeypatch, tmp_path):
    calls = []
    fake_stages(monkeypatch, calls)
    header = tmp_path / "header.spice"
    header.write_text(CORNER_HEADER)
    code = trim_bench.held_code(header, tmp_path / "cells.spice", tmp_path / "trim")
    assert code == 4
    (bench, task, text), = calls
    assert task == "code"
    assert bench.vdd == 1.2
    check_typical(text, NOMINAL_SECTIONS)
    assert "mismatch" not in text


def test_sample_search_keeps_the_draw(monkeypatch, tmp_path):
    calls = []
    fake_stages(monkeypatch, calls)
    header = tmp_path / "header.spice"
    header.write_text(CORNER_HEADER)
    assert trim_bench.held_code(header, tmp_path / "cells.spice", tmp_path / "trim", mismatch=True) == 4
    (bench, task, text), = calls
    assert task == "code" and bench.name == "sample"
    check_typical(text, MISMATCH_SECTIONS)


def run_main(monkeypatch, tmp_path, capsys, header_text, status=0):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert trim_bench.main([]) == status
    printed = capsys.readouterr().out
    print(printed)
    return printed


def test_bench_searches_at_typical_and_checks_at_its_own_corner(monkeypatch, tmp_path, capsys):
    calls = []
    fake_stages(monkeypatch, calls)
    printed = run_main(monkeypatch, tmp_path, capsys, CORNER_HEADER)
    tasks = [(bench.kind, task, bench.vdd) for bench, task, _ in calls]
    assert tasks == [("ota1", "code", 1.2), ("ota1", "gain", 1.08), ("ota2", "hysteresis", 1.08)]
    check_typical(calls[0][2], MISMATCH_SECTIONS)
    assert ".option seed=7 method=gear reltol=1e-4" in calls[0][2].splitlines()
    assert calls[1][2] == CORNER_HEADER and calls[2][2] == CORNER_HEADER
    assert "gain_db = 52.04" in printed
    assert "droop_mv = 0.080000" in printed
    assert "typical_gain_db" not in printed


def test_bench_at_the_typical_corner_measures_gain_in_the_search(monkeypatch, tmp_path, capsys):
    calls = []
    fake_stages(monkeypatch, calls)
    printed = run_main(monkeypatch, tmp_path, capsys, trim_bench.typical_header(CORNER_HEADER))
    assert [(bench.kind, task) for bench, task, _ in calls] == [("ota1", "search"), ("ota2", "hysteresis")]
    assert "the typical corner itself" in printed
    assert "gain_db = 53.98" in printed and "typical_gain_db = 53.98" in printed
    assert "droop_mv = 0.050000" in printed


def test_failed_gain_reading_fails_the_run_and_keeps_monostable(monkeypatch, tmp_path, capsys):
    reason = "no two-point gain at code 4, output common mode 301.2 mV, refresh bound 30.0 us"
    fake_stages(monkeypatch, [], gain_failure=reason)
    printed = run_main(monkeypatch, tmp_path, capsys, CORNER_HEADER, status=1)
    assert "monostable = 1" in printed.splitlines()
    assert "ota1 gain reading failed: " + reason in printed
    assert "gain_ok" not in printed and "gain_db" not in printed


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_bench.main([]) == 2


# Verdicts

@pytest.mark.parametrize("gain_db, passes", [(49.9, False), (50.1, True)])
def test_gain_is_judged_in_db(gain_db, passes):
    measured, ok = trim_bench.gain_verdict(10 ** (gain_db / 20))
    assert measured == pytest.approx(gain_db)
    assert ok == passes


@pytest.mark.parametrize("gain", [math.nan, 0.0, -300.0, None])
def test_unmeasured_gain_fails(gain):
    measured, ok = trim_bench.gain_verdict(gain)
    assert math.isnan(measured)
    assert not ok


def stage_with(hysteresis, hysteretic=None, **flags):
    hysteretic = abs(hysteresis) > 50e-3 if hysteretic is None else hysteretic
    return {"check": dict(code=4, hysteresis=hysteresis, hysteretic=hysteretic, **flags)}


@pytest.mark.parametrize("first, second, monostable, largest", [
    (stage_with(0.2e-3), stage_with(0.9), False, 0.9),
    (stage_with(0.9), stage_with(0.2e-3), False, 0.9),
    (stage_with(3e-3), stage_with(-0.7e-3), True, 3e-3),
    (stage_with(-0.7e-3), stage_with(3e-3), True, 3e-3),
    (stage_with(1e-3, undecided=True), stage_with(1e-3), False, 1e-3),
    (stage_with(1e-3), stage_with(1e-3, undecided=True), False, 1e-3),
])
def test_monostable_needs_both_otas(first, second, monostable, largest):
    verdict, worst = trim_bench.monostable_verdict(first, second)
    assert verdict == monostable
    assert worst == pytest.approx(largest)


@pytest.mark.parametrize("failed", [0, 1])
def test_failed_stage_is_not_monostable(failed):
    stages = [stage_with(1e-3), stage_with(1e-3)]
    stages[failed] = {"failure": "output still moves after 16 readings"}
    verdict, worst = trim_bench.monostable_verdict(*stages)
    assert not verdict
    assert math.isnan(worst)


def search_result(border_seen=True, failure=None):
    if failure:
        return {"failure": failure, "draw": 1e-3}
    return {"draw": -2.8644e-3, "trim": {"code": 5, "gain": 460.0, "balance": 3.6e-3, "highest": 6 if border_seen else 7,
                                         "border_seen": border_seen, "two_point": True, "codes": {}}}


def corner_result(gain=400.0, hysteretic=False):
    return {"draw": -2.8644e-3, "bound_s": 175e-6,
            "check": {"code": 5, "hysteresis": 0.9 if hysteretic else 1e-5, "hysteretic": hysteretic,
                      "gain": gain, "balance": 3.6e-3},
            "droop": {"common_mode": -21e-3, "differential": -5.3e-5, "over": 175e-6}}


def test_figures_of_a_good_sample():
    lines = trim_bench.figures(search_result(), corner_result(), corner_result())
    print("\n".join(lines))
    for line in ("code = 5", "latch_border_seen = 1", "typical_gain_db = 53.26", "gain_db = 52.04", "gain_ok = 1", "monostable = 1",
                 "mismatch_typical_mv = -2.8644", "mismatch_corner_mv = -2.8644", "droop_mv = 0.053000",
                 "bound_us = 175.00"):
        assert line in lines


def test_figures_of_a_failed_sample():
    lines = trim_bench.figures(search_result(failure="code 0 reads hysteresis"), {}, {})
    assert "gain_ok = 0" in lines and "monostable = 0" in lines
    assert not any(line.startswith("code =") for line in lines)


def test_figures_of_an_unread_gain():
    ota1 = corner_result(gain=math.nan)
    ota1["check"]["gain_failure"] = "no two-point gain, output common mode 290.4 mV, refresh bound 30.0 us"
    lines = trim_bench.figures(search_result(), ota1, corner_result())
    print("\n".join(lines))
    assert "monostable = 1" in lines
    assert not any(line.startswith("gain_ok") for line in lines)
    assert any("gain reading failed" in line and "common mode 290.4 mV" in line for line in lines)


def test_figures_of_a_latching_ota2():
    lines = trim_bench.figures(search_result(), corner_result(), corner_result(hysteretic=True))
    assert "monostable = 0" in lines and "gain_ok = 1" in lines


def test_figures_say_when_the_border_was_not_seen():
    lines = trim_bench.figures(search_result(border_seen=False), corner_result(), corner_result())
    print("\n".join(lines))
    assert "latch_border_seen = 0" in lines
    assert any("never seen" in line for line in lines)


# Bench sources

def test_input_is_split_evenly_about_the_common_mode():
    positive, negative = trim_bench.input_levels(1e-3)
    assert positive - negative == pytest.approx(1e-3, abs=1e-15)
    assert (positive + negative) / 2 == pytest.approx(trim_bench.INPUT_COMMON_MODE, abs=1e-15)
    positive, negative = trim_bench.input_levels(-4e-3)
    assert positive == pytest.approx(trim_bench.INPUT_COMMON_MODE - 2e-3, abs=1e-15)
    assert negative == pytest.approx(trim_bench.INPUT_COMMON_MODE + 2e-3, abs=1e-15)


def test_source_schedule_cuts_its_past():
    source = trim_bench.Pwl("vtrim0", 0.0)
    source.move(1e-6, 1.2)
    source.move(5e-6, 0.0)
    assert source.value(1e-6 + trim_bench.EDGE / 2) == pytest.approx(0.6)
    assert source.value(3e-6) == pytest.approx(1.2)
    source.trim(4e-6)
    assert source.points[0] == (1e-6 + trim_bench.EDGE, 1.2)
    assert source.value(5e-6 + trim_bench.EDGE) == 0.0


def test_reading_wait_sets_both_wait_limits():
    settings = trim_bench.tester_settings("ota1", reading_wait=1e-3)
    assert settings.wait_min == settings.wait_max == 1e-3
    assert isinstance(trim_bench.tester_settings("ota2"), tester.Settings)


@pytest.mark.parametrize("kind", ["ota1", "ota2"])
def test_bias_current_reaches_its_pin_through_a_pad(kind):
    bench = trim_bench.Bench(kind, "tt", "header.spice", "cells.spice", ".", 1.2)
    sources = {name: trim_bench.Pwl(name, 0.0) for name in ("vphi1", "vphi2", "vinp", "vinn")}
    lines = trim_bench.deck_text(bench, sources).splitlines()
    print("\n".join(line for line in lines if "ibias" in line))
    assert any(line.startswith("ibb vdd ibias_pad pwl(") for line in lines)
    assert "cibias ibias_pad 0 1p" in lines and "rbias ibias_pad ibias 1k" in lines
    assert "xbias vdd 0 ibias ib1 ib2 bias" in lines



@pytest.mark.parametrize("kind", ["ota1", "ota2"])
def test_deck_keeps_the_default_truncation_tolerance(kind):
    # trtol 50 stopped the ota2 deck of tt sample 36 with every node NaN
    bench = trim_bench.Bench(kind, "tt", "header.spice", "cells.spice", ".", 1.2)
    sources = {name: trim_bench.Pwl(name, 0.0) for name in ("vphi1", "vphi2", "vinp", "vinn")}
    options = [line for line in trim_bench.deck_text(bench, sources).splitlines() if line.startswith(".option")]
    print(options)
    assert options == [".option method=gear reltol=1e-4 chgtol=3e-13"]


# Instrument on a scripted simulator

class ScriptedSpice:
    """Stands in for ngspice: keeps the altered schedules and jumps to every stop it is given."""

    def __init__(self, log_path, cut=None):
        self.errors = []
        self.time = 0.0
        self.stop = 0.0
        self.runs = 0
        self.schedules = {}
        self.breakpoints = []
        self.cut = cut

    def command(self, text):
        if text.startswith("alter @"):
            name = text.split("@")[1].split("[")[0]
            numbers = text.split("[ ")[1].rstrip(" ]")[:self.cut].split()
            self.schedules[name] = numbers
        elif text.startswith("stop when time >= "):
            self.stop = float(text.split(">= ")[1])
        elif text.startswith(("tran", "resume")):
            self.time = self.stop
            self.runs += 1

    def query(self, text):
        if text.startswith("print @"):
            name = text.split("@")[1].split("[")[0]
            return [f"@{name}[pwl] = ( {' '.join(self.schedules[name])} )"]
        return []

    def load_models(self):
        pass

    def breakpoint(self, when):
        self.breakpoints.append(when)

    def last(self, name):
        return self.time if name == "time" else 0.3

    def vector(self, name):
        return [self.time], 1

    def points(self):
        return self.runs


def scripted_instrument(monkeypatch, tmp_path, cut=None):
    monkeypatch.setattr(trim_bench, "Ngspice", lambda log_path: ScriptedSpice(log_path, cut))
    bench = trim_bench.Bench("ota1", "tt", "header.spice", "cells.spice", str(tmp_path), 1.2)
    return trim_bench.NgspiceInstrument(bench)


def test_transient_runs_only_to_readings(monkeypatch, tmp_path):
    instrument = scripted_instrument(monkeypatch, tmp_path)
    spice = instrument.spice
    instrument.set_code(4)
    instrument.clock(5)
    instrument.set_input(1e-3)
    instrument.wait(40e-6)
    instrument.clock(3)
    instrument.wait(40e-6)
    print(f"{spice.runs} runs to {1e6 * spice.time:.3f} us, {len(spice.breakpoints)} breakpoints")
    assert spice.runs == 0
    instrument.read()
    assert spice.runs == 1
    assert spice.time == pytest.approx(instrument.now) and instrument.now > 80e-6
    assert len(spice.breakpoints) == len(set(spice.breakpoints))


def test_breakpoints_frame_the_falling_phases(monkeypatch, tmp_path):
    instrument = scripted_instrument(monkeypatch, tmp_path)
    spice = instrument.spice
    instrument.read()
    spice.breakpoints.clear()
    start = trim_bench.on_grid(instrument.now)
    instrument.clock(1)
    edge, half = trim_bench.EDGE, trim_bench.PERIOD / 2
    found = sorted(round((when - start) / edge, 6) for when in spice.breakpoints)
    print(f"breakpoints at {found} edges after the clock starts")
    assert found == [0, 1, round(half / edge, 6), round(half / edge + 1, 6)]
    phi1 = instrument.sources["vphi1"]
    assert phi1.value(start + 2 * edge) == pytest.approx(instrument.high)
    assert phi1.value(start + half + edge) == pytest.approx(0.0)


def test_long_schedule_catches_up_first(monkeypatch, tmp_path):
    instrument = scripted_instrument(monkeypatch, tmp_path)
    spice = instrument.spice
    for _ in range(4):
        instrument.clock(5)
        instrument.wait(10e-6)
    print(f"{spice.runs} runs, phi1 schedule of {len(spice.schedules['vphi1']) // 2} vertices")
    assert spice.runs >= 1
    assert len(instrument.sources["vphi1"].command(instrument.simulated)) <= trim_bench.LINE_MAX


def test_cut_schedule_fails(monkeypatch, tmp_path):
    with pytest.raises(trim_bench.SimulationError, match="intact"):
        scripted_instrument(monkeypatch, tmp_path, cut=-12)


def test_input_step_marks_only_its_start(monkeypatch, tmp_path):
    instrument = scripted_instrument(monkeypatch, tmp_path)
    spice = instrument.spice
    instrument.read()
    spice.breakpoints.clear()
    start = trim_bench.on_grid(instrument.now)
    instrument.set_input(2e-3)
    print(f"breakpoints {spice.breakpoints}, step starts at {start}")
    assert spice.breakpoints == [start]
    assert start - instrument.now > 2e-9 - 1e-15
    positive, negative = trim_bench.input_levels(2e-3)
    assert instrument.sources["vinp"].value(start + trim_bench.EDGE) == pytest.approx(positive)
    assert instrument.sources["vinn"].value(start + trim_bench.EDGE) == pytest.approx(negative)


def test_figures_of_a_synthetic_gain_reading_that_fails():
    # Run the tester's own corner check on an output that jumps after every full refresh near balance
    instrument = UnsteadyGainOta(loop_gains())
    procedure = tester.Tester(instrument, log=quiet)
    check = procedure.check_code(4, start=instrument.balance(4), droop=True)
    ota1 = {"draw": -2.8644e-3, "bound_s": procedure.bound, "check": asdict(check), "droop": asdict(procedure.droop)}
    lines = trim_bench.figures(search_result(), ota1, corner_result())
    print("\n".join(lines))
    failed = [line for line in lines if line.startswith("ota1 gain reading failed")]
    assert len(failed) == 1
    assert "output common mode 300.0 mV" in failed[0] and "refresh bound" in failed[0]
    assert "monostable = 1" in lines
    assert not any(line.startswith(("gain_ok", "gain_db")) for line in lines)


def test_timed_held_code_prints_the_code_and_its_search_cpu(monkeypatch, capsys):
    monkeypatch.setattr(trim_bench, "held_code", lambda *arguments: 3)
    assert trim_bench.timed_held_code("header.spice", "cells.spice", "nominal") == 3
    printed = capsys.readouterr().out
    assert printed.startswith("nominal held code 3, search ") and printed.rstrip().endswith(" s")
