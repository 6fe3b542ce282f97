"""Refresh bound from the stopped-clock droop"""
import math
from dataclasses import dataclass

from huitrim.readings import TesterError


@dataclass
class Droop:
    """Output movement with the clock stopped, in volts over seconds."""
    common_mode: float
    differential: float
    over: float

    @property
    def rate(self):
        return abs(self.common_mode) / self.over




class RefreshBound:
    """Droop probes and the refresh bound that they set on a meter."""

    def __init__(self, meter):
        self.meter = meter
        self.settings = meter.settings
        self.log = meter.log
        self.balance_probed = False
        self.droop = None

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
            self.meter.apply(volts)
            self.balance_probed = True
        self.meter.refresh(full=True)
        self.meter.stopped_wait(probe)
        readings = [self.meter.read()]
        for _ in range(2):
            self.meter.stopped_wait(probe / 2)
            readings.append(self.meter.read())
        halves = list(zip(readings, readings[1:]))
        common_mode = max((b.common_mode - a.common_mode for a, b in halves), key=abs)
        differential = max((b.differential - a.differential for a, b in halves), key=abs)
        droop = Droop(common_mode, differential, probe / 2)
        self.set_bound(self.settings.droop_budget / droop.rate if droop.rate > 0 else math.inf)
        self.meter.drift_rate = abs(droop.differential) / droop.over
        where = "" if volts is None else f" at {1e3 * volts:.4f} mV"
        self.log(f"droop{where} {1e3 * droop.common_mode:.3f} mV common mode, {1e3 * droop.differential:.3f} mV "
                 f"differential over {1e6 * droop.over:.0f} us, refresh bound {1e6 * self.meter.bound:.1f} us")
        return droop

    def set_bound(self, bound):
        # Until the probe at balance, cap the bound, because a probe at a railed or settling output
        # can read almost no droop at 85 C. A shorter bound changes the refresh sawtooth, so a time
        # constant learned under the old one is dropped.
        bound = min(self.settings.stopped_max if self.balance_probed else self.settings.first_bound_max, bound)
        if self.meter.bound is not None and bound < self.meter.bound:
            self.meter.tau_seen = 0.0
        shortest = self.settings.refresh_cycles * self.settings.clock_period
        if bound < shortest:
            raise TesterError(f"the output common mode droops so fast that the clock cannot stop "
                              f"for even {1e6 * shortest:.1f} us")
        self.meter.bound = bound

    def droop_at(self, volts):
        """Differential and common-mode movement over one refresh bound at a given input.

        The movement is taken between the earliest and the latest reading that one stop can hold,
        from a reading's wait after a full refresh to the bound, so that the recovery from the
        refresh itself is not counted as droop.
        """
        if self.meter.bound is None:
            self.measure_droop()
        if self.meter.settled_input != volts:
            self.meter.settled(volts, self.meter.settle_wait())
        self.meter.refresh(full=True)
        start = min(self.meter.settle_wait(), self.meter.bound / 2)
        self.meter.stopped_wait(start)
        first = self.meter.read()
        self.meter.stopped_wait(self.meter.bound - start)
        second = self.meter.read()
        self.droop = Droop(second.common_mode - first.common_mode, second.differential - first.differential,
                           self.meter.bound - start)
        self.log(f"code {self.meter.code}: droop over the bound {1e3 * self.droop.differential:.4f} mV differential, "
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
            if excess <= 1 or self.meter.bound <= self.settings.bound_floor:
                return droop
            self.set_bound(max(self.settings.bound_margin * self.meter.bound / excess, self.settings.bound_floor))
            self.log(f"code {self.meter.code}: refresh bound shortened to {1e6 * self.meter.bound:.1f} us")
        return self.droop_at(volts)
