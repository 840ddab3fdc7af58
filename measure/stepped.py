"""Timing of a stepped power sweep: level edges, ramps and reading windows."""

from dataclasses import dataclass

from .waveform import MeasureError


class SweepTimingError(MeasureError):
    """A stepped sweep whose reading window does not fit in its levels."""


@dataclass(frozen=True)
class SteppedSweep:
    """Levels of equal length, each entered by a linear ramp.

    Level k starts at k * level_time. The ramp to level k + 1 takes the last
    ramp seconds of level k, so a level is steady from its start to
    (k + 1) * level_time - ramp. Each level is read over the last window
    seconds of its steady part, which leaves level_time - ramp - window for
    the circuit to settle.
    """

    count: int
    level_time: float
    ramp: float
    window: float

    def __post_init__(self):
        if self.count < 1:
            raise SweepTimingError(f"a sweep needs at least one level, got {self.count}")
        if min(self.level_time, self.ramp, self.window) <= 0:
            raise SweepTimingError(
                f"level time {self.level_time:.6g} s, ramp {self.ramp:.6g} s and window "
                f"{self.window:.6g} s must all be positive"
            )
        if self.window + self.ramp > self.level_time * (1 + 1e-9):
            raise SweepTimingError(
                f"a window of {self.window * 1e9:.6g} ns and a ramp of {self.ramp * 1e9:.6g} ns "
                f"do not fit in a level of {self.level_time * 1e9:.6g} ns"
            )

    @property
    def settling(self):
        """Time from the end of a ramp to the start of the next window."""
        return self.level_time - self.ramp - self.window

    @property
    def stop(self):
        """End of the last window, the shortest transient that reads every level."""
        return self.window_start(self.count - 1) + self.window

    def window_start(self, index):
        if not 0 <= index < self.count:
            raise SweepTimingError(f"level {index} is not in a sweep of {self.count}")
        return (index + 1) * self.level_time - self.ramp - self.window

    def windows(self):
        """(start, duration) of the reading window of every level."""
        return [(self.window_start(index), self.window) for index in range(self.count)]

    def envelope(self, amplitudes):
        """Corner points (time, amplitude) of the piecewise-linear drive envelope, up to the end of the last level."""
        if len(amplitudes) != self.count:
            raise SweepTimingError(f"{len(amplitudes)} amplitudes for a sweep of {self.count} levels")
        points = [(0.0, float(amplitudes[0]))]
        for index in range(1, self.count):
            edge = index * self.level_time
            points += [(edge - self.ramp, float(amplitudes[index - 1])), (edge, float(amplitudes[index]))]

        # ngspice's pwl() carries its last segment on past the last point, so the top level is held
        points.append((self.count * self.level_time, float(amplitudes[-1])))
        return points
