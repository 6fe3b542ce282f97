"""Tester readings"""
import math
from abc import ABC, abstractmethod
from dataclasses import dataclass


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
    gain_points_max: int = 6
    slope_span: float = 20e-3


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




class Meter:
    """Pins, waits and settled readings of one OTA in test mode, with the CMFB refreshed within the bound."""

    def __init__(self, instrument, settings, log):
        self.instrument = instrument
        self.settings = settings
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
        self.drift_rate = 0.0
        self.tau_seen = 0.0
        self.gain = settings.gain_start
        self.settled_input = None
        self.swing = 0.0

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

    # Pins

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

    def in_window(self, reading):
        return abs(reading.differential) / 2 <= self.settings.output_window
