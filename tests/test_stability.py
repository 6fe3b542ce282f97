"""Loop-gain margin tests"""
import math

import numpy as np
import pytest

from huitrim import stability


def two_pole(frequency, a0=1000.0, f1=10e3, f2=8e6):
    s = 1j * frequency
    return a0 / ((1 + s / f1) * (1 + s / f2))


def exact_two_pole(a0=1000.0, f1=10e3, f2=8e6):
    # solve (1 + x1^2)(1 + x2^2) = a0^2 for the frequency
    low, high = f1, a0 * f1 * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if a0 ** 2 > (1 + (middle / f1) ** 2) * (1 + (middle / f2) ** 2):
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))


def grid(points_per_decade=40, start=1e3, stop=3e9):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


def test_two_pole_loop_matches_analytic_answer():
    print("two-pole loop, crossover near the second pole")
    frequency = grid()
    unity, margin = stability.margins(frequency, two_pole(frequency))
    expected_unity, expected_margin = exact_two_pole()
    print(f"ugf {unity / 1e6:.3f} MHz (exact {expected_unity / 1e6:.3f}), pm {margin:.2f} deg (exact {expected_margin:.2f})")
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 40 < margin < 60


def test_single_pole_gives_gain_bandwidth_and_ninety_degrees():
    frequency = grid()
    loop_gain = 500.0 / (1 + 1j * frequency / 40e3)
    unity, margin = stability.margins(frequency, loop_gain)
    print(f"single pole: ugf {unity / 1e6:.2f} MHz, pm {margin:.2f} deg")
    assert unity == pytest.approx(20e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_phase_past_minus_180_gives_negative_margin():
    frequency = grid()
    loop_gain = 1e4 / (1 + 1j * frequency / 1e6) ** 3
    unity, margin = stability.margins(frequency, loop_gain)
    x = math.sqrt((1e4) ** (2 / 3) - 1)
    print(f"three poles: pm {margin:.1f} deg")
    assert unity == pytest.approx(1e6 * x, rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=1.0)
    assert margin < 0


def test_inverted_loop_gain_is_refused():
    frequency = grid()
    with pytest.raises(stability.MarginError, match="not a negative-feedback"):
        stability.margins(frequency, -two_pole(frequency))


def test_worse_configuration_in_both_orders():
    hold = (60e6, 52.0)
    integrate = (30e6, 58.0)
    for configurations in ({"p1_hold": hold, "p2_integrate": integrate},
                           {"p2_integrate": integrate, "p1_hold": hold}):
        result = stability.worst(configurations)
        assert result["ugf_hz"] == 30e6 and result["ugf_from"] == "p2_integrate"
        assert result["pm_deg"] == 52.0 and result["pm_from"] == "p1_hold"
    swapped = stability.worst({"p1_hold": (30e6, 58.0), "p2_integrate": (60e6, 52.0)})
    assert swapped["ugf_from"] == "p1_hold" and swapped["pm_from"] == "p2_integrate"


@pytest.mark.parametrize("frequency, loop_gain, message", [
    ([], [], "at least two"),
    ([1e3, 1e4, 1e5], [10, 0.1], "frequencies but"),
    ([1e3, 1e4], [10, float("nan")], "NaN"),
    ([1e4, 1e3, 1e5], [10, 5, 0.1], "strictly increasing"),
    ([1e3, 1e4, 1e5], [100, 50, 20], "never crosses"),
    ([1e3, 1e4, 1e5], [0.5, 0.2, 0.1], "never above unity"),
])
def test_garbled_input_fails(frequency, loop_gain, message):
    with pytest.raises(stability.MarginError, match=message):
        stability.margins(frequency, loop_gain)


def test_worst_refuses_empty_and_missing_figures():
    with pytest.raises(stability.MarginError, match="no configuration"):
        stability.worst({})
    with pytest.raises(stability.MarginError, match="no finite"):
        stability.worst({"p1_hold": (float("nan"), 50.0), "p2_integrate": (30e6, 60.0)})


def test_hold_goes_into_the_named_cell_only():
    from huitrim import loop_bench
    cells = (".subckt ota1 vdd vss outp cmfb_unused\nxm1 cmfb a b c sg13_lv_nmos\n.ends ota1\n"
             ".subckt ota2 vdd vss\nxm1 cmfb a b c sg13_lv_nmos\n.ends ota2\n")
    held = loop_bench.held_netlist(cells, "ota2")
    first, second = held.split(".ends ota1")
    assert "rbenchhold" not in first
    assert "rbenchhold cmfb benchhold 1g" in second
    assert second.index("rbenchhold") < second.index(".ends ota2")


def test_hold_refuses_missing_cell_or_node():
    from huitrim import loop_bench
    with pytest.raises(loop_bench.BenchError, match="no subcircuit ota1"):
        loop_bench.held_netlist(".subckt ota2 a b\n.ends\n", "ota1")
    with pytest.raises(loop_bench.BenchError, match="no node cmfb"):
        loop_bench.held_netlist(".subckt ota1 a b\nxm1 a b c d sg13_lv_nmos\n.ends\n", "ota1")


def test_failed_or_missing_measure_is_refused():
    from huitrim import loop_bench
    log = "settled_cmfb        =  6.46e-01\nsettled_outp        =  3.0e-01\nmeas settled_outn failed!\n"
    assert loop_bench.read_values(log, ["settled_cmfb"])["settled_cmfb"] == pytest.approx(0.646)
    with pytest.raises(loop_bench.BenchError, match="settled_outn"):
        loop_bench.read_values(log, ["settled_outn"])
    with pytest.raises(loop_bench.BenchError, match="settled_sump"):
        loop_bench.read_values(log, ["settled_sump"])


def ac_columns(frequency, sums, pins):
    """Rows as wrdata writes them: each vector as frequency, real, imaginary."""
    columns = []
    for value in (sums[0], sums[1], pins[0], pins[1]):
        value = np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)
        columns += [frequency, value.real, value.imag]
    return np.column_stack(columns)


def test_loop_gain_from_columns_keeps_sign_and_scale():
    from huitrim import loop_bench
    print("loop gain from synthetic AC columns")
    frequency = grid(20, 1e5, 1e9)
    expected = two_pole(frequency)
    # injection of +0.5 and -0.5, the network side returns -T times the difference
    data = ac_columns(frequency, (-expected / 2, expected / 2), (0.5 + 0 * frequency, -0.5 + 0 * frequency))
    got_frequency, got = loop_bench.loop_gain(data)
    assert np.allclose(got_frequency, frequency)
    assert np.allclose(got, expected)
    unity, margin = stability.margins(got_frequency, got)
    assert margin > 40
    # swapped summing nodes give an inverted ratio, which the margin refuses
    swapped = ac_columns(frequency, (expected / 2, -expected / 2), (0.5 + 0 * frequency, -0.5 + 0 * frequency))
    with pytest.raises(stability.MarginError, match="not a negative-feedback"):
        stability.margins(*loop_bench.loop_gain(swapped))


def test_loop_gain_refuses_garbled_data():
    from huitrim import loop_bench
    with pytest.raises(loop_bench.BenchError, match="shape"):
        loop_bench.loop_gain(np.zeros((5, 9)))
    with pytest.raises(loop_bench.BenchError, match="shape"):
        loop_bench.loop_gain(np.zeros(12))
    frequency = grid(5, 1e5, 1e6)
    with pytest.raises(loop_bench.BenchError, match="no injected"):
        loop_bench.loop_gain(ac_columns(frequency, (1, -1), (0, 0)))


def test_phase_levels_of_both_configurations():
    from huitrim import loop_bench
    hold = loop_bench.phase_levels("p1_hold")
    integrate = loop_bench.phase_levels("p2_integrate")
    assert hold == {"i1": True, "i1d": True, "i2": False, "i2d": False, "dacp": False, "dacn": False}
    assert integrate == {"i1": False, "i1d": False, "i2": True, "i2d": True, "dacp": True, "dacn": False}
    with pytest.raises(loop_bench.BenchError, match="unknown configuration"):
        loop_bench.phase_levels("p3")


def test_deck_uses_the_real_integrators_and_ramped_pins():
    from huitrim import loop_bench
    first = loop_bench.deck("ota1", "p2_integrate", 4, "h.spice", "n.spice", 1.2, "tran")
    assert "integrator1" in first and "integrator2" in first and "testgate" in first
    assert "xdut otavdd vss pinp pinn outp outn ib1 trim0 trim1 trim2 phi1 phi2 refp vcm ota1" in first
    # code 4 drives trim2 alone, and every static pin ramps with the supply
    assert "vtrim2 trimsource2 0 pwl(0 0 1e-06 1.2)" in first
    assert "vtrim0 trimsource0 0 dc 0" in first
    assert "vi2 i2source 0 pwl(0 0 1e-06 1.2)" in first and "vi1 i1source 0 dc 0" in first
    assert "vdacp dacpsource 0 pwl(0 0 1e-06 1.2)" in first
    second = loop_bench.deck("ota2", "p1_hold", 3, "h.spice", "n.spice", 1.08, "ac",
                             {"cmfb": 0.6, "sump": 0.21, "sumn": 0.19}, target=0.31)
    assert "integrator2" in second and "integrator1" not in second
    assert "vbenchgain benchgain 0 dc 1000" in second and "vbenchtarget benchtarget 0 dc 0.31" in second
    assert "vbenchgain benchgain 0 dc 0" in first
    assert "vi1 i1source 0 dc 1.08" in second and "vdacp dacpsource 0 dc 0" in second
    assert "vholdp holdp 0 dc 0.21" in second and "vholdn" not in second
    assert "esumservo sumservo 0 value={0.19 + 10*(v(outp)-v(outn))}" in second
    assert "vholdn holdn 0 dc 0" in first or "vholdn holdn 0 dc" in first
    assert "ac dec 20 100k 2g" in second
    with pytest.raises(loop_bench.BenchError, match="unknown analysis"):
        loop_bench.deck("ota2", "p1_hold", 3, "h", "n", 1.08, "noise")


def test_missing_cell_is_refused():
    from huitrim import loop_bench
    cells = "".join(f".subckt {name} a b\n.ends\n" for name in ("ota1", "integrator1", "testgate", "bias"))
    with pytest.raises(loop_bench.BenchError, match="no subcircuit integrator2"):
        loop_bench.check_cells(cells, "ota1")
    loop_bench.check_cells(cells + ".subckt integrator2 a b\n.ends\n", "ota1")


def test_operating_point_checks_in_both_directions():
    from huitrim import loop_bench
    settled = {"settled_outp": 0.30, "settled_outn": 0.30, "settled_sump": 0.200, "settled_sumn": 0.200}
    good = {"v(outp)": 0.305, "v(outn)": 0.301, "v(sump)": 0.203, "v(sumn)": 0.198}
    loop_bench.check_operating_point("p1_hold", good, settled)
    for side, shift in (("v(sump)", 0.02), ("v(sumn)", -0.02)):
        with pytest.raises(loop_bench.BenchError, match="summing node"):
            loop_bench.check_operating_point("p2_integrate", dict(good, **{side: 0.2 + shift}), settled)
    with pytest.raises(loop_bench.BenchError, match="off the settled output"):
        loop_bench.check_operating_point("p1_hold", dict(good, **{"v(outp)": 0.34, "v(outn)": 0.34}), settled)
    for outp, outn in ((0.36, 0.28), (0.28, 0.36)):
        with pytest.raises(loop_bench.BenchError, match="not balanced"):
            loop_bench.check_operating_point("p1_hold", dict(good, **{"v(outp)": outp, "v(outn)": outn}), settled)
