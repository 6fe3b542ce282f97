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

    The 40 us floor on the wait covers the settling seen after an input step, about 3.5 us at the
    held code, and costs little beside the CMFB refresh that precedes every reading.
    """
    c1i: float = 13.3e-12
    source_ohm: float = 350.0
    gain_start: float = 1000.0
    codes: int = 8
    settle_taus: float = 5.0
    wait_min: float = 40e-6
    stopped_max: float = 1e-3
    refresh_cycles: int = 10
    refresh_each_sample: bool = True
    reading_step: float = 1e-3
    readings_max: int = 16
    approach: float = 10e-3
    hysteresis_limit: float = 50e-3
    output_window: float = 0.05
    balance_steps_max: int = 24
    gain_cap: float = 5000.0
    responded: float = 0.1
    rail_level: float = 0.4
    rail_step: float = 20e-3
    clock_period: float = 200e-9
    beside: float = 50e-6
    input_range: float = 50e-3
    gain_points_max: int = 4


@dataclass
class Reading:
    outp: float
    outn: float

    @property
    def differential(self):
        return self.outp - self.outn


@dataclass
class Approach:
    difference: float
    hysteretic: bool
    centred: bool
    below: Reading
    point: float = math.nan


@dataclass
class Balance:
    point: float
    gain: float
    linear: bool
    latch: Approach = None


@dataclass
class CodeResult:
    code: int
    hysteresis: float
    hysteretic: bool
    gain: float = math.nan
    balance: float = math.nan
    linear: bool = True


@dataclass
class TrimResult:
    code: int
    gain: float
    balance: float
    highest_monostable: int
    codes: dict = field(default_factory=dict)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain) if self.gain > 0 else -math.inf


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
        self.stale = True
        self.last = None
        self.readings = 0
        self.tau_seen = 0.0
        self.gain = self.settings.gain_start
        self.balance = None
        self.results = {}

    # Timing

    def tau(self, gain=None):
        gain = self.gain if gain is None else gain
        return (1 + abs(gain)) * self.settings.source_ohm * self.settings.c1i

    def settle_wait(self, gain=None):
        tau = max(self.tau(gain), self.tau_seen)
        return min(max(self.settings.wait_min, self.settings.settle_taus * tau), self.settings.stopped_max)

    @property
    def refresh_time(self):
        return self.settings.refresh_cycles * self.settings.clock_period

    def refresh(self):
        self.instrument.clock(self.settings.refresh_cycles)
        self.stopped = 0.0

    def wait(self, seconds):
        # Refresh the CMFB whenever the clock would stay stopped too long, because its control node drifts
        remaining = seconds
        for _ in range(2 * int(seconds / self.settings.stopped_max) + 4):
            if remaining <= 1e-12:
                return
            room = self.settings.stopped_max - (self.stopped if self.stopped is not None else math.inf)
            if room <= 1e-12:
                self.refresh()
                room = self.settings.stopped_max
            step = min(remaining, room)
            self.instrument.wait(step)
            self.stopped += step
            remaining -= step
        raise TesterError("wait bookkeeping ran past its bound")

    # Pins

    def set_code(self, code):
        if not 0 <= code < self.settings.codes:
            raise ValueError(f"code {code} is outside 0 to {self.settings.codes - 1}")
        self.instrument.set_code(code)
        self.code = code
        self.tau_seen = 0.0

    def apply(self, volts):
        if abs(volts) > self.settings.input_range:
            raise SampleFailure(f"input {1e3 * volts:.2f} mV needed at code {self.code} is outside the tester range")
        self.instrument.set_input(volts)
        self.input = volts
        self.stale = True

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
        self.readings += 1
        return self.last

    def reading(self, wait):
        """One sample after a wait, the CMFB refreshed first as the settings ask."""
        wait = min(wait, self.settings.stopped_max)
        if (self.settings.refresh_each_sample or self.stale or self.stopped is None
                or self.stopped + wait > self.settings.stopped_max):
            self.refresh()
            self.stale = False
        self.wait(wait)
        return self.read()

    def settled(self, volts, wait, sign_only=None):
        """Apply an input and sample until the output moves by less than one step.

        The wait stays the same within one settled value, because the CMFB drift after a refresh
        grows with it. Given sign_only, the differential output before the input changed, a railed
        output that has clearly left that value or stays put is returned early, since a search uses
        only its sign.
        """
        self.apply(volts)
        step = self.settings.reading_step
        readings = []
        for _ in range(self.settings.readings_max):
            readings.append(self.reading(wait).differential)
            moves = [abs(b - a) for a, b in zip(readings, readings[1:])]
            if sign_only is not None and all(abs(r) > self.settings.rail_level for r in readings):
                if len(readings) == 1 and abs(readings[0] - sign_only) > self.settings.responded:
                    break
                if moves and moves[-1] < self.settings.rail_step and (readings[-1] > 0) == (readings[0] > 0):
                    break
            if moves and moves[-1] < step:
                break

            # Learn a longer time constant from the decay, and start over with a wait to suit it
            if len(moves) >= 2 and 0 < moves[-1] < moves[-2]:
                tau = -(min(wait, self.settings.stopped_max) + self.refresh_time) / math.log(moves[-1] / moves[-2])
                self.tau_seen = max(self.tau_seen, min(tau, self.settings.stopped_max / self.settings.settle_taus))
                if self.settle_wait() > 2 * wait:
                    wait = self.settle_wait()
                    readings = []
        else:
            raise SampleFailure(f"output at code {self.code} and input {1e3 * volts:.3f} mV "
                                f"still moves after {self.settings.readings_max} readings")
        return self.last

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
            return Approach(difference, False, centred, below)

        # Repeat with a doubled wait before calling it hysteresis, since slow settling looks the same
        difference, below, above = self.approach_difference(balance, 2 * wait)
        self.log(f"code {self.code}: after a doubled wait {1e3 * difference:.2f} mV")
        return Approach(difference, abs(difference) > self.settings.hysteresis_limit, True, below)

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

    def hysteresis_beside(self, crossing):
        """Test both sides of a crossing that a search found, since it ends at one edge of a latch window."""
        largest = None
        for side in (-1, 1):
            test = self.hysteresis(crossing + side * self.settings.beside)
            if test.hysteretic:
                return test
            if largest is None or abs(test.difference) > abs(largest.difference):
                largest = test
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
                before = points[-1][1].differential if points else None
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
                return Balance((below + above) / 2, bound, False)

            # Look for memory once the output first jumps between rails, since a latch shows there
            railed = [p for p in points if abs(p[1].differential) > self.settings.rail_level]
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
            low = self.settled(balance - delta, wait)
            high = self.settled(balance + delta, wait)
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
        try:
            search = self.find_balance(start)
        except SampleFailure as failure:
            # Count a code whose output cannot be brought to balance as unusable, like a latching one
            if code == 0:
                raise
            self.log(f"code {code}: {failure}, so it counts as hysteresis")
            return self.record(CodeResult(code, math.nan, True))
        balance, slope, linear = search.point, search.gain, search.linear
        if search.latch:
            test = search.latch
        else:
            test = self.hysteresis(balance) if linear else self.hysteresis_beside(balance)
        result = CodeResult(code, test.difference, test.hysteretic)
        if not test.hysteretic:
            result.balance, result.gain, result.linear = balance, slope, linear
            self.balance, self.gain = balance, max(slope, 1.0)
        return self.record(result)

    def record(self, result):
        self.results[result.code] = result
        self.log(f"code {result.code}: {'hysteresis' if result.hysteretic else 'monostable'}")
        return result

    def run(self):
        """Return the held code and its gain, or raise SampleFailure."""
        # Bisect for the highest code without hysteresis, since k rises with the code
        # Code 0 is read only when every code above it latches, because k is monotonic.
        good, bad = -1, self.settings.codes
        for _ in range(self.settings.codes):
            if bad - good <= 1:
                break
            middle = (good + bad + 1) // 2
            if self.evaluate(middle).hysteretic:
                bad = middle
            else:
                good = middle
        if good < 0:
            raise SampleFailure("code 0 shows hysteresis, so no code is free of it")
        held = good - 1
        self.log(f"highest code without hysteresis {good}, held code {held}")
        if held < 0:
            raise SampleFailure("only code 0 is free of hysteresis, so no code can be held below it")

        # Measure the held code from its own balance point
        if held not in self.results:
            self.evaluate(held)
        else:
            self.set_code(held)
        known = self.results[held]
        if known.hysteretic:
            return TrimResult(held, math.nan, math.nan, good, dict(self.results))
        if not known.linear:
            return TrimResult(held, known.gain, known.balance, good, dict(self.results))
        self.gain = known.gain
        gain, balance = self.measure_gain(known.balance, known.gain)
        return TrimResult(held, gain, balance, good, dict(self.results))

    def check_code(self, code, start=0.0, gain=True):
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
        if search.latch:
            test = search.latch
        elif linear:
            test = self.hysteresis(balance)
        else:
            test = self.hysteresis_beside(balance)
        result = CodeResult(code, test.difference, test.hysteretic, math.nan, balance, linear)
        if test.hysteretic or not gain:
            return result
        if linear:
            result.gain, result.balance = self.measure_gain(balance, self.gain)
        else:
            result.gain = slope
        return result


def monostability(results):
    """Monostable only if every OTA is, with the largest approach difference (volts) beside it."""
    if not results:
        raise ValueError("no OTA results to judge")
    largest = max(abs(result.hysteresis) for result in results)
    return all(not result.hysteretic for result in results), largest
