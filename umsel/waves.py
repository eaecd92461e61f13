"""Piecewise-linear input waveforms built edge by edge."""

from __future__ import annotations


def full_ramp(slew: float, low: float = 0.2, high: float = 0.8) -> float:
    """Full 0-100 % ramp time of a straight edge whose low-high time is `slew`."""
    return slew / (high - low)


class Waves:
    """Input levels over time; each pin holds a list of (time, volts) corners."""

    def __init__(self, vdd: float, levels: dict[str, int]):
        self.vdd = vdd
        self.points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}

    def level(self, pin: str) -> float:
        return self.points[pin][-1][1]

    def ramp(self, pin: str, start: float, ramp: float, level: int) -> float:
        """Move `pin` to `level` with a full ramp of `ramp` from `start`; return the 50 % time."""
        corners = self.points[pin]
        if start <= corners[-1][0]:
            raise ValueError(f"edge on {pin} at {start:g} s overlaps the previous one")
        target = level * self.vdd
        corners.append((start, corners[-1][1]))
        corners.append((start + ramp, target))
        return start + ramp / 2

    def pwl(self, pin: str) -> list[str]:
        return [f"{value:.6g}" for corner in self.points[pin] for value in corner]

    def end(self) -> float:
        return max(corners[-1][0] for corners in self.points.values())
