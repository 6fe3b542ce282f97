"""Loop bench tests"""
import pytest

from huitrim import loop_bench


def configuration(ugf_mhz, pm_deg):
    return {"ugf_hz": ugf_mhz * 1e6, "pm_deg": pm_deg, "dc_loop_gain_db": 60.0, "output_cm": 0.3}


@pytest.mark.parametrize("order", [("p1_hold", "p2_integrate"), ("p2_integrate", "p1_hold")])
@pytest.mark.parametrize("hold, integrate, ugf_from, pm_from", [
    ((30.0, 62.0), (55.0, 51.0), "p1_hold", "p2_integrate"),
    ((55.0, 51.0), (30.0, 62.0), "p2_integrate", "p1_hold"),
])
def test_worst_over_both_configurations(order, hold, integrate, ugf_from, pm_from):
    values = {"p1_hold": configuration(*hold), "p2_integrate": configuration(*integrate)}
    results = {name: values[name] for name in order}
    worst = loop_bench.worst_configuration(results)
    print(worst)
    assert worst["ugf_hz"] == pytest.approx(30e6)
    assert worst["pm_deg"] == pytest.approx(51.0)
    assert worst["ugf_from"] == ugf_from
    assert worst["pm_from"] == pm_from


@pytest.mark.parametrize("present", ["p1_hold", "p2_integrate"])
def test_missing_configuration_fails(present):
    with pytest.raises(loop_bench.BenchError, match="no loop gain"):
        loop_bench.worst_configuration({present: configuration(40.0, 60.0)})


def test_unknown_configuration_fails():
    with pytest.raises(loop_bench.BenchError, match="unknown configuration"):
        loop_bench.phase_levels("p3_reset")


def test_phase_levels_of_each_configuration():
    hold = loop_bench.phase_levels("p1_hold")
    integrate = loop_bench.phase_levels("p2_integrate")
    assert hold["i1"] and not hold["i2"] and not hold["dacp"]
    assert integrate["i2"] and integrate["dacp"] and not integrate["i1"]


def test_transient_fallback_is_refused():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(loop_bench.BenchError, match="fell back to a transient"):
        loop_bench.refuse_fallback(log, "ota2_p1_hold_code4_ac.sp")
    loop_bench.refuse_fallback("Note: Dynamic gmin stepping completed\n", "ota2_p1_hold_code4_ac.sp")


def test_held_netlist_servo_and_its_nodes():
    cells = ".subckt ota2 vdd vss outp outn\nxm1 outp cmfb vss vss nmos\nc1 cmfb vss 1p\n.ends\n"
    held = loop_bench.held_netlist(cells, "ota2")
    assert ".global benchlevel benchgain benchtarget" in held
    assert held.index("ebenchservo") < held.index(".ends")
    nodes = loop_bench.internal_nodes(held, "ota2")
    print(nodes)
    assert nodes == ["benchhold", "benchservo", "cmfb"]


def test_held_netlist_needs_control_node():
    with pytest.raises(loop_bench.BenchError, match="no node cmfb"):
        loop_bench.held_netlist(".subckt ota2 vdd vss outp outn\nm1 outp vss vss vss nmos\n.ends\n", "ota2")


def test_ac_deck_needs_target():
    with pytest.raises(loop_bench.BenchError, match="settled output common mode"):
        loop_bench.deck("ota2", "p1_hold", 4, "header.spice", "cells.spice", 1.2, "ac")
    with pytest.raises(loop_bench.BenchError, match="only an AC deck"):
        loop_bench.deck("ota2", "p1_hold", 4, "header.spice", "cells.spice", 1.2, "tran", target=0.3)


def test_cells_from_the_header_count(tmp_path):
    cell = tmp_path / "ota2.spice"
    cell.write_text(".subckt ota2 a b\n.ends ota2\n")
    header = f'.lib /models/cornerMOSlv.lib mos_tt\n.include "{cell}"\n'
    netlist = "".join(f".subckt {name} a b\n.ends {name}\n" for name in ("ota1", "integrator1", "integrator2", "testgate", "bias"))
    with pytest.raises(loop_bench.BenchError, match="no subcircuit ota2"):
        loop_bench.check_cells(netlist, "ota2")
    loop_bench.check_cells(netlist, "ota2", loop_bench.included_text(header))
    print("ota2 found through the header")


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(loop_bench.BenchError, match="does not exist"):
        loop_bench.included_text(f'.include "{tmp_path / "bias.spice"}"\n')


def fake_run(monkeypatch, tmp_path, searched):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(loop_bench.trim_bench, "held_code", lambda *arguments, **options: searched)
    results = {"p1_hold": dict(configuration(40.0, 55.0), ota_power_uw=170.0, bias_power_uw=15.0),
               "p2_integrate": dict(configuration(35.0, 60.0), ota_power_uw=170.0, bias_power_uw=15.0)}
    monkeypatch.setattr(loop_bench, "measure", lambda *arguments: {
        "worst": loop_bench.worst_configuration(results), "configurations": results})


def test_sample_code_run_says_that_the_draw_differs(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, 3)
    loop_bench.main(["ota1", "--sample-code"])
    output = capsys.readouterr().out
    assert "code = 3" in output
    assert "another order" in output and "not the searched sample itself" in output


def test_nominal_run_prints_no_draw_note(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, 4)
    loop_bench.main(["ota1"])
    output = capsys.readouterr().out
    assert "code = 4" in output
    assert "another order" not in output
