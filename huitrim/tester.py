"""Production trim search"""
import math
import sys
from dataclasses import dataclass, field

from huitrim.droop import Droop, RefreshBound
from huitrim.readings import Instrument, Meter, Reading, SampleFailure, Settings, TesterError

__all__ = ["Approach", "Balance", "CodeResult", "Droop", "GainFailure", "Instrument", "Reading",
           "SampleFailure", "Settings", "Tester", "TesterError", "TrimResult", "monostability"]


class GainFailure(SampleFailure):
    """The two-point gain could not be read, which says nothing about hysteresis."""


@dataclass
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
    gain_failure: str = ""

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
class TrimResult:
    code: int
    gain: float
    balance: float
    highest_monostable: int
    codes: dict = field(default_factory=dict)
    highest_code: int = 7
    gain_failure: str = ""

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
    """Bisection for the highest code free of hysteresis, with the held code's balance point and gain."""

    def __init__(self, instrument, settings=None, log=_log):
        self.settings = settings or Settings()
        self.log = log
        self.meter = Meter(instrument, self.settings, log)
        self.bounds = RefreshBound(self.meter)
        self.balance = None
        self.results = {}

    @property
    def bound(self):
        return self.meter.bound

    @property
    def droop(self):
        return self.bounds.droop

    @property
    def readings(self):
        return self.meter.readings

    @property
    def refreshes(self):
        return self.meter.refreshes

    @property
    def gain(self):
        return self.meter.gain

    @gain.setter
    def gain(self, value):
        self.meter.gain = value

    @property
    def code(self):
        return self.meter.code

    def set_code(self, code):
        if not 0 <= code < self.settings.codes:
            raise ValueError(f"code {code} is outside 0 to {self.settings.codes - 1}")
        self.meter.instrument.set_code(code)
        self.meter.code = code
        self.meter.tau_seen = 0.0
        self.meter.settled_input = None

        # Refresh in full, because a new code moves the output common mode by tens of mV
        # The first code also sets the refresh bound, which the droop probe's refresh serves.
        if self.meter.bound is None:
            self.bounds.measure_droop()
        else:
            self.meter.refresh(full=True)

    # Hysteresis

    def approach_difference(self, balance, wait):
        below = self.approach(balance, -self.settings.approach, wait)
        above = self.approach(balance, self.settings.approach, wait)
        return above.differential - below.differential, below, above

    def approach(self, balance, offset, wait):
        self.meter.apply(balance + offset)
        self.meter.wait(max(self.settings.wait_min, wait / self.settings.settle_taus))
        return self.meter.settled(balance, wait)

    def hysteresis(self, balance):
        """Approach test at one input. Returns the test and whether it stood at a balance point."""
        wait = self.meter.settle_wait()
        difference, below, above = self.approach_difference(balance, wait)
        self.log(f"code {self.code}: approach difference {1e3 * difference:.2f} mV "
                 f"(from below {1e3 * below.differential:.2f} mV, from above {1e3 * above.differential:.2f} mV)")

        # Both approaches saturated on one side means the input missed this code's balance point
        centred = (self.meter.in_window(below) or self.meter.in_window(above)
                   or (below.differential > 0) != (above.differential > 0))
        if abs(difference) <= self.settings.hysteresis_limit or not centred:
            return Approach(difference, False, centred, below, balance)

        # Repeat with a doubled wait before calling it hysteresis, since slow settling looks the same
        difference, below, above = self.approach_difference(balance, 2 * wait)
        self.log(f"code {self.code}: after a doubled wait {1e3 * difference:.2f} mV")
        return Approach(difference, abs(difference) > self.settings.hysteresis_limit, True, below, balance)

    def centred(self, test):
        """The test, marked undecided when both approaches ended on one side of the balance point."""
        if not test.centred and not test.hysteretic:
            test.undecided = True
            self.log(f"code {self.code}: both approaches ended on one side, so the test missed the balance point")
        return test

    def probe_latch(self, below, above, last):
        """Approach the far end of a rail-to-rail bracket from the near end, then test where memory shows."""
        far = above if last == below else below
        before = self.meter.last.differential
        again = self.meter.settled(far, self.meter.settle_wait())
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

    def find_balance(self, start, first=None):
        """Find the input of zero differential output and the gain there.

        Without a linear region the crossing is only bracketed to the tester resolution, and the gain
        is a lower bound. A latch found on the way is returned with its approach test. The gain
        carried in from another code or corner only sizes the first steps, because a lower code or
        another corner can read several times less. From then on the steepest slope measured
        between two unrailed points sizes them.
        """
        meter = self.meter
        gain = max(meter.gain, 1.0)
        measured = None
        wait = meter.settle_wait()
        points = [(start, first)] if first is not None else []
        u = start
        span = max(self.settings.output_window / gain, 0.2e-3)
        probed = False
        for _ in range(self.settings.balance_steps_max):
            if not points or points[-1][0] != u:
                before = points[-1][1].differential if points else math.nan
                points.append((u, meter.settled(u, wait, sign_only=before)))
                self.log(f"code {self.code}: input {1e3 * u:.4f} mV gives {1e3 * points[-1][1].differential:.2f} mV")
            inside = [(x, r.differential) for x, r in points if meter.in_window(r)]
            distinct = sorted({x: y for x, y in inside}.items())

            # Two points in the linear window give the gain and the balance point
            # Points closer than slope_span in output are not used, because the refresh sawtooth
            # moves a reading by a few mV and can hide or invert the slope between them.
            close = False
            if len(distinct) >= 2:
                (x0, y0), (x1, y1) = distinct[0], distinct[-1]
                if x1 != x0 and y1 - y0 >= self.settings.slope_span:
                    slope = (y1 - y0) / (x1 - x0)
                    nearest = min(distinct, key=lambda p: abs(p[1]))
                    return Balance(nearest[0] - nearest[1] / slope, slope, True)
                close = x1 != x0 and abs(y1 - y0) < self.settings.slope_span
            x, y = points[-1][0], points[-1][1].differential
            low = [p for p in points if p[1].differential < 0]
            high = [p for p in points if p[1].differential > 0]
            below = max((p[0] for p in low), default=None)
            above = min((p[0] for p in high), default=None)
            bracketed = below is not None and above is not None and below < above

            # Stop at the tester resolution, where the output jumps across the whole window
            # Two bracket ends inside the window are a linear region, only too close for a slope,
            # so they are widened below and never end the search here.
            resolution = 2 * self.settings.output_window / self.settings.gain_cap
            ends_inside = bracketed and all(meter.in_window(r) for x, r in points if x in (below, above))
            if bracketed and above - below < resolution and not ends_inside:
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
            railed = [p for p in points if abs(p[1].differential) > self.settings.latch_share * meter.swing]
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
                rise = rb.differential - ra.differential
                local = rise / (xb - xa)
                if local > 0 and abs(rise) >= self.settings.slope_span:
                    measured = max(measured or 0.0, local)
                    gain = max(measured, 1.0)

            if meter.in_window(points[-1][1]):
                # Step onto the zero, or off it far enough to see the slope
                step = -y / gain
                nudge = 0.5 * self.settings.output_window / gain
                if abs(step) < 0.4 * nudge:
                    step = math.copysign(nudge, -y if y else 1.0)
                u = x + step
                if close:
                    # Widen the window points toward their zero, at least doubling their spread
                    (x0, y0), (x1, y1) = distinct[0], distinct[-1]
                    widen = max(2 * (x1 - x0), nudge)
                    u = x1 + widen if y0 + y1 < 0 else x0 - widen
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
            wait = meter.settle_wait(gain)
        raise SampleFailure(f"no balance point at code {self.code} within {self.settings.balance_steps_max} steps")

    def measure_gain(self, balance, slope):
        """Two-point gain at balance +- delta, both outputs within the window of the common mode.

        After a pair with an output outside the window, the balance point is moved by the pair's
        mean output and the step is cut to what the steeper of the two gains seen allows. A pair
        that rises by less than slope_span is not taken, because the refresh sawtooth is then a
        large part of the rise.
        """
        meter = self.meter
        gain = max(slope, 1.0)
        for _ in range(self.settings.gain_points_max):
            delta = 0.6 * self.settings.output_window / gain
            wait = meter.settle_wait(gain)
            low = meter.fresh_reading(balance - delta, wait)
            high = meter.fresh_reading(balance + delta, wait)
            measured = (high.differential - low.differential) / (2 * delta)
            inside = meter.in_window(low) and meter.in_window(high)
            mean = (high.differential + low.differential) / 2
            self.log(f"code {self.code}: gain {measured:.1f} from +-{1e6 * delta:.2f} uV, mean output "
                     f"{1e3 * mean:.2f} mV, outputs {'inside' if inside else 'outside'} the window")
            if inside and high.differential - low.differential >= self.settings.slope_span:
                return measured, balance - mean / measured
            if measured > 0:
                balance -= mean / measured
                gain = max(measured, gain)
            else:
                gain *= 4
        common_mode = (low.common_mode + high.common_mode) / 2
        raise GainFailure(f"no two-point gain at code {self.code} kept both outputs in the window "
                          f"after {self.settings.gain_points_max} pairs, last {measured:.1f} from "
                          f"+-{1e6 * delta:.2f} uV with a mean output of {1e3 * mean:.2f} mV, output common mode "
                          f"{1e3 * common_mode:.1f} mV, refresh bound {1e6 * meter.bound:.1f} us")

    # Search

    def evaluate(self, code):
        self.set_code(code)
        self.log(f"code {code}: testing, tau estimate {1e6 * self.meter.tau():.1f} us")
        start = 0.0 if self.balance is None else self.balance

        # Count a code that cannot be brought to balance or read to the end as unusable
        try:
            search = self.find_balance(start)
            balance, slope, linear = search.point, search.gain, search.linear
            if linear:
                self.meter.gain = max(slope, 1.0)
                if not self.bounds.balance_probed:
                    self.bounds.measure_droop(balance)
            if search.latch:
                test = search.latch
            elif linear:
                test = self.centred(self.hysteresis(balance))
            else:
                # Skip the memory test, since either answer leaves the code out of the search
                test = Approach(math.nan, False, True, self.meter.last, balance, undecided=True)
                self.log(f"code {code}: no linear region, so undecided")
        except SampleFailure as failure:
            self.log(f"code {code}: {failure}, so it counts as unusable")
            return self.record(CodeResult(code, math.nan, False, unusable=True, reason=str(failure)))
        result = CodeResult(code, test.difference, test.hysteretic, undecided=test.undecided)
        if result.free:
            result.balance, result.gain, result.linear = balance, slope, linear
            self.balance = balance
        return self.record(result)

    def record(self, result):
        self.results[result.code] = result
        self.log(f"code {result.code}: {result.verdict}, {self.readings} readings and {self.refreshes} refreshes so far")
        return result

    def run(self, gain=True, droop=False):
        """Return the held code and its gain, or raise SampleFailure.

        Without gain only the code is wanted. The held code then is not read again when the
        bisection did not reach it, because k falls with the code below a code free of hysteresis.
        With droop the refresh bound is held to its budgets at the held code before the gain is taken.
        A gain that cannot be read leaves the code standing and is reported in gain_failure.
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
                self.bounds.hold_droop(known.balance)
            self.meter.gain = known.gain
            try:
                trim.gain, trim.balance = self.measure_gain(known.balance, known.gain)
            except GainFailure as failure:
                self.log(f"code {held}: {failure}")
                trim.gain, trim.gain_failure = math.nan, str(failure)
        return trim

    def check_code(self, code, start=0.0, gain=True, droop=False):
        """Hysteresis and, if monostable, gain of one fixed code, as at a corner with the held code.

        A gain that cannot be read is reported in gain_failure and leaves the hysteresis verdict as it is.
        """
        self.set_code(code)
        try:
            search = self.find_balance(start)
        except SampleFailure as failure:
            # A latched output may show no crossing, so test it where the typical corner had one
            self.log(f"code {code}: {failure}")
            search = Balance(start, math.nan, False)
        balance, slope, linear = search.point, search.gain, search.linear
        if linear:
            self.meter.gain = max(slope, 1.0)
            if not self.bounds.balance_probed:
                self.bounds.measure_droop(balance)
        if search.latch:
            test = search.latch
        elif linear:
            test = self.centred(self.hysteresis(balance))
        else:
            test = self.hysteresis_bracket(search)
        result = CodeResult(code, test.difference, test.hysteretic, math.nan, balance, linear, test.undecided)
        if not result.free or not gain:
            return result
        if linear:
            if droop:
                self.bounds.hold_droop(balance)
            try:
                result.gain, result.balance = self.measure_gain(balance, self.meter.gain)
            except GainFailure as failure:
                self.log(f"code {code}: {failure}")
                result.gain_failure = str(failure)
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
