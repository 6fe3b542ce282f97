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
                 window=2e-3, stopped_max=1e-3, cm_droop=0.0, differential_droop=0.0):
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
        self.cm_droop = cm_droop
        self.differential_droop = differential_droop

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

    def clock(self, cycles):
        assert cycles >= 1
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
        assert self.refreshed, "reading before the first CMFB refresh"
        self.readings += 1
        common_mode = COMMON_MODE - self.cm_droop * self.stopped
        output = self.output + self.differential_droop * self.stopped
        return common_mode + output / 2, common_mode - output / 2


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
    procedure.meter.apply(instrument.balance(5))
    first = procedure.meter.reading(procedure.meter.settle_wait())
    second = procedure.meter.reading(procedure.meter.settle_wait())
    print(f"first wait {1e6 * procedure.meter.settle_wait():.1f} us, moved {1e3 * (second.differential - first.differential):.1f} mV")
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


def test_huge_gain_is_undecided():
    # Without a linear region a latch narrower than the bracket cannot be ruled out
    gains = loop_gains()
    gains[5] = 1e5
    procedure = tester.Tester(SyntheticOta(gains), log=quiet)
    procedure.evaluate(0)
    procedure.evaluate(4)
    result = procedure.evaluate(5)
    print(f"code 5: {result.verdict}")
    assert not result.hysteretic
    assert result.undecided
    assert not result.free


@pytest.mark.parametrize("window", [12e-6, 20e-6])
def test_narrow_latch_is_never_monostable(window):
    # A latch 24 to 40 uV wide fits between the two test points 50 uV either side of a crossing
    gains = loop_gains()
    procedure = tester.Tester(SyntheticOta(gains, window=window), log=quiet)
    procedure.evaluate(4)
    result = procedure.evaluate(6)
    print(f"code 6 with a {2e6 * window:.0f} uV latch: {result.verdict}")
    assert not result.free
    check = tester.Tester(SyntheticOta(gains, window=window), log=quiet).check_code(6, start=3.5e-3)
    print(f"checked alone: {check.verdict}")
    assert not check.free
    monostable, _ = tester.monostability([check, tester.CodeResult(6, 0.0, False)])
    assert not monostable


class CreepingOta(SyntheticOta):
    """Output at one code keeps creeping once the input has been 8 mV above its balance point."""

    def __init__(self, gains, creeping_code, **options):
        super().__init__(gains, **options)
        self.creeping_code = creeping_code
        self.creeping = False
        self.creep = 0.0

    def set_input(self, volts):
        super().set_input(volts)
        if self.code == self.creeping_code and volts > self.balance(self.code) + 8e-3:
            self.creeping = True

    def read(self):
        outp, outn = super().read()
        if self.creeping and self.code == self.creeping_code:
            self.creep += 5e-3
            return outp + self.creep / 2, outn - self.creep / 2
        return outp, outn


def test_moving_reading_in_hysteresis_test_makes_code_unusable():
    instrument = CreepingOta(loop_gains(), creeping_code=5)
    result = tester.Tester(instrument, log=quiet).run()
    print(f"held {result.code}, codes {[(c, r.verdict) for c, r in sorted(result.codes.items())]}")
    assert instrument.creeping
    assert result.codes[5].unusable
    assert "moves" in result.codes[5].reason
    assert result.highest_monostable == 4
    assert result.code == 3
    assert result.gain == pytest.approx(loop_gains()[3], rel=0.01)


def test_unusable_held_code_fails_the_sample():
    # Codes 4 and 6 read free and 7 latches, so code 5 is read last as the held code
    instrument = CreepingOta(loop_gains(start=0.3), creeping_code=5)
    with pytest.raises(tester.SampleFailure, match="held code 5 reads unusable"):
        tester.Tester(instrument, log=quiet).run()


def test_free_top_code_leaves_the_border_unseen():
    gains = loop_gains(start=0.0)
    result = tester.Tester(SyntheticOta(gains), log=quiet).run()
    print(f"held {result.code}, highest {result.highest_monostable}, border seen {result.border_seen}")
    assert result.highest_monostable == 7
    assert result.code == 6
    assert not result.border_seen
    latching = tester.Tester(SyntheticOta(loop_gains()), log=quiet).run()
    assert latching.border_seen


@pytest.mark.parametrize("cm_droop", [130.0, 4000.0])
def test_refresh_bound_follows_the_measured_droop(cm_droop):
    # Droop in V/s: 130 V/s is the stopped-clock droop at 27 C, 4000 V/s stands for 85 C
    settings = tester.Settings()
    expected = min(settings.stopped_max, settings.droop_budget / cm_droop)
    instrument = SyntheticOta(loop_gains(), cm_droop=cm_droop, differential_droop=1e-3 * cm_droop)
    procedure = tester.Tester(instrument, settings, log=quiet)
    result = procedure.run()
    print(f"droop {cm_droop} V/s: bound {1e6 * procedure.bound:.2f} us, {instrument.refreshes} refreshes")
    assert procedure.bound == pytest.approx(expected, rel=1e-6)
    assert result.code == 4
    assert result.gain == pytest.approx(loop_gains()[4], rel=0.01)

    # Keep every stop within the bound from here on
    instrument.stopped_max = procedure.bound
    droop = procedure.bounds.droop_at(result.balance)
    start = min(procedure.meter.settle_wait(), procedure.bound / 2)
    assert droop.over == pytest.approx(procedure.bound - start, rel=1e-9)
    assert droop.differential == pytest.approx(1e-3 * cm_droop * droop.over, rel=1e-3)
    assert droop.common_mode == pytest.approx(-cm_droop * droop.over, rel=1e-6)


def test_bound_is_measured_by_each_run():
    # A bound taken at a low droop must not carry over to a run that droops thirty times faster
    slow = tester.Tester(SyntheticOta(loop_gains(), cm_droop=130.0), log=quiet)
    slow.check_code(4, start=3.5e-3)
    fast_instrument = SyntheticOta(loop_gains(), cm_droop=30 * 130.0)
    fast = tester.Tester(fast_instrument, log=quiet)
    fast.check_code(4, start=3.5e-3)
    print(f"bounds {1e6 * slow.bound:.1f} and {1e6 * fast.bound:.1f} us")
    assert slow.bound == pytest.approx(30 * fast.bound, rel=1e-6)


def test_runaway_droop_fails():
    settings = tester.Settings(droop_probe=2e-6)
    with pytest.raises(tester.TesterError, match="droops"):
        tester.Tester(SyntheticOta(loop_gains(), cm_droop=1e5), settings, log=quiet).run()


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


def test_long_waits_refresh_on_time():
    instrument = SyntheticOta(loop_gains())
    procedure = tester.Tester(instrument, log=quiet)
    procedure.meter.refresh()
    for _ in range(7):
        procedure.meter.wait(0.1e-3 + 1e-17)
    procedure.meter.wait(2.5e-3)
    procedure.meter.wait(1e-3)
    print(f"{instrument.refreshes} refreshes over {1e3 * instrument.time:.3f} ms")
    assert instrument.refreshes == 5


class SettlingOta(SyntheticOta):
    """Output common mode that rises back by `bump` with a 20 us time constant after each refresh, against its droop."""

    def __init__(self, gains, bump, **options):
        super().__init__(gains, **options)
        self.bump = bump

    def read(self):
        outp, outn = super().read()
        rise = self.bump * (1 - math.exp(-self.stopped / 20e-6))
        return outp + rise, outn + rise


@pytest.mark.parametrize("bump", [0.0, 3e-3, -3e-3])
def test_droop_probe_skips_the_settling_after_a_refresh(bump):
    # 72 V/s is the droop at balance at 27 C; read from 25 us on, a 3 mV bump would make the bound 28 % long
    droop = 72.0
    instrument = SettlingOta(loop_gains(), bump, cm_droop=droop)
    procedure = tester.Tester(instrument, log=quiet)
    procedure.set_code(4)
    probe = procedure.bounds.measure_droop(instrument.balance(4))
    expected = procedure.settings.droop_budget / droop
    print(f"bump {1e3 * bump:.1f} mV: rate {probe.rate:.1f} V/s, bound {1e6 * procedure.bound:.1f} us")
    assert probe.common_mode < 0
    assert procedure.bound == pytest.approx(expected, rel=0.12)
    assert procedure.bound <= 1.05 * expected


def hold(differential_droop, cm_droop=72.0):
    instrument = SyntheticOta(loop_gains(), cm_droop=cm_droop, differential_droop=differential_droop)
    procedure = tester.Tester(instrument, log=quiet)
    procedure.set_code(4)
    procedure.bounds.measure_droop(instrument.balance(4))
    before = procedure.bound
    instrument.stopped_max = before
    droop = procedure.bounds.hold_droop(instrument.balance(4))
    print(f"differential {differential_droop} V/s: bound {1e6 * before:.1f} to {1e6 * procedure.bound:.1f} us, "
          f"droop {1e3 * droop.differential:.3f} mV, {1e3 * droop.common_mode:.3f} mV common mode")
    return procedure, droop, before


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_is_shortened_to_the_differential_budget(sign):
    # 10 V/s moves the output 3.1 mV over the 347 us common-mode bound, so the bound must fall
    procedure, droop, before = hold(sign * 10.0)
    limit = procedure.settings.droop_step_share * procedure.settings.reading_step
    assert before == pytest.approx(25e-3 / 72.0, rel=1e-6)
    assert abs(droop.differential) <= limit
    assert abs(droop.differential) > limit / 4
    assert droop.differential * sign > 0
    assert procedure.bound < before / 2
    assert procedure.droop is droop


def test_small_droop_keeps_the_common_mode_bound():
    procedure, droop, before = hold(1.0)
    assert procedure.bound == before
    assert droop.differential == pytest.approx(1.0 * droop.over, rel=1e-3)
    assert droop.common_mode == pytest.approx(-72.0 * droop.over, rel=1e-6)


def test_bound_stops_at_its_floor():
    # A droop of 1000 V/s cannot be held to 0.7 mV by any bound above the floor, and is returned as it is
    procedure, droop, _ = hold(1000.0)
    assert procedure.bound == pytest.approx(procedure.settings.bound_floor)
    assert droop.differential == pytest.approx(1000.0 * droop.over, rel=1e-3)
    assert abs(droop.differential) > procedure.settings.reading_step


@pytest.mark.parametrize("gain, undecided", [(2.5e4, True), (3000.0, False)])
def test_steep_bracket_ends_the_search(gain, undecided):
    # Above twice the gain cap the search stops on the bracket slope, below the cap it finds the linear region
    gains = loop_gains()
    gains[5] = gain
    procedure = tester.Tester(SyntheticOta(gains), log=quiet)
    procedure.evaluate(4)
    readings = procedure.readings
    result = procedure.evaluate(5)
    print(f"gain {gain:.0f}: {result.verdict}, {procedure.readings - readings} readings")
    assert result.undecided == undecided
    assert result.free != undecided
    if not undecided:
        assert result.gain == pytest.approx(gain, rel=0.02)


def test_held_code_is_not_read_again_for_the_code_alone():
    gains = loop_gains(start=0.3)
    full = tester.Tester(SyntheticOta(gains), log=quiet).run()
    instrument = SyntheticOta(gains)
    code_only = tester.Tester(instrument, log=quiet).run(gain=False)
    print(f"held {full.code} and {code_only.code}, codes read {sorted(code_only.codes)}")
    assert code_only.code == full.code == 5
    assert code_only.highest_monostable == 6
    assert 5 not in code_only.codes
    assert code_only.balance == pytest.approx(instrument.balance(6), abs=2e-6)


def carried_gain_check(tester_module, droop=True):
    # Code 3 checked with the balance and ten times the gain of code 4, as a corner check starts
    # from the typical search, while the refresh sawtooth moves the output by up to 5 mV a stop
    gains = loop_gains()
    instrument = SyntheticOta(gains, cm_droop=72.0, differential_droop=20.0)
    procedure = tester_module.Tester(instrument, log=quiet)
    procedure.gain = 10 * gains[3]
    return gains, instrument, procedure.check_code(3, start=instrument.balance(4), droop=droop)


def test_gain_carried_from_another_code_is_measured_again():
    gains, instrument, result = carried_gain_check(tester)
    print(f"code 3: {result.verdict}, gain {result.gain:.1f} against {gains[3]:.1f}, {result.gain_failure}")
    assert result.free
    assert not result.gain_failure
    assert result.gain == pytest.approx(gains[3], rel=0.03)
    assert result.balance == pytest.approx(instrument.balance(3), abs=5e-6)


class UnsteadyGainOta(SyntheticOta):
    """Output that jumps 150 mV against the input in the first reading after a full refresh near balance."""

    def clock(self, cycles):
        super().clock(cycles)
        self.fresh = cycles >= 5

    def read(self):
        outp, outn = super().read()
        fresh, self.fresh = getattr(self, "fresh", False), False
        if fresh and 1e-6 < abs(self.input - self.balance(self.code)) < 1e-3:
            jump = math.copysign(0.15, self.balance(self.code) - self.input)
            return outp + jump / 2, outn - jump / 2
        return outp, outn


def test_failed_gain_reading_keeps_the_hysteresis_verdict():
    instrument = UnsteadyGainOta(loop_gains())
    procedure = tester.Tester(instrument, log=quiet)
    result = procedure.check_code(4, start=instrument.balance(4))
    print(f"code 4: {result.verdict}, gain {result.gain}, {result.gain_failure}")
    assert result.free and result.verdict == "monostable"
    assert math.isnan(result.gain)
    assert "common mode" in result.gain_failure and "refresh bound" in result.gain_failure
    monostable, _ = tester.monostability([result, tester.CodeResult(4, 0.0, False)])
    assert monostable


@pytest.mark.parametrize("start_offset", [-12e-6, 12e-6])
def test_close_bracket_inside_the_window_is_linear(start_offset):
    # A carried gain of 1400 against 1500 oversteps the balance, so the first two points bracket it
    # within 13 uV, under the resolution, with both outputs inside the window and 19 mV apart
    gains = [1500.0] * 8
    instrument = SyntheticOta(gains)
    procedure = tester.Tester(instrument, log=quiet)
    procedure.gain = 1400.0
    result = procedure.check_code(4, start=instrument.balance(4) + start_offset, gain=True)
    print(f"code 4 from {1e6 * start_offset:+.0f} uV: {result.verdict}, gain {result.gain:.1f}")
    assert result.verdict == "monostable" and result.linear
    assert result.gain == pytest.approx(1500.0, rel=0.03)


def test_failed_gain_reading_in_the_search_keeps_the_held_code():
    # The typical-corner search takes the gain itself, so its failure must leave the code standing
    instrument = UnsteadyGainOta(loop_gains())
    result = tester.Tester(instrument, log=quiet).run(droop=True)
    print(f"held {result.code}, gain {result.gain}, {result.gain_failure}")
    assert result.code == 4 and result.highest_monostable == 5
    assert result.codes[4].free
    assert math.isnan(result.gain)
    assert "common mode" in result.gain_failure and "refresh bound" in result.gain_failure
