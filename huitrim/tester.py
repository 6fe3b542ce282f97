"""Production trim procedure"""
import math
import sys
from abc import ABC, abstractmethod
from dataclasses import dataclass, field


class TesterError(Exception):
    """The instrument or its readings cannot be trusted, so nothing about the sample is known."""


class SampleFailure(Exception):
    """The sample was measured and has no usable trim code."""


class Instrument(ABC):
    """A test-mode connection to one OTA: its trim pins, CMFB clock, input and output pads."""

    @abstractmethod
    def set_code(self, code):
        """Drive the trim pins."""

    @abstractmethod
    def set_input(self, volts):
        """Drive the differential input (inp - inn) at the input common mode."""

    @abstractmethod
    def clock(self, cycles):
        """Run the CMFB phases for whole cycles, then hold the clock low."""

    @abstractmethod
    def wait(self, seconds):
        """Let time pass with every input held."""

    @abstractmethod
    def read(self):
        """Return the two output pad voltages (atp, atn)."""


@dataclass
class Settings:
    """Tester settings, in volts, seconds and ohms.

    The clock may stay stopped until the output common mode would droop by droop_budget, at the
    rate measured at the start of each run. The 15 us floor on the wait covers the settling seen
    after an input step, about 3.5 us at the held code.
    """
    c1i: float = 13.3e-12
    source_ohm: float = 350.0
    gain_start: float = 1000.0
    codes: int = 8
    settle_taus: float = 5.0
    wait_min: float = 15e-6
    wait_max: float = 1e-3
    stopped_max: float = 1e-3
    first_bound_max: float = 250e-6
    droop_probe: float = 50e-6
    droop_step_share: float = 0.7
    bound_tries: int = 4
    bound_margin: float = 0.9
    bound_floor: float = 30e-6
    droop_budget: float = 25e-3
    refresh_cycles: int = 3
    full_refresh_cycles: int = 5
    decay_ratio: float = 0.98
    search_share: float = 0.05
    rail_share: float = 0.1
    reading_step: float = 1e-3
    readings_max: int = 16
    approach: float = 10e-3
    hysteresis_limit: float = 50e-3
    output_window: float = 0.05
    balance_steps_max: int = 24
    gain_cap: float = 5000.0
    responded: float = 0.1
    rail_level: float = 0.4
    latch_share: float = 0.9
    clock_period: float = 200e-9
    input_range: float = 50e-3
    gain_points_max: int = 4


@dataclass
class Reading:
    outp: float
    outn: float

    @property
    def differential(self):
        return self.outp - self.outn

    @property
    def common_mode(self):
        return (self.outp + self.outn) / 2


@dataclass
class Approach:
    difference: float
    hysteretic: bool
    centred: bool
    below: Reading
    point: float = math.nan
    undecided: bool = False


@dataclass
class Balance:
    point: float
    gain: float
    linear: bool
    latch: Approach = None
    below: float = math.nan
    above: float = math.nan


@dataclass
class CodeResult:
    code: int
    hysteresis: float
    hysteretic: bool
    gain: float = math.nan
    balance: float = math.nan
    linear: bool = True
    undecided: bool = False
    unusable: bool = False
    reason: str = ""

    @property
    def free(self):
        """Shown free of hysteresis, which an undecided or unreadable code is not."""
        return not (self.hysteretic or self.undecided or self.unusable)

    @property
    def verdict(self):
        if self.unusable:
            return "unusable"
        if self.hysteretic:
            return "hysteresis"
        return "undecided" if self.undecided else "monostable"


@dataclass
class Droop:
    """Output movement with the clock stopped, in volts over seconds."""
    common_mode: float
    differential: float
    over: float

    @property
    def rate(self):
        return abs(self.common_mode) / self.over


@dataclass
class TrimResult:
    code: int
    gain: float
    balance: float
    highest_monostable: int
    codes: dict = field(default_factory=dict)
    highest_code: int = 7

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain) if self.gain > 0 else -math.inf

    @property
    def border_seen(self):
        """Whether a code above the highest monostable one was read, so the latching border is known."""
        return self.highest_monostable < self.highest_code


def _log(text):
    print(text, file=sys.stderr, flush=True)


class Tester:
    def __init__(self, instrument, settings=None, log=_log):
        self.instrument = instrument
        self.settings = settings or Settings()
        self.log = log
        self.stopped = None
        self.code = None
        self.input = None
        self.last = None
        self.readings = 0
        self.refreshes = 0
        self.time = 0.0
        self.read_at = 0.0
        self.bound = None
        self.droop = None
        self.drift_rate = 0.0
        self.tau_seen = 0.0
        self.gain = self.settings.gain_start
        self.balance = None
        self.balance_probed = False
        self.settled_input = None
        self.swing = 0.0
        self.results = {}

    # Timing

    def tau(self, gain=None):
        gain = self.gain if gain is None else gain
        return (1 + abs(gain)) * self.settings.source_ohm * self.settings.c1i

    def settle_wait(self, gain=None):
        tau = max(self.tau(gain), self.tau_seen)
        return min(max(self.settings.wait_min, self.settings.settle_taus * tau), self.settings.wait_max)

    @property
    def stopped_bound(self):
        return self.settings.stopped_max if self.bound is None else self.bound

    def refresh(self, full=False):
        cycles = self.settings.full_refresh_cycles if full else self.settings.refresh_cycles
        self.instrument.clock(cycles)
        self.time += cycles * self.settings.clock_period
        self.stopped = 0.0
        self.refreshes += 1

    def wait(self, seconds):
        # Refresh the CMFB whenever the clock would stay stopped too long, because its control node drifts
        remaining = seconds
        bound = self.stopped_bound
        for _ in range(2 * int(seconds / bound) + 4):
            if remaining <= 1e-12:
                return
            room = bound - (self.stopped if self.stopped is not None else math.inf)
            if room <= 1e-12:
                self.refresh()
                room = bound
            step = min(remaining, room)
            self.instrument.wait(step)
            self.time += step
            self.stopped += step
            remaining -= step
        raise TesterError("wait bookkeeping ran past its bound")

    def stopped_wait(self, seconds):
        """Wait with the clock stopped and no refresh, for droop measurements alone."""
        self.instrument.wait(seconds)
        self.time += seconds
        self.stopped += seconds

    # Droop

    def measure_droop(self, volts=None):
        """Set the refresh bound from the common-mode droop seen over one stopped probe, at an input if given.

        The probe runs at the present temperature, because leakage grows tens of times from 27 to
        85 C and a bound taken elsewhere would let the output common mode run away. The output
        common mode keeps settling for tens of microseconds after a refresh, against the droop, so
        the probe starts one probe length after the refresh and takes the faster of its two halves. A
        railed output droops several times slower than one at balance, so the probe is repeated at
        the first balance point found.
        """
        probe = self.settings.droop_probe
        if volts is not None:
            self.apply(volts)
            self.balance_probed = True
        self.refresh(full=True)
        self.stopped_wait(probe)
        readings = [self.read()]
        for _ in range(2):
            self.stopped_wait(probe / 2)
            readings.append(self.read())
        halves = list(zip(readings, readings[1:]))
        common_mode = max((b.common_mode - a.common_mode for a, b in halves), key=abs)
        differential = max((b.differential - a.differential for a, b in halves), key=abs)
        droop = Droop(common_mode, differential, probe / 2)
        self.set_bound(self.settings.droop_budget / droop.rate if droop.rate > 0 else math.inf)
        self.drift_rate = abs(droop.differential) / droop.over
        where = "" if volts is None else f" at {1e3 * volts:.4f} mV"
        self.log(f"droop{where} {1e3 * droop.common_mode:.3f} mV common mode, {1e3 * droop.differential:.3f} mV "
                 f"differential over {1e6 * droop.over:.0f} us, refresh bound {1e6 * self.bound:.1f} us")
        return droop

    def set_bound(self, bound):
        # Until the probe at balance, cap the bound, because a probe at a railed or settling output
        # can read almost no droop at 85 C. A shorter bound changes the refresh sawtooth, so a time
        # constant learned under the old one is dropped.
        bound = min(self.settings.stopped_max if self.balance_probed else self.settings.first_bound_max, bound)
        if self.bound is not None and bound < self.bound:
            self.tau_seen = 0.0
        shortest = self.settings.refresh_cycles * self.settings.clock_period
        if bound < shortest:
            raise TesterError(f"the output common mode droops so fast that the clock cannot stop "
                              f"for even {1e6 * shortest:.1f} us")
        self.bound = bound

    def droop_at(self, volts):
        """Differential and common-mode movement over one refresh bound at a given input.

        The movement is taken between the earliest and the latest reading that one stop can hold,
        from a reading's wait after a full refresh to the bound, so that the recovery from the
        refresh itself is not counted as droop.
        """
        if self.bound is None:
            self.measure_droop()
        if self.settled_input != volts:
            self.settled(volts, self.settle_wait())
        self.refresh(full=True)
        start = min(self.settle_wait(), self.bound / 2)
        self.stopped_wait(start)
        first = self.read()
        self.stopped_wait(self.bound - start)
        second = self.read()
        self.droop = Droop(second.common_mode - first.common_mode, second.differential - first.differential,
                           self.bound - start)
        self.log(f"code {self.code}: droop over the bound {1e3 * self.droop.differential:.4f} mV differential, "
                 f"{1e3 * self.droop.common_mode:.3f} mV common mode")
        return self.droop

    def hold_droop(self, volts):
        """Shorten the refresh bound until the output at a balance point stays within its budgets over one stop.

        The differential budget is a share of the reading step, because readings within one stop are
        compared against that step. The differential movement grows about as the square of the stop,
        because it follows the common mode away from its clocked level through the mismatch of the
        two sides. The bound never falls below bound_floor, where the refreshes would outnumber the
        readings, and the movement found there is returned as it is.
        """
        limit = self.settings.droop_step_share * self.settings.reading_step
        for _ in range(self.settings.bound_tries):
            droop = self.droop_at(volts)
            excess = max(math.sqrt(abs(droop.differential) / limit), abs(droop.common_mode) / self.settings.droop_budget)
            if excess <= 1 or self.bound <= self.settings.bound_floor:
                return droop
            self.set_bound(max(self.settings.bound_margin * self.bound / excess, self.settings.bound_floor))
            self.log(f"code {self.code}: refresh bound shortened to {1e6 * self.bound:.1f} us")
        return self.droop_at(volts)

    # Pins

    def set_code(self, code):
        if not 0 <= code < self.settings.codes:
            raise ValueError(f"code {code} is outside 0 to {self.settings.codes - 1}")
        self.instrument.set_code(code)
        self.code = code
        self.tau_seen = 0.0
        self.settled_input = None

        # Refresh in full, because a new code moves the output common mode by tens of mV
        # The first code also sets the refresh bound, which the droop probe's refresh serves.
        if self.bound is None:
            self.measure_droop()
        else:
            self.refresh(full=True)

    def apply(self, volts):
        if abs(volts) > self.settings.input_range:
            raise SampleFailure(f"input {1e3 * volts:.2f} mV needed at code {self.code} is outside the tester range")
        self.instrument.set_input(volts)
        self.input = volts
        self.settled_input = None

    # Readings

    def read(self):
        try:
            values = self.instrument.read()
            outp, outn = (float(value) for value in values)
        except TesterError:
            raise
        except Exception as error:
            raise TesterError(f"unreadable output at code {self.code}: {error!r}") from error
        if not (math.isfinite(outp) and math.isfinite(outn)):
            raise TesterError(f"output at code {self.code} is not a number ({outp}, {outn})")
        if not (-1.0 < outp < 3.0 and -1.0 < outn < 3.0):
            raise TesterError(f"output at code {self.code} is out of any supply range ({outp}, {outn})")
        self.last = Reading(outp, outn)
        self.swing = max(self.swing, abs(self.last.differential))
        self.readings += 1
        self.read_at = self.time
        return self.last

    def reading(self, wait):
        """One sample after a wait, the CMFB refreshed first if the clock would stop past the bound."""
        wait = min(wait, self.settings.wait_max)
        if self.stopped is None or self.stopped + wait > self.stopped_bound:
            self.refresh()
        self.wait(wait)
        return self.read()

    def fresh_reading(self, volts, wait):
        """A settled sample taken a fixed wait after a full refresh, so that two of them compare alike.

        The full refresh brings the output common mode back near its clocked level, because the
        gain falls by about 0.03 dB for every mV that it droops.
        """
        self.settled(volts, wait)
        self.refresh(full=True)
        self.wait(wait)
        return self.read()

    def settled(self, volts, wait, sign_only=None):
        """Apply an input and sample until the output moves by less than one step.

        Two readings are compared only when both follow a refresh by the same time or, failing
        that, when no refresh lies between them, because a refresh restores the drooped common
        mode and moves the output by more than a step. The step grows to a share of the output away from
        balance, where the droop moves it by several mV a wait. A railed output that stays on its
        side is settled, since only its side matters there. Given sign_only, the differential
        output before the input changed (nan if none), a railed output that has clearly left that
        value is returned at once, since a search uses only its sign.
        """
        self.apply(volts)
        readings = []
        for _ in range(self.settings.readings_max):
            value = self.reading(wait).differential
            readings.append((value, self.refreshes, self.stopped, self.read_at))
            if abs(value) > self.settings.rail_level and sign_only is not None and len(readings) == 1:
                if abs(value - sign_only) > self.settings.responded:
                    return self.last
            earlier = self.earlier_match(readings)
            if earlier is None:
                continue
            previous = earlier[0]
            move = abs(value - previous)
            railed = min(abs(value), abs(previous)) > self.settings.rail_level
            if railed and (value > 0) == (previous > 0) and move < self.settings.rail_share * abs(value):
                break
            # Allow off balance for twice the differential droop seen by the probe, since long waits there
            # drift by more than a share of the output
            allowed = max(self.settings.reading_step, self.settings.search_share * abs(value))
            if not self.in_window(self.last):
                allowed = max(allowed, 2 * self.drift_rate * (readings[-1][3] - earlier[3]))
            if move < allowed:
                break

            # Learn a longer time constant from a clear decay, and start over with a wait to suit it
            # A steady drift of the stopped clock gives equal moves, which must not read as a decay.
            chain = len(readings) >= 3 and earlier is readings[-2] and self.comparable(readings[-3], readings[-2])
            if chain:
                before = abs(previous - readings[-3][0])
                if 0 < move < self.settings.decay_ratio * before:
                    tau = -(readings[-1][3] - readings[-2][3]) / math.log(move / before)
                    self.tau_seen = max(self.tau_seen, min(tau, self.settings.wait_max / self.settings.settle_taus))
                    if self.settle_wait() > 2 * wait:
                        wait = self.settle_wait()
                        readings = []
        else:
            raise SampleFailure(f"output at code {self.code} and input {1e3 * volts:.3f} mV "
                                f"still moves after {self.settings.readings_max} readings")
        self.settled_input = volts
        return self.last

    def earlier_match(self, readings):
        """The reading to compare the last one with: the latest at the same delay after a refresh, else the
        one before it within the same stop, else none."""
        last = readings[-1]
        for reading in reversed(readings[:-1]):
            if reading[1] != last[1] and self.comparable(reading, last):
                return reading
        if len(readings) >= 2 and readings[-2][1] == last[1]:
            return readings[-2]
        return None

    @staticmethod
    def comparable(first, second):
        same_stop = first[1] == second[1]
        same_delay = abs(first[2] - second[2]) <= 1e-3 * max(first[2], second[2])
        return same_stop or same_delay

    # Hysteresis

    def approach_difference(self, balance, wait):
        below = self.approach(balance, -self.settings.approach, wait)
        above = self.approach(balance, self.settings.approach, wait)
        return above.differential - below.differential, below, above

    def approach(self, balance, offset, wait):
        self.apply(balance + offset)
        self.wait(max(self.settings.wait_min, wait / self.settings.settle_taus))
        return self.settled(balance, wait)

    def hysteresis(self, balance):
        """Approach test at one input. Returns the test and whether it stood at a balance point."""
        wait = self.settle_wait()
        difference, below, above = self.approach_difference(balance, wait)
        self.log(f"code {self.code}: approach difference {1e3 * difference:.2f} mV "
                 f"(from below {1e3 * below.differential:.2f} mV, from above {1e3 * above.differential:.2f} mV)")

        # Both approaches saturated on one side means the input missed this code's balance point
        centred = (self.in_window(below) or self.in_window(above)
                   or (below.differential > 0) != (above.differential > 0))
        if abs(difference) <= self.settings.hysteresis_limit or not centred:
            return Approach(difference, False, centred, below, balance)

        # Repeat with a doubled wait before calling it hysteresis, since slow settling looks the same
        difference, below, above = self.approach_difference(balance, 2 * wait)
        self.log(f"code {self.code}: after a doubled wait {1e3 * difference:.2f} mV")
        return Approach(difference, abs(difference) > self.settings.hysteresis_limit, True, below, balance)

    def probe_latch(self, below, above, last):
        """Approach the far end of a rail-to-rail bracket from the near end, then test where memory shows."""
        far = above if last == below else below
        before = self.last.differential
        again = self.settled(far, self.settle_wait())
        self.log(f"code {self.code}: input {1e3 * far:.4f} mV approached again gives {1e3 * again.differential:.2f} mV")
        point = far if (again.differential > 0) == (before > 0) else (below + above) / 2
        test = self.hysteresis(point)
        test.point = point
        return test

    def hysteresis_bracket(self, search):
        """Approach test at both ends of a crossing bracketed without a linear region.

        A latch window wider than the bracket holds at least one of its ends, so the test looks
        there and not at fixed steps beside the crossing, which can both fall outside a narrow
        window. A window narrower than the bracket cannot be ruled out, so a code that shows no
        memory at either end is undecided, never monostable.
        """
        ends = [search.below, search.above]
        if not all(math.isfinite(end) for end in ends):
            ends = [search.point]
        largest = None
        for point in ends:
            test = self.hysteresis(point)
            if test.hysteretic:
                return test
            if largest is None or abs(test.difference) > abs(largest.difference):
                largest = test
        largest.undecided = True
        self.log(f"code {self.code}: no memory at the bracket ends, but no linear region either, so undecided")
        return largest

    # Balance point and gain

    def in_window(self, reading):
        return abs(reading.differential) / 2 <= self.settings.output_window

    def find_balance(self, start, first=None):
        """Find the input of zero differential output and the gain there.

        Without a linear region the crossing is only bracketed to the tester resolution, and the gain
        is a lower bound. A latch found on the way is returned with its approach test.
        """
        gain = max(self.gain, 1.0)
        wait = self.settle_wait()
        points = [(start, first)] if first is not None else []
        u = start
        span = max(self.settings.output_window / gain, 0.2e-3)
        probed = False
        for _ in range(self.settings.balance_steps_max):
            if not points or points[-1][0] != u:
                before = points[-1][1].differential if points else math.nan
                points.append((u, self.settled(u, wait, sign_only=before)))
                self.log(f"code {self.code}: input {1e3 * u:.4f} mV gives {1e3 * points[-1][1].differential:.2f} mV")
            inside = [(x, r.differential) for x, r in points if self.in_window(r)]
            distinct = sorted({x: y for x, y in inside}.items())

            # Two points in the linear window give the gain and the balance point
            if len(distinct) >= 2:
                (x0, y0), (x1, y1) = distinct[0], distinct[-1]
                if x1 != x0 and y1 > y0:
                    slope = (y1 - y0) / (x1 - x0)
                    nearest = min(distinct, key=lambda p: abs(p[1]))
                    return Balance(nearest[0] - nearest[1] / slope, slope, True)
            x, y = points[-1][0], points[-1][1].differential
            low = [p for p in points if p[1].differential < 0]
            high = [p for p in points if p[1].differential > 0]
            below = max((p[0] for p in low), default=None)
            above = min((p[0] for p in high), default=None)
            bracketed = below is not None and above is not None and below < above

            # Stop at the tester resolution, where the output jumps across the whole window
            resolution = 2 * self.settings.output_window / self.settings.gain_cap
            if bracketed and above - below < resolution:
                bound = 2 * self.settings.output_window / (above - below)
                self.log(f"code {self.code}: no linear region down to {1e6 * (above - below):.2f} uV")
                return Balance((below + above) / 2, bound, False, None, below, above)

            # Stop as soon as the bracket rises at twice the gain cap, because the output falls off
            # toward the rails, so the window around the crossing is steeper still than the bracket
            if bracketed:
                low_value = next(p[1].differential for p in points if p[0] == below)
                high_value = next(p[1].differential for p in points if p[0] == above)
                slope = (high_value - low_value) / (above - below)
                if max(-low_value, high_value) < self.settings.rail_level and slope > 2 * self.settings.gain_cap:
                    self.log(f"code {self.code}: no linear region, {slope:.0f} across {1e6 * (above - below):.2f} uV")
                    return Balance((below + above) / 2, slope, False, None, below, above)

            # Look for memory once the output first jumps between rails, since a latch shows there
            # The test needs outputs near the widest swing seen, because a steep linear code also
            # jumps past the rail level within one search step.
            railed = [p for p in points if abs(p[1].differential) > self.settings.latch_share * self.swing]
            ends = [p for p in railed if p[0] in (below, above)]
            if bracketed and len(ends) >= 2 and not probed:
                probed = True
                test = self.probe_latch(below, above, x)
                if test.hysteretic:
                    return Balance(test.point, math.nan, False, test)

            # Take the slope from the last two points while neither is railed
            linear_points = [p for p in points[-2:] if abs(p[1].differential) < self.settings.rail_level]
            if len(linear_points) == 2 and linear_points[0][0] != linear_points[1][0]:
                (xa, ra), (xb, rb) = linear_points
                local = (rb.differential - ra.differential) / (xb - xa)
                if local > 0:
                    gain = max(gain, local)

            if self.in_window(points[-1][1]):
                # Step onto the zero, or off it far enough to see the slope
                step = -y / gain
                nudge = 0.5 * self.settings.output_window / gain
                if abs(step) < 0.4 * nudge:
                    step = math.copysign(nudge, -y if y else 1.0)
                u = x + step
            elif bracketed:
                # Interpolate inside the bracket while both ends are off the rails, else bisect
                low_value = next(p[1].differential for p in points if p[0] == below)
                high_value = next(p[1].differential for p in points if p[0] == above)
                u = (below + above) / 2
                if max(-low_value, high_value) < self.settings.rail_level:
                    share = -low_value / (high_value - low_value)
                    u = below + min(max(share, 0.1), 0.9) * (above - below)
            else:
                # Walk toward the balance point in growing steps
                span *= 2
                u = x - math.copysign(span, y)
            wait = self.settle_wait(gain)
        raise SampleFailure(f"no balance point at code {self.code} within {self.settings.balance_steps_max} steps")

    def measure_gain(self, balance, slope):
        """Two-point gain at balance +- delta, both outputs within the window of the common mode."""
        gain = max(slope, 1.0)
        for _ in range(self.settings.gain_points_max):
            delta = 0.6 * self.settings.output_window / gain
            wait = self.settle_wait(gain)
            low = self.fresh_reading(balance - delta, wait)
            high = self.fresh_reading(balance + delta, wait)
            measured = (high.differential - low.differential) / (2 * delta)
            inside = self.in_window(low) and self.in_window(high)
            self.log(f"code {self.code}: gain {measured:.1f} from +-{1e6 * delta:.2f} uV, "
                     f"outputs {'inside' if inside else 'outside'} the window")
            if inside and measured > 0:
                return measured, balance - (high.differential + low.differential) / 2 / measured
            if measured > 0:
                balance -= (high.differential + low.differential) / 2 / measured
                gain = max(measured, gain)
            else:
                gain *= 4
        raise SampleFailure(f"no two-point gain at code {self.code} kept both outputs in the window")

    # Search

    def evaluate(self, code):
        self.set_code(code)
        self.log(f"code {code}: testing, tau estimate {1e6 * self.tau():.1f} us")
        start = 0.0 if self.balance is None else self.balance

        # Count a code that cannot be brought to balance or read to the end as unusable
        try:
            search = self.find_balance(start)
            balance, slope, linear = search.point, search.gain, search.linear
            if linear and not self.balance_probed:
                self.measure_droop(balance)
            if search.latch:
                test = search.latch
            elif linear:
                test = self.hysteresis(balance)
            else:
                # Skip the memory test, since either answer leaves the code out of the search
                test = Approach(math.nan, False, True, self.last, balance, undecided=True)
                self.log(f"code {code}: no linear region, so undecided")
        except SampleFailure as failure:
            self.log(f"code {code}: {failure}, so it counts as unusable")
            return self.record(CodeResult(code, math.nan, False, unusable=True, reason=str(failure)))
        result = CodeResult(code, test.difference, test.hysteretic, undecided=test.undecided)
        if result.free:
            result.balance, result.gain, result.linear = balance, slope, linear
            self.balance, self.gain = balance, max(slope, 1.0)
        return self.record(result)

    def record(self, result):
        self.results[result.code] = result
        self.log(f"code {result.code}: {result.verdict}")
        return result

    def run(self, gain=True, droop=False):
        """Return the held code and its gain, or raise SampleFailure.

        Without gain only the code is wanted. The held code then is not read again when the
        bisection did not reach it, because k falls with the code below a code free of hysteresis.
        With droop the refresh bound is held to its budgets at the held code before the gain is taken.
        """
        # Bisect for the highest code shown free of hysteresis, since k rises with the code
        # Code 0 is read only when every code above it fails, because k is monotonic.
        good, bad = -1, self.settings.codes
        for _ in range(self.settings.codes):
            if bad - good <= 1:
                break
            middle = (good + bad + 1) // 2
            if self.evaluate(middle).free:
                good = middle
            else:
                bad = middle
        if good < 0:
            raise SampleFailure(f"code 0 reads {self.results[0].verdict}, so no code is free of hysteresis")
        held = good - 1
        self.log(f"highest code without hysteresis {good}, held code {held}")
        if good == self.settings.codes - 1:
            self.log(f"code {good} is free of hysteresis, so the latching border was not seen")
        if held < 0:
            raise SampleFailure("only code 0 is free of hysteresis, so no code can be held below it")
        if not gain:
            nearest = self.results.get(held, self.results[good])
            trim = TrimResult(held, nearest.gain, nearest.balance, good, dict(self.results), self.settings.codes - 1)
            if held in self.results and not nearest.free:
                raise SampleFailure(f"held code {held} reads {nearest.verdict}, so it cannot be held")
            return trim

        # Measure the held code from its own balance point
        if held not in self.results:
            self.evaluate(held)
        else:
            self.set_code(held)
        known = self.results[held]
        if not known.free:
            raise SampleFailure(f"held code {held} reads {known.verdict}, so it cannot be held")
        trim = TrimResult(held, math.nan, math.nan, good, dict(self.results), self.settings.codes - 1)
        trim.balance, trim.gain = known.balance, known.gain
        if known.linear:
            if droop:
                self.hold_droop(known.balance)
            self.gain = known.gain
            trim.gain, trim.balance = self.measure_gain(known.balance, known.gain)
        return trim

    def check_code(self, code, start=0.0, gain=True, droop=False):
        """Hysteresis and, if monostable, gain of one fixed code, as at a corner with the held code."""
        self.set_code(code)
        try:
            search = self.find_balance(start)
        except SampleFailure as failure:
            # A latched output may show no crossing, so test it where the typical corner had one
            self.log(f"code {code}: {failure}")
            search = Balance(start, math.nan, False)
        balance, slope, linear = search.point, search.gain, search.linear
        if linear:
            self.gain = max(slope, 1.0)
            if not self.balance_probed:
                self.measure_droop(balance)
        if search.latch:
            test = search.latch
        elif linear:
            test = self.hysteresis(balance)
        else:
            test = self.hysteresis_bracket(search)
        result = CodeResult(code, test.difference, test.hysteretic, math.nan, balance, linear, test.undecided)
        if not result.free or not gain:
            return result
        if linear:
            if droop:
                self.hold_droop(balance)
            result.gain, result.balance = self.measure_gain(balance, self.gain)
        else:
            result.gain = slope
        return result


def monostability(results):
    """Monostable only if every OTA is shown free of hysteresis, with the largest approach difference (volts)."""
    if not results:
        raise ValueError("no OTA results to judge")
    differences = [abs(result.hysteresis) for result in results if math.isfinite(result.hysteresis)]
    largest = max(differences) if len(differences) == len(results) else math.nan
    return all(result.free for result in results), largest
