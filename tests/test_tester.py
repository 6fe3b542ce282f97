"""Trim procedure tests on synthetic instruments"""
import math

import pytest

from huitrim import tester

COMMON_MODE = 0.3
RAIL = 0.5


def loop_gains(a0=60.0, step=0.1, start=0.4, codes=8):
    """Gain per code for k = start + step * code, None where k reaches 1 and the load latches."""
    gains = []
    for code in range(codes):
        k = start + step * code
        gains.append(a0 / (1 - k) if k < 0.999 else None)
    return gains


class SyntheticOta(tester.Instrument):
    """First-order OTA in test mode: settles with (1 + A) Rs C1i, latches where its gain is None."""

    def __init__(self, gains, offset=3.2e-3, offset_step=0.05e-3, source_ohm=350.0, c1i=13.3e-12,
                 window=2e-3, stopped_max=1e-3):
        self.gains = gains
        self.offset = offset
        self.offset_step = offset_step
        self.source_ohm = source_ohm
        self.c1i = c1i
        self.window = window
        self.stopped_max = stopped_max
        self.code = 0
        self.input = 0.0
        self.output = RAIL
        self.state = 1.0
        self.time = 0.0
        self.stopped = None
        self.refreshed = False
        self.readings = 0
        self.refreshes = 0

    def balance(self, code):
        return self.offset + self.offset_step * code

    def target(self):
        gain = self.gains[self.code]
        error = self.input - self.balance(self.code)
        if gain is None:
            if error > self.window:
                self.state = 1.0
            elif error < -self.window:
                self.state = -1.0
            return self.state * RAIL
        return RAIL * math.tanh(gain * error / RAIL)

    def tau(self):
        gain = self.gains[self.code]
        return 1e-6 if gain is None else (1 + gain) * self.source_ohm * self.c1i

    def advance(self, seconds):
        target = self.target()
        self.output = target + (self.output - target) * math.exp(-seconds / self.tau())
        self.time += seconds

    def set_code(self, code):
        self.code = code
        self.state = 1.0 if self.output > 0 else -1.0

    def set_input(self, volts):
        self.input = volts
        self.refreshed = False

    def clock(self, cycles):
        assert cycles >= 10
        self.advance(cycles * 200e-9)
        self.stopped = 0.0
        self.refreshed = True
        self.refreshes += 1

    def wait(self, seconds):
        assert seconds >= 0
        self.advance(seconds)
        self.stopped += seconds
        assert self.stopped <= self.stopped_max * (1 + 1e-9), "clock stopped too long"

    def read(self):
        assert self.refreshed, "reading without a CMFB refresh since the input changed"
        self.readings += 1
        return COMMON_MODE + self.output / 2, COMMON_MODE - self.output / 2


def quiet(text):
    print(text)


def test_known_held_code_and_gain():
    gains = loop_gains()
    instrument = SyntheticOta(gains)
    result = tester.Tester(instrument, log=quiet).run()
    print(f"held {result.code}, gain {result.gain:.1f} ({result.gain_db:.2f} dB), "
          f"{instrument.readings} readings, {instrument.refreshes} refreshes, {1e3 * instrument.time:.2f} ms")
    assert result.highest_monostable == 5
    assert result.code == 4
    assert result.gain == pytest.approx(gains[4], rel=0.01)
    assert result.balance == pytest.approx(instrument.balance(4), abs=2e-6)
    assert result.codes[6].hysteretic


def test_held_code_follows_the_latching_code():
    # Shift k by a step so that codes 5 and up latch
    gains = loop_gains(start=0.5)
    result = tester.Tester(SyntheticOta(gains), log=quiet).run()
    assert result.highest_monostable == 4
    assert result.code == 3
    assert result.gain == pytest.approx(gains[3], rel=0.01)


def test_slow_settling_is_not_hysteresis():
    gains = loop_gains()
    instrument = SyntheticOta(gains, source_ohm=20 * 350.0)
    result = tester.Tester(instrument, log=quiet).run()
    print(f"slow: held {result.code}, codes {sorted(result.codes)}")
    for code, found in result.codes.items():
        assert found.hysteretic == (gains[code] is None), f"code {code}"
    assert result.code == 4
    assert result.gain == pytest.approx(gains[4], rel=0.02)


def test_first_wait_is_short_of_slow_settling():
    # Check that the slow case really leaves the output moving after the first wait
    gains = loop_gains()
    instrument = SyntheticOta(gains, source_ohm=20 * 350.0)
    procedure = tester.Tester(instrument, log=quiet)
    procedure.set_code(5)
    procedure.gain = gains[4]
    instrument.output = -RAIL
    procedure.apply(instrument.balance(5))
    first = procedure.reading(procedure.settle_wait())
    second = procedure.reading(procedure.settle_wait())
    print(f"first wait {1e6 * procedure.settle_wait():.1f} us, moved {1e3 * (second.differential - first.differential):.1f} mV")
    assert abs(second.differential - first.differential) > 10 * procedure.settings.reading_step


def test_latching_code_reads_as_hysteresis():
    gains = loop_gains()
    procedure = tester.Tester(SyntheticOta(gains), log=quiet)
    procedure.evaluate(0)
    result = procedure.evaluate(6)
    print(f"code 6 approach difference {1e3 * result.hysteresis:.1f} mV")
    assert result.hysteretic
    assert abs(result.hysteresis) > 0.5


def test_latch_away_from_previous_balance():
    # Move the offset 2 mV a code and narrow the latch window to 0.3 mV, so that only a test
    # at the code's own crossing can see it
    gains = loop_gains()
    instrument = SyntheticOta(gains, offset_step=2e-3, window=0.15e-3)
    result = tester.Tester(instrument, log=quiet).run()
    print(f"held {result.code}, codes {[(c, r.hysteretic) for c, r in sorted(result.codes.items())]}")
    assert result.highest_monostable == 5
    assert result.code == 4
    assert result.gain == pytest.approx(gains[4], rel=0.01)


def test_huge_gain_is_not_hysteresis():
    gains = loop_gains()
    gains[5] = 1e5
    procedure = tester.Tester(SyntheticOta(gains), log=quiet)
    procedure.evaluate(0)
    procedure.evaluate(4)
    result = procedure.evaluate(5)
    print(f"code 5: gain at least {result.gain:.3g}, linear {result.linear}")
    assert not result.hysteretic
    assert not result.linear
    assert result.gain >= tester.Settings().gain_cap


def test_check_code_of_latching_and_monostable_code():
    gains = loop_gains()
    latched = tester.Tester(SyntheticOta(gains), log=quiet).check_code(7, start=3.5e-3)
    assert latched.hysteretic
    assert math.isnan(latched.gain)
    held = tester.Tester(SyntheticOta(gains), log=quiet).check_code(4, start=3.5e-3)
    assert not held.hysteretic
    assert held.gain == pytest.approx(gains[4], rel=0.01)


def test_no_valid_code_fails():
    with pytest.raises(tester.SampleFailure, match="code 0"):
        tester.Tester(SyntheticOta([None] * 8), log=quiet).run()
    only_first = [60.0] + [None] * 7
    with pytest.raises(tester.SampleFailure, match="only code 0"):
        tester.Tester(SyntheticOta(only_first), log=quiet).run()


class GarbledOta(SyntheticOta):
    def __init__(self, answer):
        super().__init__(loop_gains())
        self.answer = answer

    def read(self):
        super().read()
        if isinstance(self.answer, Exception):
            raise self.answer
        return self.answer


@pytest.mark.parametrize("answer", [("0.31", "garbage"), None, (math.nan, 0.3), (0.3,),
                                    (55.0, 0.3), OSError("output file missing")])
def test_garbled_or_missing_reading_fails(answer):
    with pytest.raises(tester.TesterError):
        tester.Tester(GarbledOta(answer), log=quiet).run()


@pytest.mark.parametrize("first, second, worst", [(0.5e-3, 80e-3, 80e-3), (80e-3, 0.5e-3, 80e-3),
                                                  (-90e-3, 2e-3, 90e-3), (2e-3, -90e-3, 90e-3)])
def test_worst_hysteresis_either_order(first, second, worst):
    ota1 = tester.CodeResult(4, first, abs(first) > 50e-3)
    ota2 = tester.CodeResult(4, second, abs(second) > 50e-3)
    monostable, largest = tester.monostability([ota1, ota2])
    assert largest == pytest.approx(worst)
    assert monostable == (worst <= 50e-3)


CORNER_HEADER = """* ss_cold sample 7
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.option seed=7 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
"""


def test_typical_header_keeps_seed_and_mismatch():
    from huitrim import trim_bench
    typical = trim_bench.typical_header(CORNER_HEADER)
    print(typical)
    lines = typical.splitlines()
    assert ".option seed=7 method=gear reltol=1e-4" in lines
    for section in ("cornerMOSlv.lib mos_tt_mismatch", "cornerMOShv.lib mos_tt_mismatch",
                    "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch",
                    "cornerHBT.lib hbt_typ_mismatch", "cornerDIO.lib dio_tt"):
        assert sum(line.endswith(section) for line in lines) == 1, section
    assert "_ss" not in typical and "wcs" not in typical
    assert [line for line in lines if line.startswith(".temp")] == [".temp 27"]
    assert [line for line in lines if line.startswith(".param vdd")] == [".param vdd=1.2"]
    assert trim_bench.header_value(typical, "vdd") == 1.2
    assert trim_bench.normalized(trim_bench.typical_header(typical)) == trim_bench.normalized(typical)


def test_typical_header_without_seed_fails():
    from huitrim import trim_bench
    with pytest.raises(trim_bench.SimulationError, match="seed"):
        trim_bench.typical_header(CORNER_HEADER.replace("seed=7 ", ""))


def test_source_schedule_cuts_its_past():
    from huitrim import trim_bench
    source = trim_bench.Pwl("vtrim0", 0.0)
    source.move(1e-6, 1.2)
    source.move(5e-6, 0.0)
    assert source.value(1.0005e-6) == pytest.approx(0.6)
    assert source.value(3e-6) == pytest.approx(1.2)
    source.trim(4e-6)
    assert source.points[0] == (1e-6 + trim_bench.EDGE, 1.2)
    assert source.value(5e-6 + trim_bench.EDGE) == 0.0


def test_long_waits_refresh_on_time():
    instrument = SyntheticOta(loop_gains())
    procedure = tester.Tester(instrument, log=quiet)
    procedure.refresh()
    for _ in range(7):
        procedure.wait(0.1e-3 + 1e-17)
    procedure.wait(2.5e-3)
    procedure.wait(1e-3)
    print(f"{instrument.refreshes} refreshes over {1e3 * instrument.time:.3f} ms")
    assert instrument.refreshes == 5
